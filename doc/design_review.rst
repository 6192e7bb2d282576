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
which concern the dual-rail register gums_wddlff. Case W3 changed the reset of
that register, and a review of the reset change gave three more cases. A
schematic prototype of the register then gave three findings against the
specification, and drawing it gave two findings of the layout. The drawn
register could not be placed in a row with the platform's tap cells, so the
circuit was replaced by a master-slave pair of sense-amplifier stages, and a
review of that change gave nine more findings. A count of the new table's
columns and of the nets that its floorplan must carry across the clock
column gave two more. This record keeps every finding with the fix adopted
and the test or sign-off run that covers it.

Findings R2, R8, W5, X2, P1 and P2 were about the delay-chain windows of the
first circuit and no longer apply to the sense-amplifier circuit. P3, X3,
W4, X1 (with the removal of S3), W1 and W2 carry over in the forms that
Section 6 gives them.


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
       at the worse corner. It sizes at the reference load and at four times
       it, the output stage first so that both edges slow alike with the
       load.
     - scripts/size.tcl, with its stub tests in tests/size.test. The
       tcq_imbalance_dffr_1 row is met at both corners by ``signoff run``
       (1.86 % at tt, 1.80 % at ss), and so is the row of 20 fF (0.87 %
       and 3.56 %). The rows of the other cells come with those cells.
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
adopted for gums_wddlff. W3 and W5 are built in the device table of
gums_wddlff_1, whose layout is not drawn yet.
The other three are not built yet, so each is held open by the row of
signoff/pending given in the last column. The rules are described in the
gums_wddlff datasheet section.

.. list-table:: Cases W1 to W5
   :header-rows: 1
   :widths: 5 30 30 16 19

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
     - A low RESET_B holds the cell in precharge through the internal clock
       (CKB = NOR(CLK, RST), CK = NOT CKB). The outputs stay at the spacer,
       the master is cleared, and a mirrored pair of reset devices stores the
       valid pair (0,1) in the slave only. Each half carries a dummy copy of
       the reset device of the opposite half. The Liberty and Verilog models
       follow.
     - built in the device table; tests/wddlff.test covers it on the
       schematic
     - cell:gums_wddlff_1:extracted (the same cases on the extracted
       netlist once the cell is drawn)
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
     - built in the device table (x_r = m_r AND CKD1 AND CK)
     - none


3. Cases of the Reset Review
============================

Because case W3 changed the architecture, the changed section was read once
more by a single reviewer who had only the requirements and that section.
Reset assertion and release were worked through each clock phase at ss
(1.60 V, 100 C), with short ngspice runs of minimum inverter pairs, in which
one pair takes about 140 ps. X1 was rated high, and X2 and X3 medium. The
three cases are listed below with the rule adopted and the run that covers
each.

.. list-table:: Cases X1 to X3
   :header-rows: 1
   :widths: 5 30 25 15 25

   * - Id
     - Case
     - Rule adopted
     - Status
     - Covered by
   * - X1
     - When RESET_B is released 0 to 40 ps before CLK rises, CK goes low for
       only 110 to 150 ps. CKD2 never falls, so the next rising edge of CLK
       has no P0 interval, and a toggle stores (0,0) and never leaves it.
     - A Liberty recovery check of RESET_B against the rising edge of CLK. A
       recovery trial passes only if the next capture is correct and the
       discharge residual stays within its limit in that cycle.
     - expected to fail; listed as a miss
     - tests/wddlff.test. In gums_wddlff_1 a release 0 to 40 ps before the
       edge leaves CK high and is harmless, and the failing window lies a few
       hundred picoseconds before the edge, where CK falls long enough for P0
       but not for the master. The case inside that window is listed in
       tests/misses.txt. The recovery check comes with the Liberty models,
       and until then the pending row is cell:gums_wddlff_1:recovery.
   * - X2
     - The rule that P2 be positive allowed CK and CKD3 to overlap for only
       about 11 ps at a precharge half-cycle of 520 ps. The master then kept a
       1, a following 0 gave m = (1,1), and Q = (1,1) was presented.
     - The minimum CLK high width is the width at which the master is
       cleared (rule W2). The plan no longer states P2 > 0 as a rule.
     - not built yet
     - pending row cell:gums_wddlff_1:clock_high_width
   * - X3
     - With CK = NAND(CKB, RESET_B), CKB was still NOT CLK. While RESET_B and
       CLK are both low, CK and CKB are then both high, the master passes D
       into the clear stack, and a driver without reset draws current in
       every low phase.
     - CKB = NOR(CLK, RST) with RST = NOT RESET_B, and CK = NOT CKB, so CK
       and CKB are complementary in every state.
     - built in the device table
     - tests/wddlff.test, on the schematic, which compares the supply
       current with RESET_B low and CLK running at 100 MHz against the
       leakage with CLK stopped


