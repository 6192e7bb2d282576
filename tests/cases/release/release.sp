* gums_dffr_1 RESET_B release and D edges around a CLK edge, @PROCESS@ @VDD@ V @TEMP@ C
* ----------------------------------------------------------------------------
* release.sp    Buffered pins of gums_dffr_1 around one CLK edge
* ----------------------------------------------------------------------------
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @NETLIST@
.temp @TEMP@
.option seed=1
.param vdd=@VDD@

* Buffer inputs
Vpwr  vpwr   0 {vdd}
@SOURCES@

* Pin drivers
Xbclk clk_in 0 0 vpwr vpwr clk sky130_fd_sc_hd__buf_1
Xbd   d_in   0 0 vpwr vpwr d   sky130_fd_sc_hd__buf_1
Xbrb  rb_in  0 0 vpwr vpwr rb  sky130_fd_sc_hd__buf_1

* Register and load
@INSTANCE@
Cq    q_dut  0 5f

.control
set num_threads=1
tran 1p @STOP@n
@MEASURES@
.endc
.end
