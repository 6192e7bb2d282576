* ----------------------------------------------------------------------------
* ideal_dffr.spice    Reset flop of ideal delays with known checks
* ----------------------------------------------------------------------------
* Two XSPICE flops A and B share one clock and one reset and see D through
* delays of their own. Q is the mean of their outputs scaled to VPWR, so Q
* is at a rail only when both flops agree and at mid-supply otherwise.
* Every gate has a 1 ps delay; README gives the checks that follow.
.subckt ideal_dffr CLK D RESET_B VGND VNB VPB VPWR Q

* Inputs as fractions of the supply, 1 where they cross 50 %
bclk   clk_in   0  v = v(CLK,VGND)/v(VPWR,VGND)
bd     d_in     0  v = v(D,VGND)/v(VPWR,VGND)
breset reset_in 0  v = v(RESET_B,VGND)/v(VPWR,VGND)
aadc   [clk_in d_in reset_in] [clk_bit d_bit reset_bit] half

* Clock: high pulses under 150 ps and low pulses under 250 ps vanish
aclk_late clk_bit clk_late high_filter
aclk_high [clk_bit clk_late] clk_and and_gate
aclk_hold clk_and clk_held low_filter
aclk      [clk_and clk_held] ck or_gate

* Reset: low pulses under 300 ps vanish
areset_n    reset_bit reset reset_not
areset_late reset reset_late reset_filter
areset_long [reset reset_late] clear and_gate

* Flops
adata_a  d_bit d_a data_a
adata_b  d_bit d_b data_b
aclear_a clear clear_a release_a
aclear_b clear clear_b release_b
aflop_a  d_a ck null clear_a q_a null flop
aflop_b  d_b ck null clear_b q_b null flop

* Output
adac [q_a q_b] [q_a_out q_b_out] level
bq   Q VGND v = v(VPWR,VGND)*(v(q_a_out)+v(q_b_out))/2

.model half         adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model level        dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.model and_gate     d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_gate      d_or(rise_delay=1e-12 fall_delay=1e-12)
.model reset_not    d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model high_filter  d_buffer(rise_delay=150e-12 fall_delay=150e-12)
.model low_filter   d_buffer(rise_delay=400e-12 fall_delay=400e-12)
.model reset_filter d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model data_a       d_buffer(rise_delay=200e-12 fall_delay=260e-12)
.model data_b       d_buffer(rise_delay=240e-12 fall_delay=180e-12)
.model release_a    d_buffer(rise_delay=1e-12   fall_delay=100e-12)
.model release_b    d_buffer(rise_delay=1e-12   fall_delay=160e-12)
.model flop         d_dff(clk_delay=99e-12 set_delay=99e-12 reset_delay=99e-12
+                         rise_delay=1e-12 fall_delay=1e-12 ic=0)
.ends ideal_dffr