4. Findings of the Schematic Prototype
======================================

The circuit of Architecture and Specification, Section 4.3, was built as a
schematic of about 100 devices, with 0.5 fF on each internal node and 5 fF
loads. It was run at tt and ss through the 16-cycle bench, the reset cases
and a search for the CLK high width. Function and reset were correct at both
corners. The clock-to-Q imbalance was 0.8 % at tt and 1.9 % at ss, the worst
Q to Q_N skew was 1.2 ps at tt and 1.7 ps at ss, and the master was cleared
at a CLK high width of 1.6 ns at ss. These are schematic figures and do not
stand for the drawn cell.

Three findings of the prototype, all rated high, failed the specification.
They are listed below. Each rule is checked on the schematic before the cell
is drawn, and the figures it affects stay open in signoff/pending.

.. list-table:: Findings P1 to P3
   :header-rows: 1
   :widths: 5 30 25 15 25

   * - Id
     - Finding
     - Rule adopted
     - Status
     - Covered by
   * - P1
     - The CKD1 term of x_r was taken from the midpoint of the CKD1 inverter
       pair. It opened the load early and halved P0, so a rail that held a 1
       in two cycles running was never discharged. The slave was at 52 to
       55 % of VDD when CKD1 rose, and the spread was 7.4 % at tt and 8.9 %
       at ss.
     - The CKD1 term of the slave input switches no earlier than CKD1
       itself.
     - checked on the schematic before drawing; the discharge and spread rows
       stay pending
     - the schematic run of scripts/wddlff_schematic.tcl, and the pending
       rows gums:spec:discharge_wddlff_1 and gums:spec:spread_wddlff_1
   * - P2
     - Once the CKD1 term was corrected, a P1 made of one plain inverter pair
       closed the slave with the loading rail at 76 to 81 % of VDD, which is
       a shortfall of 19 to 24 %.
     - P1 is long enough for the loading rail to reach 90 % of VDD at ss.
     - checked on the schematic before drawing; the discharge and spread rows
       stay pending
     - the schematic run of scripts/wddlff_schematic.tcl, and the pending
       rows gums:spec:discharge_wddlff_1 (the reading at slave close of rule
       W1) and gums:spec:spread_wddlff_1
   * - P3
     - An inner node of a series stack that keeps its level while the bit
       repeats costs charge only when the bit changes. With P1 fixed, this
       came to about 4.5 fC in the output NOR and a spread of 2.2 % at tt and
       2.3 % at ss.
     - The clocked device of each stack is placed at the rail end, or the
       inner node is reset by a clocked device. The discharge bench also
       reads the inner nodes.
     - checked on the schematic before drawing; the discharge and spread rows
       stay pending
     - the schematic run of scripts/wddlff_schematic.tcl, and the pending
       rows gums:spec:discharge_wddlff_1 (over the inner nodes) and
       gums:spec:spread_wddlff_1


5. Findings of the Layout
=========================

Drawing the cells and simulating their extracted netlists raised the
findings below. L1 and L2 changed the circuit or the template of the drawn
gums_wddlff_1 (Section 7), and L3 the circuit of gums_dffr_1.

