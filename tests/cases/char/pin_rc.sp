* gums_dffr_1 input capacitance of D from an RC delay, tt 1.80 V 25 C
* D is charged and discharged through 200 kohm with CLK and RESET_B high.
* For a constant C the 50 % point comes R C ln 2 after the step.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25

Vdd  vdd 0 1.8
Vclk clk 0 1.8
Vrb  rb  0 1.8
Vs   s   0 pwl(0 0 2n 0 2.001n 1.8 6n 1.8 6.001n 0)
Rd   s   d 200k
X1 clk d rb 0 0 vdd vdd q gums_dffr_1
Cq q 0 5f

.control
tran 1p 10n 0 1p
meas tran t_rise when v(d)=0.9 rise=1
meas tran t_fall when v(d)=0.9 fall=1
.endc
.end
