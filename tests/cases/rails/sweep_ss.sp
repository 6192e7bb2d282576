* gums_wddlff_1 rail delays, plain deck, ss 1.60 V 100 C, 50 ps slew, 5 fF loads
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.include @NETLIST@
.temp 100
.option seed=1

* CLK crosses 50 % falling at 5, 15, ... 95 ns and rising at 10, 20, ...
* 100 ns, 83.33 ps from rail to rail. RESET_B rises at 2 ns.
* Bits 0 to 9 are 0 0 0 1 0 1 1 1 0 0, bit k in the low phase from
* 5 + 10k ns. Each valid rail crosses 50 % rising 0.5 ns after CLK falls
* and falling 0.4 ns after the next CLK rise.
Vpwr vpwr 0 1.6
Vclk clk  0 pulse(1.6 0 4.9583333n 83.333333p 83.333333p 4.9166667n 10n)
Vrb  rb   0 pwl(0 0 2n 0 2.0833333n 1.6)
* D: bits 3, 5, 6 and 7
Vd   d    0 pwl(0 0
+ 35.458333n 0 35.541667n 1.6 40.358333n 1.6 40.441667n 0
+ 55.458333n 0 55.541667n 1.6 60.358333n 1.6 60.441667n 0
+ 65.458333n 0 65.541667n 1.6 70.358333n 1.6 70.441667n 0
+ 75.458333n 0 75.541667n 1.6 80.358333n 1.6 80.441667n 0)
* D_N: bits 0, 1, 2, 4, 8 and 9
Vdn  dn   0 pwl(0 0
+ 5.458333n 0 5.541667n 1.6 10.358333n 1.6 10.441667n 0
+ 15.458333n 0 15.541667n 1.6 20.358333n 1.6 20.441667n 0
+ 25.458333n 0 25.541667n 1.6 30.358333n 1.6 30.441667n 0
+ 45.458333n 0 45.541667n 1.6 50.358333n 1.6 50.441667n 0
+ 85.458333n 0 85.541667n 1.6 90.358333n 1.6 90.441667n 0
+ 95.458333n 0 95.541667n 1.6 100.358333n 1.6 100.441667n 0)

X1 clk d dn rb 0 vpwr q qn gums_wddlff_1
Cq  q  0 5f
Cqn qn 0 5f

* Bit k shows from the CLK fall at 15 + 10k ns to the rise at 20 + 10k ns.
* Each output edge is found from 1 ns before its CLK edge, and its delay is
* its time less that of the CLK edge, which the source puts on a whole ns.
* ngspice prints six figures, so a delay printed on its own keeps 0.001 ps
* where a time near 100 ns keeps only 1 ps. Q shows bits 3, 5, 6 and 7,
* Q_N bits 1, 2, 4 and 8.
.tran 2p 103n
.meas tran at_q_rise_3     when v(q)=0.8 rise=1 td=44n
.meas tran plain_q_rise_3  param='at_q_rise_3 - 45n'
.meas tran at_q_rise_5     when v(q)=0.8 rise=1 td=64n
.meas tran plain_q_rise_5  param='at_q_rise_5 - 65n'
.meas tran at_q_rise_6     when v(q)=0.8 rise=1 td=74n
.meas tran plain_q_rise_6  param='at_q_rise_6 - 75n'
.meas tran at_q_rise_7     when v(q)=0.8 rise=1 td=84n
.meas tran plain_q_rise_7  param='at_q_rise_7 - 85n'
.meas tran at_q_fall_3     when v(q)=0.8 fall=1 td=49n
.meas tran plain_q_fall_3  param='at_q_fall_3 - 50n'
.meas tran at_q_fall_5     when v(q)=0.8 fall=1 td=69n
.meas tran plain_q_fall_5  param='at_q_fall_5 - 70n'
.meas tran at_q_fall_6     when v(q)=0.8 fall=1 td=79n
.meas tran plain_q_fall_6  param='at_q_fall_6 - 80n'
.meas tran at_q_fall_7     when v(q)=0.8 fall=1 td=89n
.meas tran plain_q_fall_7  param='at_q_fall_7 - 90n'
.meas tran at_q_n_rise_1   when v(qn)=0.8 rise=1 td=24n
.meas tran plain_q_n_rise_1 param='at_q_n_rise_1 - 25n'
.meas tran at_q_n_rise_2   when v(qn)=0.8 rise=1 td=34n
.meas tran plain_q_n_rise_2 param='at_q_n_rise_2 - 35n'
.meas tran at_q_n_rise_4   when v(qn)=0.8 rise=1 td=54n
.meas tran plain_q_n_rise_4 param='at_q_n_rise_4 - 55n'
.meas tran at_q_n_rise_8   when v(qn)=0.8 rise=1 td=94n
.meas tran plain_q_n_rise_8 param='at_q_n_rise_8 - 95n'
.meas tran at_q_n_fall_1   when v(qn)=0.8 fall=1 td=29n
.meas tran plain_q_n_fall_1 param='at_q_n_fall_1 - 30n'
.meas tran at_q_n_fall_2   when v(qn)=0.8 fall=1 td=39n
.meas tran plain_q_n_fall_2 param='at_q_n_fall_2 - 40n'
.meas tran at_q_n_fall_4   when v(qn)=0.8 fall=1 td=59n
.meas tran plain_q_n_fall_4 param='at_q_n_fall_4 - 60n'
.meas tran at_q_n_fall_8   when v(qn)=0.8 fall=1 td=99n
.meas tran plain_q_n_fall_8 param='at_q_n_fall_8 - 100n'

* Batch mode runs the .tran line once; the .control section only sets the
* thread count
.control
set num_threads=1
.endc
.end