.. list-table:: Findings L1 to L3
   :header-rows: 1
   :widths: 5 30 25 15 25

   * - Id
     - Finding
     - Rule adopted
     - Status
     - Covered by
   * - L1
     - The register is about 61 um wide. Placed between two kit tap cells,
       its diffusion from 15 um to 46 um lies farther than 15 um from any
       tap, which the kit's rules LU.2 and LU.3 forbid, and the template of
       Architecture and Specification, Section 3, allows no tap inside a
       cell.
     - A cell wider than two tap reaches carries its own taps, tied to VGND
       and VPWR, and has no VNB or VPB port. The implant bands along its
       edges stay whole over the taps.
     - open: the rule breaks the row template, and the cell cannot sit
       between the platform's tap cells
     - the drc and abutment checks of `signoff run`, and the pending row
       cell:gums_wddlff_1:template
   * - L2
     - In the extracted cell, CK and P0B carry 15 fF and 9 fF of wiring
       across the cell. P0B then fell too slowly, within a P0 of five
       inverter delays, to turn off the slave NAND's nfet stack, and the
       slave kept its 1 at tt.
     - CK has two inverters and P0B two pull-down stacks, and function is
       checked on the extracted netlist.
     - met at tt and ss
     - tests/wddlff.test and benches/rails.tcl on the netlist of `signoff
       extract`
   * - L3
     - gums_dffr_1 cleared its master through the feedback while CLK was
       high, so a RESET_B release up to 310 ps after the edge still took it.
     - RESET_B clears the master in both clock phases.
     - met at tt and ss
     - tests/release.test, tests/checks.test


6. Review of the Drawn Register and the Sense-Amplifier Circuit
===============================================================

The drawn gums_wddlff_1 met the charge figures on its extracted netlist
(Section 7), but it failed the row it had to sit in. Architecture and
Specification, Section 4.3, was therefore changed to a master-slave pair of
sense-amplifier stages. The Design Review of the GUMS Plan records one
reading of that change, by one reviewer with the requirements and the
changed plan, which gave the nine findings below. D1 to D4 concern
the drawn cell and S1 to S5 the new circuit. Each is listed below with the
fix and what covers it in this release, in which the new circuit is a
schematic (doc/wddlff.rst).

