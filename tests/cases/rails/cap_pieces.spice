* Wiring capacitors of a resistive extraction, with Q split into pieces
.subckt gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
Cw0 Q VGND 6e-16
Cw1 Q__1 VGND 4e-16
Cw2 Q_N VGND 6e-16
Cw3 Q_N__1 VGND 4e-16
.ends gums_wddlff_1
