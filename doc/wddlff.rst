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

The circuit of gums_wddlff_1 exists as its device table (gums::wddlff_table in
gums/netlist.tcl) and the CDL written from it (cdl/gums_wddlff_1.cdl). Its
layout is not drawn yet (Section 8), so every figure below comes from the
schematic.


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
   * - VGND, VNB, VPB, VPWR
     - supply
     - Ground, substrate, n-well and power.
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
     - spacer, forced by CKQ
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

The cell has 90 devices: 36 in the clock column and 27 in each half. The
prototype of the plan needed about 100.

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
   * - CKQ
     - 2
     - spacer of the output stage
   * - CKD1B, CKD1
     - 3, 4
     - end of P0, start of P1
   * - CKD2B, CKD2
     - 5, 6
     - points of the chain only
   * - CKD3B, CKD3
     - 11, 12
     - master clear, end of P1

P0B = NAND(CK, CKD1B) is low from CK rising until CKD1B falls, one inverter
before CKD1 rises.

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
   * - output
     - Q_r = NOR(sb_r, CKQ), with CKQ at the rail end of the pfet stack and
       an nfet gated by CKQ that clears the inner node of that stack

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
  cleared by an nfet gated by CKQ.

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
     - 121.30 fC
     - 136.99 fC
   * - Charge spread, (max - min) / max
     - 0.003 %
     - 0.004 %
   * - P1: CKD1 rising to x_r rising, least
     - 249.8 ps
     - 139.6 ps
   * - P0B rising to x_r rising, least
     - 227.2 ps
     - 127.1 ps
   * - P2: loading slave rail at CKD3 rising, least
     - 98.9 %
     - 98.4 %
   * - Highest rail at a spacer interval
     - 0.06 %
     - 0.05 %

These are schematic figures. The spread, discharge and skew rows of the
specification are measured on the extracted netlist, and they stay open in
signoff/pending until the cell is drawn.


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
shows (0,1). A release a few hundred picoseconds before CLK rises lets CK fall
for long enough for P0 to clear the slave but not for the master to take the
data, and a register with feedback then stores the spacer. The Liberty
recovery check of RESET_B against the rising edge of CLK covers this, and
tests/wddlff.test keeps such a release as a listed miss until then.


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

The layout is not drawn yet. A first floorplan placed the false half as the
mirror image of the true half about the centre line, each half ordered from
the centre outward as reset devices, slave, master and pass gate, then the
output stage with Q at the cell edge, and the clock column in between as
inverter pairs and single inverters. The cell came to about 55 um, some
150 um2 or 2.3 times the kit pair. A maze router on the li1 lanes and met1
tracks of the cell, with every shape kept at the kit's spacing from every
other net, routed one half with no crossing at one floorplan but not after
the pins moved it by 1.6 um, and never routed the clock column.

The clock column is the bound. CK, CKQ, CKD1, CKD3, P0B and RST must all
cross it to reach both halves, on six met1 tracks, while every inverter
output blocks the li1 lanes at its column and the reset ties of the two
halves arrive on opposite levels. Two changes lower that demand: an inverter
pair in each half that makes CKQ from CK, which leaves five nets to cross,
and poly straps that carry each chain input past the output of the stage
before it.