.. list-table:: Findings D1 to D4 and S1 to S5
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Finding
     - Fix
     - Covered by
   * - D1
     - high
     - The drawn cell is 133 sites (61.18 um) wide and carries its own
       taps. In a block with the platform's tap cells, 27.6 um apart,
       OpenROAD's detailed placement fails on it (DPL-0036), and the
       template allows no tap inside a cell.
     - The sense-amplifier circuit, at most 59 sites, packed as the kit
       packs dfrtp_1.
     - tests/floorplan.test: the sense-amplifier table estimates at 55
       sites (floorplan-3.1) and the drawn table is refused at 85
       (floorplan-3.2). Findings F1 and F2 of Section 8 stand in the way
       of the layout, so the drawn cell stays open in the pending row
       cell:gums_wddlff_1:template; placement in the proof block comes
       with that block.
   * - D2
     - high
     - The drawn cell draws 334 fC a cycle at tt, 3.2 times the kit pair,
       and its outputs rise 591 ps after CLK falls, because 84 fF of wiring
       hangs on a 44-device clock column.
     - The sense-amplifier circuit, with a column of 20 devices and no
       chain of 14 inverters.
     - the run part of scripts/wddlff_schematic.tcl, schematic-13.1.1 and
       13.2.1: 98.82 fC a cycle at tt, and 389.8 ps from CLK falling to Q
       rising (doc/wddlff.rst, Section 7). The extracted figures come with the layout.
   * - D3
     - high
     - Clock-to-Q of the drawn cell is 591 ps on the evaluation edge and
       414 ps on the precharge edge at tt, 35 % apart against a 5 % limit.
     - Both edges of the slave clock come from one tap of the chain, so the
       two paths can be sized to match.
     - the run and heavy parts, schematic-13.1.1, 13.2.1, 13.1.6 and
       13.2.6: 0.56 % at tt and 0.95 % at ss with 5 fF, 1.81 % and
       0.73 % with 20 fF, against the 2.5 % target of the sizing. The row
       tcq_imbalance_wddlff_1 stays pending until the cell is drawn.
   * - D4
     - medium
     - No GUMS cell carried areaid.standardc (GDS 81/4), which the template
       requires over every cell.
     - The generator draws it.
     - tests/generator.test, generator-6.1 to 6.8, on every built GDS; met
   * - S1
     - high
     - With the slave's true precharge pfet removed, the register freezes
       at Q = 1 and draws 98.17 fC in every cycle at tt, a spread of
       0.013 %, so spread_wddlff passes the fault.
     - The charge run checks the function of every counted cycle and gives
       no spread when any is wrong.
     - schematic-9.4 and 9.5 on made-up waveforms, and schematic-13.4,
       which runs a copy of the tree with
       tests/cases/wddlff_schematic/spacer_device_removed.patch applied:
       no spread figure, and the run fails. The [[fault]] entry
       spacer_device_removed comes with the charge bench of the drawn cell
       (pending row cell:gums_wddlff_1:fault_spacer).
   * - S2
     - high
     - 37 nfets (42 fingers at the row's 0.65 um finger) drawn as separate
       gencell devices need a pitch of 1.00 um, about 87 sites, and even the
       kit's packing of dfrtp_1 needs 27.6 um for 42 fingers.
     - Shared diffusion as the kit packs it, at most 41 nfet fingers, and a
       floorplan count against 27.14 um before drawing.
     - scripts/floorplan.tcl and tests/floorplan.test: 36 nfets in 37
       fingers; 41 fingers pass and 42 are refused (floorplan-2.4, 2.5).
       The count of fingers gave 53 sites; the count of columns of
       finding F1 gives 55.
   * - S3
     - high
     - RESET_B released 0.05 to 0.25 ns after CLK rises, before CKM rises,
       makes a toggle show (1,0) first or evaluate the spacer and stay
       there.
     - A removal check of RESET_B against rising CLK, whose trial passes
       only when the first evaluation shows (0,1) and the next toggle
       capture is right; the same for recovery.
     - the release part, schematic-13.1.3 and 13.2.3: releases
       from 211 ps before to 77 ps after the edge fail at tt (recovery
       212 ps, removal 78 ps), and from 312 ps before to 122 ps after at ss
       (313 ps, 123 ps); schematic-10.1 to 10.5 and 11.5 to 11.7, and 11.13,
       the whole sweep on a stand-in ngspice. The Liberty checks come with
       the models (pending row cell:gums_wddlff_1:recovery); the toggle
       cases on the drawn cell come with the layout.
   * - S4
     - medium
     - Nodes inside the nfet stacks end each precharge at 0.38 to 0.61 of
       VDD and drift with its length, so a reading against a rail at that
       instant fails by 40 to 60 % in every cycle.
     - Each node is read once per cycle at the end of the phase in which
       its stage resets it; stack nodes against 0 at the end of
       evaluation.
     - the reset reading of scripts/wddlff_schematic.tcl (doc/wddlff.rst,
       Section 6): schematic-9.6 to 9.13, 9.17 and 9.18, each with a
       residual that only the right instant sees, and 13.1.1 and 13.2.1
       (0.82 % at tt, 1.28 % at ss). The discharge rows of the specification
       stay pending for the drawn cell.
   * - S5
     - medium
     - A minimum CLK high width found from the master alone left the slave,
       which precharges while CLK is high, 9 to 14 % short of VDD, and
       capture failed at 0.88 of VDD.
     - The CLK high trial also needs both slave stage nodes above 90 % of
       VDD when the slave starts to evaluate.
     - the high and low parts, schematic-10.6 to 10.10 and 13.1.5, 13.2.5:
       169 ps and 696 ps at tt, 251 ps and 1090 ps at ss. The
       min_pulse_width arcs come with the models (pending row
       cell:gums_wddlff_1:clock_high_width).

The kit pair has 72 devices, 28 in each dfrtp_1 and 8 in each and2b_1 of
the kit's SPICE netlist. Earlier documents of the project said 68.


7. The Drawn 106-Device Register
================================

The gums_wddlff_1 drawn in this release is the register of the first plan:
a master pass gate, a load gate, a set-reset slave and an output NOR2 per
rail, around a clock column of 44 devices with a delay chain of 14
inverters (CKD1 six, CKD3 fourteen inverters behind CK) and its own taps. Its
device table is gums::wddlff_table, and gums/wddlff.tcl draws it. It stays
until the layout of the sense-amplifier table replaces it, and its figures
are kept here.

The figures of its schematic, from the study script of the first circuit
with 0.5 fF on every internal node, are listed below.

.. list-table:: Schematic back-to-back run of the 106-device table
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_100C_1v60
     - tt_025C_1v80
   * - Function errors in 23 evaluations and 23 precharges
     - 0
     - 0
   * - Supply charge per cycle
     - 151.30 fC
     - 171.24 fC
   * - Charge spread, (max - min) / max
     - 0.003 %
     - 0.001 %

The drawn cell is 61.18 um (133 sites) wide, 166.41 um2, 2.56 times the area
of the kit pair (figures gums_wddlff_1.area_um2 and area_ratio_wddlff_1 of
`signoff run`). met1 covers 29.59 % of the area between the rails
(scripts/met1_share.py), against 11.80 % for dfrtp_1. The clock nets that
cross the whole cell carry the most wiring in the extracted netlist: CK
15.70 fF, CKD3 10.66 fF, CKD1 10.40 fF, P0B 9.26 fF and RST 7.99 fF. A
VPWR shield in li1 runs between the data input and the cq node of each
rail, so the extracted netlist holds no capacitor between D and cq_t or
between D_N and cq_f.

benches/rails.tcl times the four output edges at a reference point, with
each rail of the data rising a quarter period after CLK falls, and then
sweeps the data edges. Each of its 12 runs drives the bits 0 0 0 1 0 1 1 1
0 0, which hold every pattern of previous, present and next bit, with the
rails rising 0.15 to 0.7 ns after CLK falls and returning to the spacer 0.1
to 0.65 ns after it rises, in steps of 0.05 ns. A run's skew is the largest difference between a
delay of Q and one of Q_N, and each skew figure is the worst of the
reference point and every run. The figures on the netlist of `signoff
extract` are listed below.

.. list-table:: Rails figures of the drawn gums_wddlff_1, 5 fF on Q and Q_N
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Limit
   * - CLK falling to Q rising, to Q_N rising, reference point
     - 592.704 ps, 592.704 ps
     - 925.851 ps, 925.851 ps
     -
   * - CLK rising to Q falling, to Q_N falling, reference point
     - 415.482 ps, 415.482 ps
     - 663.383 ps, 663.384 ps
     -
   * - Skews of the reference point, evaluation and precharge
     - 0.000 ps, 0.001 ps
     - 0.000 ps, 0.001 ps
     -
   * - skew_eval_ps, and the rise time of its worst run
     - 0.240 (0.40 ns)
     - 0.407 (0.60 ns)
     - 2
   * - skew_pre_ps, and the return time of its worst run
     - 0.008 (0.35 ns)
     - 0.013 (0.55 ns)
     - 2
   * - Wiring of Q and of Q_N
     - 0.4582 fF, 0.4582 fF
     - 0.4582 fF, 0.4582 fF
     -
   * - cap_mismatch_pct
     - 0.0000
     - 0.0000
     - 1

These come from the bench rails_wddlff_1 of `signoff run signoff/gums.toml`.
The load slope of Q at tt is 18.32 ps/fF between 5 and 7 fF, and 2 fF more
on Q_N alone moves the signed skew of the reference point by -36.63 ps, as
tests/rails.test checks. The planted fault rail_detour (2 um of met1 on Q
only) raises cap_mismatch_pct to 61.9 % in the faults check of the same
run. The planted fault data_coupling leaves the shield out, so that D
couples 53.4 aF to cq_t, and raises skew_eval_ps to 2.766 ps at ss in the
same check.

Its reset leaves a failing window of the recovery kind: a release 450 to
1170 ps before CLK rises at tt, or from 690 ps to at least 1200 ps at ss,
lets CK fall long enough for the slave to be cleared but not for the
master to take the data, and a toggle then stores the spacer. These windows
were found on the extracted netlist by releasing toggles 60 to 1200 ps
before the edge in steps of 30 ps (tests/wddlff.test, with the cases inside
the window listed as misses). With RESET_B low and CLK at 100 MHz the
extracted cell draws 3.68 nA at tt and 3.17 nA at ss from VPWR, against
-0.14 nA and -0.19 nA with CLK stopped high.

The access points of the drawn cell, on li1, are listed below.

.. list-table:: Access points of the drawn gums_wddlff_1 (x, y in um)
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Points
   * - CLK
     - (20.01, 1.19), (20.47, 1.19)
   * - RESET_B
     - (19.09, 1.19), (19.55, 1.19)
   * - D, D_N
     - (6.21, 1.19), (6.21, 1.53), (6.21, 1.87); mirrored at x = 54.97
   * - Q, Q_N
     - (1.15, 0.85), (1.15, 1.19); mirrored at x = 60.03


8. Findings of the Floorplan Count
==================================

The layout of the sense-amplifier table was prepared by counting, before any
drawing, the gate columns it needs and the nets that the floorplan of the
Architecture and Specification, Section 4.3, must take across the clock
column. Both counts are made by scripts/floorplan.tcl (doc/wddlff.rst,
Section 4), and they gave the two findings listed below.

.. list-table:: Findings F1 and F2
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Finding
     - Fix
     - Covered by
   * - F1
     - high
     - The estimate of S2 counted fingers, as if every nfet finger had a
       pfet finger above it. Fingers of different gates share a column
       only when both poly contacts fit between them (1.355 um of width
       together). The 16 fingers of the output NOR2 pfets at 4.00 um
       stack over no nfet of another gate, and the table needs 42 columns,
       60 sites, at the kit's packing.
     - The NOR2 pfets at 3.00 um in fingers of 0.75 um, and its sb_r
       nfet at 0.50 um, which keep both clock-to-Q paths matched at 5
       and 20 fF: 38 columns, 55 sites.
     - floorplan-2.6 to 2.10 (stacking, matching, folding) and 3.1 (the
       table at 55 sites); the run and heavy parts of the schematic study
       at both corners (doc/wddlff.rst, Section 7).
   * - F2
     - high
     - With the clock column between the two rail halves, nine nets must
       cross it: mb_t, mb_f, sb_t and sb_f of the cross-coupled pairs, the
       tail nodes mtl and stl, and CKM, CKS and RST. Over the column there
       are six met1 tracks and at most one li1 lane, so that floorplan
       cannot be routed. The 106-device table needed five.
     - None found yet. Three blocks (the clock column at one end, then
       the master stage of both rails and then the slave stage with the
       output NOR2s, each stage mirrored about its own centre line) leave
       four nets at each boundary, but fingers stack only inside a block:
       43 columns, 62 sites. The redraw waits for a floorplan that passes
       both counts, or for a change of the circuit or its widths.
     - floorplan-2.11 to 2.14 (crossing nets, tracks, limit), 3.1 and
       3.2 (9 nets for this table, 5 for the drawn one) and 3.5 (the
       three blocks). The redraw stays open in the pending row
       cell:gums_wddlff_1:template.
