* Stand-in for gums_dffr_1 whose Q never leaves ground
.subckt gums_dffr_1 CLK D RESET_B VGND VNB VPB VPWR Q
Rclk CLK   VGND 1meg
Rd   D     VGND 1meg
Rrb  RESET_B VGND 1meg
Rq   Q     VGND 1k
.ends gums_dffr_1
