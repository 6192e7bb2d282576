.. ----------------------------------------------------------------------------
.. wddlff.rst    Dual-rail register, design notes
.. ----------------------------------------------------------------------------

==============================
gums_wddlff Dual-Rail Register
==============================

The cell is not built yet. gums_wddlff_1 and gums_wddlff_2 are described here as
they will be built, and no figure in this section has been measured.

gums_wddlff is a register for wave dynamic differential logic (WDDL). It holds
the true and the false bit of a dual-rail signal in one cell, returns every
internal node pair to the spacer once per cycle, and is drawn as two mirrored,
identical halves, so that its supply charge per cycle does not depend on the
data. The register it replaces is built from two sky130_fd_sc_hd__dfrtp_1 flops
and two sky130_fd_sc_hd__and2b_1 gates (65.06 um2).


1. Ports
========

The ports are listed below. Both drives have the same ports.

.. list-table:: Ports of gums_wddlff
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Clock. High is precharge, low is evaluation.
   * - D, D_N
     - input
     - True and false data rails. Spacer (0,0) during precharge, a valid pair
       (1,0) or (0,1) during evaluation.
   * - RESET_B
     - input
     - Asynchronous reset, active low.
   * - Q, Q_N
     - output
     - True and false outputs. Spacer during precharge, the captured pair
       during evaluation.
   * - VPWR, VGND
     - supply
     - Power and ground rails.
   * - VPB, VNB
     - supply
     - N-well and substrate bias.


2. Operation
============

The register works with the WDDL two-phase clock. D and D_N carry the spacer
while CLK is high and rise monotonically to a valid pair while CLK is low. The
pair is captured on the rising edge of CLK. Q and Q_N show the spacer during the
whole precharge half-cycle and present the captured pair during the following
evaluation half-cycle.

Each rail r (true t or false f) has a master m_r, a slave s_r, a slave input
gate x_r and an output stage. The false half is the true half mirrored about
the vertical centre line of the cell, and the clock buffer and delay chain are
placed on that line. CLK is buffered once (CKB, CK), and three delayed copies
CKD1, CKD2 and CKD3 are taken from CK through inverter pairs. Every window
therefore starts from the same edge that opens the slave.

The rising edge of CLK is followed by three intervals inside the precharge
half-cycle. The state of each rail in every interval is listed below.

.. list-table:: Clock windows
   :header-rows: 1
   :widths: 28 24 28 20

   * - Interval
     - Master m_r
     - Slave s_r
     - Output Q_r
   * - P0, CK rising to CKD1 rising
     - closed, holds the captured bit
     - open, x_r held low, discharges
     - spacer, forced by CK
   * - P1, CKD1 rising to CKD2 rising
     - closed, holds
     - open, loads x_r = m_r
     - spacer
   * - P2, CKD2 rising to CLK falling
     - cleared to 0 from CKD3 rising
     - closed, holds
     - spacer
   * - E, CLK low
     - open, follows D_r up from the spacer
     - closed, holds
     - Q_r = s_r

The slave is open while CK is high and CKD2 is low. The master is cleared while
CK and CKD3 are both high, which starts only after the slave has closed. The
output stage is Q_r = NOR(not s_r, CK).

Every internal node pair is at the spacer within every precharge half-cycle
(the master in P2, the slave and its gate in P0, the outputs throughout), and
makes one rising and one falling transition on one of its two rails in every
cycle, whatever the data. The master does not rely on the spacer at D to
discharge, because D from a preceding register leaves the spacer only one NOR
delay after CLK falls.

The nfet that clears the master rail in P2 is the only device that brings the
master to the spacer before evaluation. Without it, a master rail that holds 1
in two successive cycles stays high and the charge of the cycle depends on the
data again.


3. Slave Gate
=============

The slave input of each rail is

   x_r = m_r AND CKD1 AND CK

CKD1 stays high for about one P0 interval after CK falls. Without the CK term,
a master rail that rises early in evaluation would pulse x_r after CLK falls,
and the charge would depend on when the data arrives.


4. Reset
========

RESET_B low stores the valid pair (0,1) in master and slave, so the true rails
hold 0 and the false rails hold 1. Each half carries dummy devices matching the
reset devices of the opposite half, so that the two halves stay identical. The
outputs still show the spacer while CLK is high. A register with feedback (a
toggle with D = Q_N and D_N = Q) therefore leaves the spacer after reset. This
replaces the clear of both rails given in Architecture and Specification,
Section 4.3 (Dual-rail register), and the Liberty and Verilog models follow it.

Note that with RESET_B low and CLK high, the device that holds the false
master rail at 1 and the nfet that clears the master in P2 act on the same
node. The reset must win, for example by gating the clear with RESET_B, and
the circuit that does so is chosen when the cell is drawn.

The outputs during reset are listed below.

.. list-table:: Outputs with RESET_B low
   :header-rows: 1
   :widths: 20 20 20 40

   * - CLK
     - Q
     - Q_N
     - State
   * - 1
     - 0
     - 0
     - spacer
   * - 0
     - 0
     - 1
     - valid pair (0,1)


5. Timing Checks
================

Two checks go beyond those of a single-rail flop.

The falling edges of D and D_N have a setup check against the falling edge of
CLK. It is characterised as the latest return to the spacer for which neither
master rail rises above 10 % of VDD from the old data once the master opens.

A trial of the minimum CLK high width passes only when the pair is captured
correctly and both master rails are below 10 % of VDD before CLK falls. A width
found on correct capture alone can leave CK and CKD3 never high together, so
the master is not cleared and the memory effect returns.


6. Benches and Limits
=====================

The benches run on the extracted netlist at tt_025C_1v80 and ss_100C_1v60. The
charge and discharge benches drive D and D_N from a first gums_wddlff of the
same drive, so that the input leaves the spacer as early as it does in a
pipeline, and apply the order-4 binary de Bruijn sequence 0000100110101111
after four settling cycles. The discharge bench runs once, with CLK high for
exactly the published minimum width.

The discharge residual (residual_pct) is the worst of two readings, as a share
of VDD:

* the higher rail of each internal node pair during that pair's spacer
  interval, over every precharge half-cycle,
* the shortfall below VDD of the m_r and s_r rails that carry the 1, at the
  instant the slave closes.

The second reading catches a slave that closes on a partly charged rail, which
still regenerates to 1 and would otherwise pass with no margin.

The limits are listed below. Each holds at both corners, and the spread and
discharge limits also at 1.60 V and 1.95 V and at -40 C and 100 C.

.. list-table:: Limits
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Definition
     - Limit
   * - clock-to-Q imbalance
     - abs(tcq_rise - tcq_fall) / mean(tcq_rise, tcq_fall)
     - 5 %
   * - output capacitance match
     - abs(C_Q - C_Q_N) / mean(C_Q, C_Q_N), extracted wiring
     - 1 %
   * - evaluation skew
     - CLK fall to Q rise against CLK fall to Q_N rise, equal loads
     - 2 ps
   * - precharge skew
     - CLK rise to Q fall against CLK rise to Q_N fall
     - 2 ps
   * - charge spread
     - (max - min) / max of the supply charge per cycle over the 16 cycles
     - 2 %
   * - discharge residual
     - residual_pct as defined above
     - 10 %

The charge spread is also compared with that of the kit register carrying the
same bits. The goal is a ratio of 0.25 or less, and the ratio must be below 1.
