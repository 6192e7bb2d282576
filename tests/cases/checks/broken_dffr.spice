* ----------------------------------------------------------------------------
* broken_dffr.spice    Flop whose only instance has no subcircuit
* ----------------------------------------------------------------------------
.subckt broken_dffr CLK D RESET_B VGND VNB VPB VPWR Q
xcore CLK D RESET_B VGND VPWR Q nokit_core
.ends broken_dffr
