* gums_dffr_1 clock-to-Q, plain deck, tt 1.80 V 25 C, 50 ps clock slew, 5 and 20 fF
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.include @KIT_NETLIST@
.temp 25
.option seed=1

* Rising clock edges at 5, 15 and 25 ns (50 % points), 83.33 ps from rail
* to rail, so 50 ps from 20 % to 80 %
Vpwr vpwr 0 1.8
Vclk clk  0 pwl(0 0 4.9583333n 0 5.0416667n 1.8 9.9583333n 1.8 10.0416667n 0
+ 14.9583333n 0 15.0416667n 1.8 19.9583333n 1.8 20.0416667n 0 24.9583333n 0
+ 25.0416667n 1.8)
Vd   d    0 pwl(0 0 7.5n 0 7.5833333n 1.8 17.5n 1.8 17.5833333n 0)
Vrst rstb 0 pwl(0 0 1n 0 1.0833333n 1.8)

X1 clk d rstb 0 0 vpwr vpwr q gums_dffr_1
Cload q 0 5f
X2 clk d rstb 0 0 vpwr vpwr q20 gums_dffr_1
Cload20 q20 0 20f
X3 clk d rstb 0 0 vpwr vpwr k20 sky130_fd_sc_hd__dfrtp_1
Ckit20 k20 0 20f

* Reset leaves Q low and the 5 ns edge stores 0 again, so the first rising
* Q follows the second clock edge and the first falling Q the third.
.tran 1p 28n
.meas tran tcq_rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1
.meas tran tcq_fall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1
.meas tran tcq20_rise trig v(clk) val=0.9 rise=2 targ v(q20) val=0.9 rise=1
.meas tran tcq20_fall trig v(clk) val=0.9 rise=3 targ v(q20) val=0.9 fall=1
.meas tran kit20_rise trig v(clk) val=0.9 rise=2 targ v(k20) val=0.9 rise=1
.meas tran kit20_fall trig v(clk) val=0.9 rise=3 targ v(k20) val=0.9 fall=1

.control
set num_threads=1
run
.endc
.end
