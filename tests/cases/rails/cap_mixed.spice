* Wiring capacitors in the forms Magic and ngspice accept: C_Q 1.5 fF,
* C_Q_N 1.25 fF. The capacitors of the other subcircuit are not the cell's.
.subckt other Q Q_N
C1 Q 0 9f
C2 Q_N 0 9f
.ends other
.subckt gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N
C0 Q VSUBS 0.5f **FLOATING
c1 q vgnd 250a
Cw2 Q Q_N 0.25fF
Cw3 Q_N VPWR 5e-16
Cw4 Q_N sb_f 0.0005p $ comment
Cw5 VPWR
+ Q 5e-16
Cw6 sb_t sb_f 7f
.ends gums_wddlff_1
