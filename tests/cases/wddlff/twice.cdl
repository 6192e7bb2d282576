* A schematic netlist that defines gums_wddlff_1 twice
.SUBCKT gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
XMN_rst RST RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS gums_wddlff_1
.SUBCKT gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
XMP_rst RST RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS gums_wddlff_1
