* A schematic netlist of gums_wddlff_1 cut off before its .ENDS line
.SUBCKT gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
*.PININFO CLK:I D:I D_N:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O Q_N:O
XMN_rst RST RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_rst RST RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
