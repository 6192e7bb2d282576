.. ----------------------------------------------------------------------------
.. design_review.rst    Findings of the plan reviews and their tests
.. ----------------------------------------------------------------------------

=========================
GUMS Design Review Record
=========================

GUMS is a Tcl generator, run inside Magic, of static master-slave flip-flops
for SKY130, with a dual-rail WDDL register among them. The plan for the
library, GUMS Flip-Flop Library for SKY130: Architecture and Specification, was
checked before any design work, and the Design Review of the GUMS Plan gave
eight findings. A second review of the plan gave five further cases, all of
which concern the dual-rail register gums_wddlff. This record keeps every
finding with the fix adopted and the test or sign-off run that covers it.


1. Findings of the Plan Review
==============================

The findings of the Design Review of the GUMS Plan are listed below. Where no
test exists yet, the last column names the issue that will bring it, and the
open figure stands in signoff/pending until then.

.. list-table:: Findings R1 to R8
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - Id
     - Severity
     - Finding
     - Fix
     - Covered by
   * - R1
     - high
     - The slave's discharge window was timed from CLK, but the slave opens on
       CK, which is two inverters behind CLK. The real window was about one
       AND delay (0 to 30 ps at tt), so the slave stayed partly charged and
       could pass straight from the old value to the new one.
     - CKD1, CKD2 and CKD3 are all taken from CK, and the slave is opened by
       CK AND NOT CKD2, so the discharge interval P0 starts when the slave
       opens.
     - issue to come: dual-rail register (discharge_wddlff rows at both
       corners and at 1.60 V, 1.95 V, -40 C and 100 C)
   * - R2
     - high
     - The master kept a captured 1 through the whole precharge (a residual of
       100 % of VDD) and depended on the spacer at D to discharge during
       evaluation. Behind another register that spacer lasts only about one
       NOR delay, so repeated ones drew less charge than changes.
     - The master is cleared in P2 of every precharge by its own nfet, after
       the slave has closed. The charge and discharge benches drive D and D_N
       from a second gums_wddlff.
     - issue to come: dual-rail register (spread_wddlff and discharge_wddlff
       rows with the back-to-back bench, fault spacer_device_removed)
   * - R3
     - high
     - Sizing on the schematic at tt cannot hold a 5 % clock-to-Q imbalance on
       the extracted netlist at ss. Extraction moved the kit's dfrtp_1 from
       3.9 % to 10.0 % at tt, and kit flops drift by 3 to 7 points between tt
       and ss.
     - scripts/size.tcl sizes on the netlist of ``signoff extract`` at both
       corners, with at least two free widths on each path, to 2.5 % or less
       at the worse corner.
     - scripts/size.tcl, with its stub tests in tests/size.test. The
       tcq_imbalance_dffr_1 row is met at both corners by ``signoff run``
       (0.06 % at tt, 0.40 % at ss). The rows of the other cells come with
       those cells.
   * - R4
     - high
     - Characterisation with one ngspice process per point and a 0.5 ps
       bisection needed about 24,000 CPU seconds, which is 51 minutes on eight
       cores and over three hours on two, against a 60 minute CI. Loading the
       device models alone costs about 6 s per process.
     - One ngspice process per cell and corner loops over the points, each
       trial is a short window from a settled state, and each bisection starts
       from the neighbouring point and stops at 1 ps. Step budgets are for two
       cores and are replaced by measured times.
     - char/, which drives one ngspice process per cell and corner in pipe
       mode; tests/char.test. The times on two cores (``taskset -c 0,1``) are
       recorded in the README, Section 8.
   * - R5
     - high
     - sky130_fd_pr__nfet_01v8 has no ngspice model below W = 0.42 um. A
       0.36 um device, which the plan allowed, stops every simulation with
       "could not find a valid modelname".
     - The generator's nfet minimum is 0.42 um, and a narrower device is
       refused.
     - tests/devices.test (0.36 um and 0.419 um must be refused, 0.42 um
       accepted) and tests/generator.test (generator-3.1, a 0.36 um nfet in
       the sizing table stops the Magic build). The logic and arcs checks
       of ``signoff run`` pass for gums_dffr_1 at both corners, and the
       other cells follow with their issues.
   * - R6
     - medium
     - The central cells must route before any other cell is drawn, but the
       proof block needed gums_wddlff_2 and every other cell, so its first
       stage could never pass.
     - The block grows with the library. Its first stage uses only the four
       central cells, and it always uses every cell of the signed-off list.
     - issue to come: proof block (routed check of ``signoff`` on the
       first-stage block)
   * - R7
     - medium
     - The skew and clock-to-Q benches were compared only with Liberty, which
       ``signoff`` holds to 5 % or 2 ps. Each Q to Q_N difference was then
       uncertain by 10 to 60 ps against a 2 ps limit, and a bench that halved
       the skew or exchanged Q and Q_N would pass.
     - A second run with 2 fF added to Q_N only must move the skew by the
       Liberty load slope times 2 fF, within 20 % and with the right sign, and
       a copy with the Q and Q_N probes exchanged must fail. Clock-to-Q is also
       compared with a separate plain deck to 0.1 ps.
     - Clock-to-Q: tests/tcq.test, whose plain deck
       (tests/cases/tcq/cross_tt.sp) agrees with the bench to 0.1 ps at tt,
       and whose copy of the bench deck with D inverted exchanges the two
       edges. Skew: issue to come, dual-rail register (bench unit tests).
   * - R8
     - medium
     - Found while applying R2. When two devices force a node to the spacer,
       removing one leaves the charge unchanged, so a planted removal of a
       redundant device would not fail spread_wddlff. In the first plan the
       output's CK pull-down and the slave discharge both forced the output
       low.
     - The planted fault removes the master-clear nfet, which is the only
       device that brings the master to the spacer before evaluation in the
       back-to-back bench.
     - issue to come: dual-rail register (fault spacer_device_removed must
       fail spec:spread_wddlff_1)


