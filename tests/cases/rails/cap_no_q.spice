* Wiring capacitors only, none of them on Q
.subckt gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
Cw0 Q_N VGND 6e-16
Cw1 sb_t VGND 4e-16
Cw2 sb_t VPWR 1e-16
.ends gums_wddlff_1
