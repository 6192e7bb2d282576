* gums_wddlff_1 function and reset, @PROCESS@ @VDD@ V @TEMP@ C
* ----------------------------------------------------------------------------
* sequence.sp    Capture, reset and supply current of gums_wddlff_1
* ----------------------------------------------------------------------------
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include @NETLIST@
.temp @TEMP@
.option seed=1
.param vdd=@VDD@

* Clock, 100 MHz
* Rising edges start at 5 ns + 10k ns, so precharge k runs from 5 + 10k to
* 10 + 10k ns and evaluation k from 10 + 10k to 15 + 10k ns.
Vpwr  vpwr  0 {vdd}
Vclk  clk   0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* Capture and reset, driven data
* A pair is valid from 0.5 ns after CLK falls to 0.5 ns after it rises.
* D: evaluations 0 2 3 5 6, D_N: 1 4 7. RESET_B is low until 7 ns and
* again from 43 ns (evaluation 3) to 67 ns (precharge 6).
Vd_a  d_a   0 pwl(0 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0
+ 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0
+ 60.5n 0 60.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0 70.55n {vdd} 75.5n {vdd} 75.55n 0)
Vdn_a dn_a  0 pwl(0 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0
+ 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0 80.5n 0 80.55n {vdd} 85.5n {vdd} 85.55n 0)
Vrb_a rb_a  0 pwl(0 0 7n 0 7.05n {vdd} 43n {vdd} 43.05n 0 67n 0 67.05n {vdd})
Xa clk d_a dn_a rb_a 0 vpwr q_a qn_a gums_wddlff_1
Cq_a  q_a   0 5f
Cqn_a qn_a  0 5f

* Toggles
* D = Q_N and D_N = Q. RESET_B rises at 27 ns in precharge 2 on t1 and at
* 30.5 ns in evaluation 2 on t2. On x0, x20, x40, x750 and x900 its
* midpoint comes 0, 20, 40, 750 and 900 ps before the midpoint of the CLK
* edge at 45 ns.
Vrb_t1   rb_t1   0 pwl(0 0 27n 0 27.05n {vdd})
Vrb_t2   rb_t2   0 pwl(0 0 30.5n 0 30.55n {vdd})
Vrb_x0   rb_x0   0 pwl(0 0 45n 0 45.05n {vdd})
Vrb_x20  rb_x20  0 pwl(0 0 44.98n 0 45.03n {vdd})
Vrb_x40  rb_x40  0 pwl(0 0 44.96n 0 45.01n {vdd})
Vrb_x750 rb_x750 0 pwl(0 0 44.25n 0 44.30n {vdd})
Vrb_x900 rb_x900 0 pwl(0 0 44.10n 0 44.15n {vdd})
Xt1   clk qn_t1   q_t1   rb_t1   0 vpwr q_t1   qn_t1   gums_wddlff_1
Xt2   clk qn_t2   q_t2   rb_t2   0 vpwr q_t2   qn_t2   gums_wddlff_1
Xx0   clk qn_x0   q_x0   rb_x0   0 vpwr q_x0   qn_x0   gums_wddlff_1
Xx20  clk qn_x20  q_x20  rb_x20  0 vpwr q_x20  qn_x20  gums_wddlff_1
Xx40  clk qn_x40  q_x40  rb_x40  0 vpwr q_x40  qn_x40  gums_wddlff_1
Xx750 clk qn_x750 q_x750 rb_x750 0 vpwr q_x750 qn_x750 gums_wddlff_1
Xx900 clk qn_x900 q_x900 rb_x900 0 vpwr q_x900 qn_x900 gums_wddlff_1
Cq_t1    q_t1    0 5f
Cqn_t1   qn_t1   0 5f
Cq_t2    q_t2    0 5f
Cqn_t2   qn_t2   0 5f
Cq_x0    q_x0    0 5f
Cqn_x0   qn_x0   0 5f
Cq_x20   q_x20   0 5f
Cqn_x20  qn_x20  0 5f
Cq_x40   q_x40   0 5f
Cqn_x40  qn_x40  0 5f
Cq_x750  q_x750  0 5f
Cqn_x750 qn_x750 0 5f
Cq_x900  q_x900  0 5f
Cqn_x900 qn_x900 0 5f

* Supply current in reset
* Both cells are held in reset from the start, each on a supply of its own.
* On r the clock runs and D, D_N take turns; on s CLK stays high and the
* data stay at the spacer.
Vpwr_r  vpwr_r  0 {vdd}
Vd_r    d_r     0 pulse(0 {vdd} 10.5n 50p 50p 4.95n 20n)
Vdn_r   dn_r    0 pulse(0 {vdd} 20.5n 50p 50p 4.95n 20n)
Xr clk d_r dn_r 0 0 vpwr_r q_r qn_r gums_wddlff_1
Cq_r  q_r  0 5f
Cqn_r qn_r 0 5f
Vpwr_s  vpwr_s  0 {vdd}
Vclk_s  clk_s   0 {vdd}
Xs clk_s 0 0 0 0 vpwr_s q_s qn_s gums_wddlff_1
Cq_s  q_s  0 5f
Cqn_s qn_s 0 5f

* A step limit of 100 ps keeps the run short. Against a limit of 20 ps no
* judged minimum or maximum of the schematic moved by more than 5 mV.
.control
set num_threads=1
tran 10p 95n 0 100p
@MEASURES@
meas tran run_vpwr  avg i(vpwr_r) from=22n to=82n
meas tran stop_vpwr avg i(vpwr_s) from=22n to=82n
meas tran run_d     avg i(vd_r)   from=22n to=82n
meas tran run_dn    avg i(vdn_r)  from=22n to=82n
.endc
.end
