.. ----------------------------------------------------------------------------
.. wddlff.rst    Dual-rail register, design notes
.. ----------------------------------------------------------------------------

==============================
gums_wddlff Dual-Rail Register
==============================

gums_wddlff is a register for wave dynamic differential logic (WDDL). It holds
the true and the false bit of a dual-rail signal in one cell, returns every
internal node pair to the spacer once per cycle, and is drawn as two mirrored,
identical halves around a clock column, so that its supply charge per cycle
does not depend on the data. The register it replaces is built from two
sky130_fd_sc_hd__dfrtp_1 flops and two sky130_fd_sc_hd__and2b_1 gates (68
devices, 65.06 um2).

gums_wddlff_1 is built from its device table (gums::wddlff_table in
gums/netlist.tcl), from which its CDL (cdl/gums_wddlff_1.cdl) is written, and
from its floorplan and wiring (gums/wddlff.tcl), which Magic draws (Section
8). It passes the sign-off's drc, abutment, lvs, pex, lef and original
checks. Its Liberty and Verilog models are not built yet.


1. Ports
========

The ports are listed below in the kit's order. Both drives have the same
ports.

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
   * - VGND, VPWR
     - supply
     - Ground and power. The cell ties its wells to them through its own
       taps (Section 8), so it has no VNB or VPB port.
   * - Q, Q_N
     - output
     - True and false outputs. Spacer during precharge, the captured pair
       during evaluation.


2. Operation
============

D and D_N carry the spacer while CLK is high and rise monotonically to a
valid pair while CLK is low. The pair is captured on the rising edge of CLK.
Q and Q_N show the spacer during the whole precharge half-cycle and present
the captured pair during the following evaluation half-cycle.

The rising edge of the internal clock CK is followed by three intervals
inside the precharge half-cycle. The state of each rail in every interval is
listed below.

.. list-table:: Clock windows
   :header-rows: 1
   :widths: 28 24 28 20

   * - Interval
     - Master m_r
     - Slave s_r
     - Output Q_r
   * - P0, CK rising to CKD1 rising
     - closed, holds the captured bit
     - discharged through P0B
     - spacer, forced by CKQ_r
   * - P1, CKD1 rising to CKD3 rising
     - closed, held by its keeper
     - loaded from x_r = m_r AND CKD1 AND CK
     - spacer
   * - P2, CKD3 rising to CLK falling
     - cleared and held at 0
     - holds
     - spacer
   * - E, CLK low
     - follows D_r up from the spacer
     - holds
     - Q_r = s_r

Every internal node pair is at the spacer within every precharge half-cycle
and makes one rising and one falling transition on one of its two rails in
every cycle, whatever the data.


3. Circuit
==========

The cell has 106 devices: 44 in the clock column and 31 in each half. The
prototype of the plan needed about 100. The circuit of the first schematic
had 90, and the layout added 16 (Section 3.3).

3.1 Clock column
----------------

RST = NOT RESET_B, and the first clock stage is CKB = NOR(CLK, RST) with
CK = NOT CKB, so that CK and CKB stay complementary in every state and a low
RESET_B holds the cell in precharge. The delayed clocks come from CK through
a chain of inverters, listed below with their place in the chain.

.. list-table:: Clock chain
   :header-rows: 1
   :widths: 20 30 50

   * - Net
     - Inverters after CK
     - Use
   * - CKD1B, CKD1
     - 5, 6
     - end of P0, start of P1
   * - CKD2B, CKD2
     - 7, 8
     - points of the chain only
   * - CKD3B, CKD3
     - 13, 14
     - master clear, end of P1

CK is driven by two inverters in parallel. P0B = NAND(CK, CKD1B) is low from
CK rising until CKD1B falls, one inverter before CKD1 rises, and two nfet
stacks in parallel pull it down.

3.2 One rail
------------

Each half holds one rail r (t for the true rail, f for the false rail). Its
stages are listed below.

.. list-table:: Stages of one rail
   :header-rows: 1
   :widths: 22 78

   * - Stage
     - Devices
   * - master m_r
     - a pfet from D_r gated by CK; a clear stack (CKD3 on m_r, CK at the
       rail); a keeper pfet gated by xb_r
   * - load gate
     - xb_r = NAND(m_r, CKD1, CK), with m_r at the output end of the stack
       and CK at the rail; x_r = NOT xb_r
   * - slave
     - sb_r = NAND(s_r, P0B) and s_r = NOT sb_r; an nfet gated by x_r pulls
       sb_r low
   * - reset
     - an nfet gated by RS on s_r; a stack gated by RSB and CKD1 on sb_r
   * - output clock
     - CKQ_r, two inverters after CK
   * - output
     - Q_r = NOR(sb_r, CKQ_r), with CKQ_r at the rail end of the pfet stack
       and an nfet gated by CKQ_r that clears the inner node of that stack

