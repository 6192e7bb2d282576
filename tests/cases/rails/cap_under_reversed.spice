* Wiring capacitors only: C_Q 1.0000 fF, C_Q_N 1.0100 fF, 0.9950 % apart
.subckt gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
Cw0 Q VGND 6e-16
Cw1 Q VPWR 3e-16
Cw2 Q sb_t 1e-16
Cw3 Q_N VGND 6e-16
Cw4 VPWR Q_N 3.1e-16
Cw5 sb_f Q_N 1e-16
.ends gums_wddlff_1
