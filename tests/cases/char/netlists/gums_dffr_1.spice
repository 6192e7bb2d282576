* gums_dffr_1 port list only, for runs with the stub ngspice
.subckt gums_dffr_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
