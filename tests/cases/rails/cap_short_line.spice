* Wiring capacitors only, one line without its value
.subckt gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
Cw0 Q VGND 6e-16
Cw1 Q VPWR
Cw2 Q_N VGND 6e-16
.ends gums_wddlff_1
