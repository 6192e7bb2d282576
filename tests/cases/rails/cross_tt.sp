* gums_wddlff_1 rail delays, plain deck, tt 1.80 V 25 C, 50 ps slew, 5 fF loads
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25
.option seed=1

* CLK crosses 50 % falling at 5, 15 and 25 ns and rising at 10, 20 and
* 30 ns, 83.33 ps from rail to rail. RESET_B rises at 2 ns. D is 1 in the
* low phases from 5 and 25 ns, D_N in the one from 15 ns.
Vpwr vpwr 0 1.8
Vclk clk  0 pwl(0 1.8 4.9583333n 1.8 5.0416667n 0 9.9583333n 0 10.0416667n 1.8
+ 14.9583333n 1.8 15.0416667n 0 19.9583333n 0 20.0416667n 1.8
+ 24.9583333n 1.8 25.0416667n 0 29.9583333n 0 30.0416667n 1.8)
Vrb  rb   0 pwl(0 0 2n 0 2.0833333n 1.8)
Vd   d    0 pwl(0 0 7.5n 0 7.5833333n 1.8 12.5n 1.8 12.583333n 0
+ 27.5n 0 27.583333n 1.8)
Vdn  dn   0 pwl(0 0 17.5n 0 17.583333n 1.8 22.5n 1.8 22.583333n 0)

X1 clk d dn rb 0 vpwr q qn gums_wddlff_1
Cq  q  0 5f
Cqn qn 0 5f

* Q_N also rises at 5 ns and falls at 10 ns with the reset value (0,1), so
* its timed edges are its second ones.
.tran 2p 31n
.meas tran cross_q_rise   trig v(clk) val=0.9 fall=2 targ v(q)  val=0.9 rise=1
.meas tran cross_q_fall   trig v(clk) val=0.9 rise=2 targ v(q)  val=0.9 fall=1
.meas tran cross_q_n_rise trig v(clk) val=0.9 fall=3 targ v(qn) val=0.9 rise=2
.meas tran cross_q_n_fall trig v(clk) val=0.9 rise=3 targ v(qn) val=0.9 fall=2

.control
set num_threads=1
run
.endc
.end
