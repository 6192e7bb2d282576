* gums_dffr_1 function on the extracted netlist, tt 1.80 V 25 C
* ----------------------------------------------------------------------------
* dffr_function.sp    Capture and reset of gums_dffr_1
* ----------------------------------------------------------------------------
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25

Vdd  vdd 0 1.8
Vclk clk 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
Vd   d   0 pwl(0 0 3n 0 3.05n 1.8 22n 1.8 22.05n 0 32n 0 32.05n 1.8 80n 1.8)
Vrb  rb  0 pwl(0 1.8 62n 1.8 62.05n 0 66n 0 66.05n 1.8)
X1 clk d rb 0 0 vdd vdd q gums_dffr_1
Cq q 0 5f

.control
set ngbehavior=hsa
set num_threads=1
tran 10p 80n
meas tran q_9  find v(q) at=9n
meas tran q_24 find v(q) at=24n
meas tran q_29 find v(q) at=29n
meas tran q_39 find v(q) at=39n
meas tran q_61 find v(q) at=61n
meas tran q_63 find v(q) at=63n
meas tran q_68 find v(q) at=68n
meas tran q_74 find v(q) at=74n
meas tran q_79 find v(q) at=79n
.endc
.end