2. Cases of the Second Review
=============================

The five cases of the second review of the plan are listed below with the rule
adopted for gums_wddlff. None of them is built yet, so each is held open by the
row of signoff/pending given in the last column. The rules are described in the
gums_wddlff datasheet section.

.. list-table:: Cases W1 to W5
   :header-rows: 1
   :widths: 5 33 33 10 19

   * - Id
     - Case
     - Rule adopted
     - Status
     - Pending row
   * - W1
     - The discharge bench reads only the higher rail of each pair during the
       pair's spacer interval. A slave that closes when s_t has reached only
       55 % of VDD still regenerates to 1, and every row passes with no margin.
     - At the instant the slave closes, the bench also measures how far the
       m_r and s_r rails that carry the 1 are below VDD. The worst shortfall
       is included in residual_pct under the same 10 % limit.
     - not built yet
     - gums:spec:discharge_wddlff_1 and the other discharge rows
   * - W2
     - A minimum CLK high width found by bisection on correct capture alone
       can leave out the master clear. CK and CKD3 are then never high
       together, m_t is not cleared, and the memory effect returns.
     - A CLK high width trial passes only if the capture is correct and both
       master rails are below 10 % of VDD before CLK falls. The discharge
       bench runs once at the published width.
     - not built yet
     - cell:gums_wddlff_1:clock_high_width
   * - W3
     - When RESET_B clears both rails, a register with feedback (a toggle with
       D = Q_N and D_N = Q) stays at the spacer after reset for ever.
     - RESET_B stores the valid pair (0,1) in master and slave, with matching
       dummy devices in the opposite half. The outputs stay at the spacer
       while CLK is high, and the Liberty and Verilog models follow.
     - not built yet
     - cell:gums_wddlff_1:reset
   * - W4
     - No timing check makes D and D_N return to the spacer before CLK falls.
       A slow falling data path then charges the master from the old data,
       and the charge depends on the data.
     - A Liberty setup check of falling D and D_N against the falling edge of
       CLK, characterised so that neither master rail rises above 10 % of VDD
       from the old data.
     - not built yet
     - cell:gums_wddlff_1:spacer_setup
   * - W5
     - The slave input x_r = m_r AND CKD1 can pulse again after CLK falls,
       because CKD1 stays high for about P0 after CK falls. Whether it pulses
       depends on when the data arrives, so the charge depends on the data.
     - The slave input is x_r = m_r AND CKD1 AND CK.
     - not built yet
     - cell:gums_wddlff_1:slave_gate