The true half has RS = RST and RSB = VGND, the false half RS = VGND and
RSB = RST, so each half carries a dummy copy of the other half's reset device
with its gate held off.

3.3 Departures from the plan
----------------------------

The plan allows another circuit that keeps its rules. The departures of
gums_wddlff_1 and the reason for each are listed below.

.. list-table:: Departures
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Reason
   * - Master: one pfet pass gate, no latch
     - The master only has to rise in evaluation, because the clear stack
       returns it to 0 in every precharge. A pfet passes a full 1, and m_r is
       held by the clear stack for the rest of the precharge. It stores a 1
       without a static keeper only during P0, a fixed interval of the chain,
       and the keeper pfet holds it while the load gate switches in P1. In a
       schematic run at ss without the keeper, that coupling pulled m_r down
       to 82 % of VDD.
   * - Slave: set-reset pair, no open window
     - P0B clears the slave and x_r loads it, so the slave needs no gate
       that opens on CK and closes on CKD2. It closes when x_r falls as the
       master is cleared from CKD3. P1 therefore runs from CKD1 to CKD3.
   * - Output spacer from CKQ
     - With CK, a register driven from another one saw its data fall while
       its pass gate was closing, and the captured 1 drooped. CKQ is two
       inverters later, so the pass gate is closed before the preceding
       register's output falls.
   * - Reset of the false rail on sb_f
     - An hvt pfet on s_f of any width that the row allows cannot overpower
       the nfet that holds s_f low. The nfet stack on sb_f wins, and its CKD1
       device makes it act only once CKQ holds Q_N at 0. In a schematic run
       at ss without it, Q_N rose to 1.08 V when RESET_B fell during an
       evaluation that showed (1,0).
   * - Reset device gated by CKD1 in both halves
     - The dummy stack of the true half keeps the halves identical.
   * - Output clock CKQ_r made in each half
     - With one CKQ in the column, six clock nets had to cross the column to
       reach both halves, one on each met1 track, and CLK and RESET_B had no
       track left for their access points. With a pair of inverters in each
       half, five nets cross and track R2 stays free in the column.
   * - CKD1B five inverters after CK, not three
     - The column's chain no longer drives the two output stages, so its
       first stages are faster. With CKD1B three inverters after CK, P0B
       stayed above 0.4 V in the function deck at tt and the slave was not
       cleared. Two more inverters restore P0 to the length it had.
   * - Two CK inverters and two P0B pull-down stacks
     - CK crosses the whole cell with 16 fF of wiring and P0B with 9 fF. With
       one of each, the extracted cell left P0B too high for too short a
       time at tt to clear the slave, and Q and Q_N were both 1 in the second
       evaluation.
   * - RST inverter of 0.60 and 0.77 um
     - RST carries 8 fF of wiring to both reset ties. With the chain's
       0.42 um inverter, the extracted cell at ss showed the spacer only
       1.3 ns after RESET_B fell.
   * - Taps inside the cell, no VNB or VPB port
     - The cell is wider than two tap reaches of 15 um (rules LU.2 and LU.3),
       so placed between two kit tap cells it leaves its middle uncovered.
       Its own taps tie the wells to VGND and VPWR, as in the kit's tap
       cell, which has no VNB or VPB port either. This departs from the
       template rule of Architecture and Specification, Section 3, which
       allows no tap inside a cell.


4. Rules of the Schematic Prototype
===================================

The three findings of the prototype (Design Review Record, Findings of the
Schematic Prototype) are kept as follows.

- P1: the CKD1 term of x_r is the gate of a device driven by CKD1 itself, and
  P0 ends at CKD1B, before CKD1 rises, so the discharge is over before the
  load starts.
- P2: P1 runs from CKD1 to CKD3, eight inverters, and the rail that loads
  reaches 90 % of VDD long before CKD3 rises.
- P3: the clocked device of every stack sits at the rail end (clear stack,
  load gate, slave NAND, reset stack, output pfet stack), and the inner node
  of the output pfet stack, which kept its level while a bit repeated, is
  cleared by an nfet gated by CKQ_r.

