* gums_dffr_1 clock to Q at the reference point, plain deck, tt 1.80 V 25 C
* Slew 50 ps from 20 % to 80 % is a full ramp of 83.333 ps. Load 5 fF.
* RESET_B is released at 0.5 ns; CLK rises at 2 ns with D high and at 7 ns
* with D low, each time at its 50 % point.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25

Vdd  vdd 0 1.8
Vrb  rb  0 pwl(0 0 0.5n 0 0.51n 1.8)
Vd   d   0 pwl(0 1.8 5n 1.8 5.01n 0)
Vclk clk 0 pwl(0 0 1.9583333n 0 2.0416667n 1.8 4n 1.8 4.0833333n 0
+ 6.9583333n 0 7.0416667n 1.8)
X1 clk d rb 0 0 vdd vdd q gums_dffr_1
Cq q 0 5f

.control
tran 1p 9n 0 1p
meas tran tcq_rise trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
meas tran tcq_fall trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1
.endc
.end
