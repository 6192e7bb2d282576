* Wiring capacitors only, one value with the letter O in place of a zero
.subckt gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
Cw0 Q VGND 6e-16
Cw1 Q VPWR 3.1e-1O
Cw2 Q_N VGND 6e-16
Cw3 Q_N VPWR 3.1e-16
.ends gums_wddlff_1