scripts/wddlff_schematic.tcl checks these rules on the schematic written from
the device table, with 0.5 fF from every internal node to VGND in place of
the wiring. It runs a first gums_wddlff_1 fed with the order-4 de Bruijn
sequence after four settling bits, whose outputs drive a second one with its
own supply, over 16 cycles of 10 ns. The figures below are those that
`tclsh scripts/wddlff_schematic.tcl -corner ss` and `-corner tt` printed for
the device table of this release.

.. list-table:: Schematic back-to-back run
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
   * - P1: CKD1 rising to x_r rising, least
     - 249.6 ps
     - 139.4 ps
   * - P0B rising to x_r rising, least
     - 160.1 ps
     - 84.9 ps
   * - P2: loading slave rail at CKD3 rising, least
     - 99.0 %
     - 98.4 %
   * - Highest rail at a spacer interval
     - 0.06 %
     - 0.03 %

These are schematic figures of the 106-device table. The spread and
discharge rows of the specification are measured on the extracted netlist by
a charge bench that is not built yet, so they stay open in signoff/pending.


5. Reset
========

While RESET_B is low the outputs show the spacer in both clock phases, the
master is cleared, and the slave holds (0,1), so the first evaluation after
release presents a valid 0. The outputs during reset are listed below.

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
     - 0
     - spacer

A release while CLK is high changes nothing until CLK falls. A release during
evaluation ends a precharge that RESET_B started, and the first evaluation
shows (0,1). A release 450 to 1170 ps before CLK rises at tt, or from 690 ps
to at least 1200 ps at ss, lets CK fall for long enough for P0 to clear the
slave but not for the master to take the data, and a register with feedback
then stores the spacer. These windows were found on the extracted netlist by
releasing toggles 60 to 1200 ps before the edge in steps of 30 ps. The
Liberty recovery check of RESET_B against the rising edge of CLK covers this,
and tests/wddlff.test keeps such a release as a listed miss until then.

RST gates the NOR of the clock stage, so a low RESET_B holds CK high and no
pass device conducts into a clear stack. The supply currents of the
extracted cell held in reset are listed below, from the function deck of
tests/wddlff.test, which bounds the difference at 1 uA.

.. list-table:: VPWR current with RESET_B low, 22 to 82 ns
   :header-rows: 1
   :widths: 50 25 25

   * - Clock
     - tt_025C_1v80
     - ss_100C_1v60
   * - CLK at 100 MHz, D and D_N taking turns
     - 3.68 nA
     - 3.17 nA
   * - CLK stopped high, data at the spacer
     - -0.14 nA
     - -0.19 nA


6. Timing Checks
================

Two checks go beyond those of a single-rail flop.

The falling edges of D and D_N have a setup check against the falling edge of
CLK. It is characterised as the latest return to the spacer for which neither
master rail rises above 10 % of VDD from the old data once the master opens.

A trial of the minimum CLK high width passes only when the pair is captured
correctly and both master rails are below 10 % of VDD before CLK falls. A width
found on correct capture alone can leave CK and CKD3 never high together, so
the master is not cleared and the memory effect returns.


7. Benches and Limits
=====================

The limits are those of the specification (Architecture and Specification,
Section 7). The benches of the dual-rail register are listed below.

.. list-table:: Benches
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Figures
   * - benches/rails.tcl
     - cap_mismatch_pct from the extracted capacitance of Q and Q_N, and
       skew_eval_ps and skew_pre_ps with 5 fF on each output
   * - scripts/wddlff_schematic.tcl
     - the rules of Section 4 on the schematic
   * - charge bench
     - spread and discharge over the 16-cycle run (not built yet)

The discharge residual is the worse of two readings, as a share of VDD: the
higher rail of each internal node pair during that pair's spacer interval,
over every precharge half-cycle, and the shortfall below VDD of the m_r and
s_r rails that carry the 1 at the instant the slave closes (CKD3 rising).


8. Layout
=========

gums/wddlff.tcl draws one rail as a row of gate columns between diffusion
contact columns, in u, the distance from the edge of the clock column, and
places it twice: the true rail to the left of the column and the false rail
mirrored to its right. The column holds the clock and reset devices and sits
on the vertical centre line. Only the column and the pin names differ
between the halves. The rail is ordered from the column outward as listed
below.

.. list-table:: Floorplan of one rail, from the column outward
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Devices
   * - reset and slave
     - reset stack (RSB, CKD1) and reset nfet (RS), inverter s_r, slave
       NAND, load nfet
   * - load gate
     - NAND3 and inverter x_r
   * - master
     - keeper over the clear stack, pass pfet over the clear stack's CK
       device; D_r at the pass pfet
   * - output
     - output clock pair, output NOR and the nfet on its inner node; Q_r at
       the contact next to the cell edge

