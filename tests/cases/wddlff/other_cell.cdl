* A schematic netlist that holds another cell only
.SUBCKT gums_dffr_1 CLK D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O
XMN_rst RST RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_rst RST RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS gums_dffr_1
