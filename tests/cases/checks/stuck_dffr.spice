* ----------------------------------------------------------------------------
* stuck_dffr.spice    Flop whose Q never leaves ground
* ----------------------------------------------------------------------------
.subckt stuck_dffr CLK D RESET_B VGND VNB VPB VPWR Q
rclk   CLK     VGND 1meg
rd     D       VGND 1meg
rreset RESET_B VGND 1meg
rq     Q       VGND 1k
.ends stuck_dffr
