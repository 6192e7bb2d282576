* gums_dffr_1 with D and CLK exchanged in the port list
.subckt gums_dffr_1 D CLK RESET_B VGND VNB VPB VPWR Q
.ends