The column runs from the RESET_B inverter and the NOR that makes CKB, through
the two CK inverters and the chain, to CKD3. Most chain stages are drawn in
pairs that share a supply contact, and the first gate of a pair takes its
input on R2 across the pair's first output. Two breaks of the chain hold a
tap column each (a ptap to VGND and an ntap to VPWR), so that no diffusion of
the cell is 15 um or more from a tap when the cell sits between two kit tap
cells. The implant bands along the cell edges stay whole over the taps, as
in the kit's tap cell.

The wiring uses li1 in three lanes of the channel between the n and p rows
(y = 0.97, 1.35 and 1.70 um) and met1 only on the router's tracks
(y = 0.17 + 0.34k). Its met1 tracks are listed below.

.. list-table:: met1 tracks
   :header-rows: 1
   :widths: 12 10 39 39

   * - Track
     - y (um)
     - Clock column
     - Rail
   * - R0
     - 0.51
     - RST, to the reset ties at both edges
     - sb_r, from the reset stack to the output NOR
   * - R1
     - 0.85
     - CKD3
     - CKD3, to the clear stack
   * - R2
     - 1.19
     - free for the access points of CLK and RESET_B; CKB to the second CK
       inverter, the inputs of the chain pairs, and CKD1B to the P0B NAND
       and the CKD1 inverter
     - s_r and x_r, each over a few columns
   * - R3
     - 1.53
     - CKD1
     - CKD1, then m_r, then CKQ_r
   * - R4
     - 1.87
     - P0B
     - P0B, then xb_r
   * - R5
     - 2.21
     - CK
     - CK, to the output clock pair

RS and RSB leave each rail on lanes L and H. At the left edge of the column
RS meets RST on R0 and RSB runs down to VGND; at the right edge it is the
other way round. CKB reaches the second CK inverter through a poly strap
under the n row.

Every pin is on li1 and offers two on-track access points or more, which
tests/generator.test counts from the LEF. The start of the column, its last
break and the break before the output clock pair are set so that D and Q,
their mirror images D_N and Q_N, and CLK and RESET_B all fall on the li1 x
grid. The access points of the built cell are listed below.

.. list-table:: Access points of gums_wddlff_1 (x, y in um)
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

The cell is 61.18 um (133 sites) wide, 166.41 um2, 2.56 times the area of the
kit pair (figures gums_wddlff_1.area_um2 and area_ratio_wddlff_1 of `signoff
run`). met1 covers 29.59 % of the area between the rails
(scripts/met1_share.py on build/gds/gums_wddlff_1.gds), against 11.80 % for
the kit's dfrtp_1 and 23.90 % for gums_dffr_1 by the same script. Most of it
is the five clock tracks that cross the 26.64 um column and run on into the
rails. The clock nets that cross the whole cell carry
the most wiring in the extracted netlist: CK 15.67 fF, CKD3 10.66 fF, CKD1
10.40 fF, P0B 9.26 fF and RST 7.99 fF.

The rails figures of benches/rails.tcl on the netlist of `signoff extract`
are listed below. Q and Q_N see the same wiring, because the halves are
mirror images, which tests/generator.test checks layer by layer on the GDS.

.. list-table:: Rails figures of gums_wddlff_1, 5 fF on Q and Q_N
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Limit
   * - CLK falling to Q rising, to Q_N rising
     - 591.214 ps, 591.214 ps
     - 923.346 ps, 923.346 ps
     -
   * - CLK rising to Q falling, to Q_N falling
     - 414.234 ps, 414.234 ps
     - 661.418 ps, 661.419 ps
     -
   * - skew_eval_ps
     - 0.000
     - 0.000
     - 2
   * - skew_pre_ps
     - 0.001
     - 0.001
     - 2
   * - Wiring of Q and of Q_N
     - 0.4582 fF, 0.4582 fF
     - 0.4582 fF, 0.4582 fF
     -
   * - cap_mismatch_pct
     - 0.0000
     - 0.0000
     - 1

These figures come from the bench rails_wddlff_1 of `signoff run
signoff/gums.toml`. The load slope of Q at tt is 18.32 ps/fF between 5 and
7 fF, and 2 fF more on Q_N alone moves the signed skew_eval by -36.63 ps,
as tests/rails.test checks. The planted fault rail_detour (2 um of met1 on
Q only) raises cap_mismatch_pct to 61.9 % in the faults check of the same
run.

The clock-to-Q delays are long, because CK, the output clocks and the chain
drive their wiring with small inverters. Sizing them for the extracted cell
belongs to the clock-to-Q bench of the cell, which is not built yet.
