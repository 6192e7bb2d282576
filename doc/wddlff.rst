.. ----------------------------------------------------------------------------
.. wddlff.rst    Dual-rail register, design notes
.. ----------------------------------------------------------------------------

==============================
gums_wddlff Dual-Rail Register
==============================

gums_wddlff is a register for wave dynamic differential logic (WDDL). It
holds the true and the false bit of a dual-rail signal in one cell, and it is
a master-slave pair of sense-amplifier stages in sense-amplifier based logic
(SABL), the dual-rail style of Hardware Countermeasures against Side-Channel
Attacks, section "Sense Amplifier Based Logic". In every cycle exactly one
output node of each stage falls and every internal node returns to its
precharge level, whatever the data, so the supply charge per cycle does not
depend on the data. The register it replaces is built from two
sky130_fd_sc_hd__dfrtp_1 flops and two sky130_fd_sc_hd__and2b_1 gates, 72
devices (28 in each dfrtp_1 and 8 in each and2b_1, in the kit's SPICE
netlist) in 65.06 um2.

The circuit of this note is the device table gums::sabl_table in
gums/netlist.tcl, with its widths under gums_wddlff_1/sabl in
gums/sizing.tcl. In this release it exists as a schematic only, proved by
scripts/wddlff_schematic.tcl (Section 7). The drawn gums_wddlff_1 of this
release is still the 106-device register of the first plan, whose figures
and findings are kept in the GUMS Design Review Record, Section 7, until the
layout of the sense-amplifier table replaces it.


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
     - Ground and power.
   * - VNB, VPB
     - supply
     - P-well and n-well, tied by the kit's tap cells in the row.
   * - Q, Q_N
     - output
     - True and false outputs. Spacer during precharge, the captured pair
       during evaluation.


2. Operation
============

D and D_N carry the spacer while CLK is high and rise monotonically to a
valid pair while CLK is low. The pair is captured on the rising edge of CLK.
Q and Q_N show the spacer during the precharge half-cycle and present the
captured pair during the following evaluation half-cycle.

The master evaluates shortly after CLK rises, while D and D_N still hold the
pair, and stays resolved until some time after CLK falls. The slave
evaluates while CLK is low and takes the master's pair, and its output
NOR2s present it on Q and Q_N. The states of both stages in each half-cycle
are listed below.

.. list-table:: Stage states
   :header-rows: 1
   :widths: 24 38 38

   * - Half-cycle
     - Master
     - Slave and outputs
   * - CLK high (precharge)
     - evaluates on CKM rising, resolves to D, D_N and holds
     - precharged from CKS falling; Q and Q_N at the spacer
   * - CLK low (evaluation)
     - holds until CKM falls, then precharged
     - evaluates on CKS rising, resolves to the master's pair and holds;
       Q and Q_N show it

A stage that has resolved ignores its inputs, and the keeper of its resolved
rail holds it while those inputs return to the spacer, so the master does
not follow D back to the spacer and the slave does not follow the master.


3. Circuit
==========

The table holds 60 devices, 36 nfets and 24 pfets: 20 in the clock column,
4 bridge and tail devices on the centre line, and 18 in each rail.

3.1 Sense-amplifier stage
-------------------------

Each stage is one differential circuit, listed below for one rail r of the
master (prefix m) and of the slave (prefix s). Its stage node of rail r is
mb_r or sb_r, the node under the cross-coupled nfet is mi_r or si_r, and the
common node above the tail is mtl or stl.

.. list-table:: Devices of one stage
   :header-rows: 1
   :widths: 24 76

   * - Device
     - Function
   * - precharge pfet
     - pulls the stage node of each rail to VDD while the stage clock is
       low
   * - cross-coupled pair
     - a pfet and an nfet per rail, gated by the other rail's stage node
   * - input nfet
     - from the inner node of its rail to the common node, gated by the
       rail's input (D_r for the master, m_r for the slave)
   * - keeper nfet
     - in parallel with the input, gated by the rail's own output (m_r for
       the master, Q_r for the slave)
   * - bridge nfet
     - between the two inner nodes, gate at VPWR
   * - tail nfet
     - from the common node to VGND, gated by the stage clock

The master's outputs are m_r = NOT mb_r. When the tail turns on, the rail
whose input is high discharges its stage node first, the cross-coupled pair
completes the decision, and the keeper of that rail then holds it through
its own output. The bridge pulls the other rail's inner node down as well, so
both inner nodes and the common node are at 0 at the end of every
evaluation. A stage whose inputs are both at the spacer has no path to the
common node and does not resolve at all.

3.2 Clocks
----------

The clock is buffered once (CKB = NOT CLK, CK = NOT CKB) and then delayed by
a chain of five inverters behind CK. The nets of the column are listed
below.

.. list-table:: Clock column
   :header-rows: 1
   :widths: 20 22 58

   * - Net
     - Made by
     - Use
   * - CKB, CK
     - two inverters from CLK
     - CKB gates the CKM NAND2; CK drives the chain
   * - c1, c2
     - inverters 1 and 2 behind CK
     - chain
   * - CKS
     - inverter 3 behind CK
     - slave clock, high while CLK is low
   * - c4, c5
     - inverters 4 and 5 behind CK
     - chain; c5 is the complement of CK six inverters late (CKD)
   * - CKM
     - NAND2(CKB, c5)
     - master clock: CK OR CKD
   * - RST
     - inverter from RESET_B
     - reset through the data and the output NOR2s

CKM rises with CK and falls only when c5 has risen, five inverters after CK
falls, so the master stays resolved while the slave, which starts to
evaluate three inverters after CK falls, takes its pair. Both edges of CKS
come from the same tap of the chain, so the slave's evaluation and precharge
are delayed alike and the two clock-to-Q paths of each output can be
matched.

3.3 Output stage
----------------

Q = NOR(sb_t, RST) and Q_N = NOR(sb_f, RST). The pfet gated by RST is at the
rail end of each NOR2's pfet stack, so the inner node of that stack (o_r)
stays at VDD in every cycle and no series stack of the cell keeps a level
that depends on the data.

3.4 Reset
---------

Reset acts through the data and never fights a clocked device. RST forces Q
and Q_N to 0 at once through the NOR2s, in either clock phase. In the master,
the true input nfet has a series nfet gated by RESET_B at its common-node
end, and the false rail's inner node has a parallel nfet to the common node
gated by RST. Each rail carries the other rail's device as a dummy: the
false input has a series nfet with its gate at VPWR, and the true inner node
a parallel nfet with its gate at VGND. Every master evaluation while RESET_B
is low therefore resolves to (0,1), whatever D and D_N carry, and the slave
takes it when CLK falls, so the first evaluation after a release presents a
valid 0. A register that stored the spacer instead would never leave it in a
WDDL state machine with feedback.

3.5 Device count
----------------

Section 4.3 of Architecture and Specification builds CKD with six
inverters and CKM as an OR2 of CK and CKD, which is 64 devices with the rest
of this table. Here CKM = NAND2(CKB, c5), which is the same function,
because CKB is the complement of CK and c5 the complement of CKD. It saves
the sixth inverter of the chain and the output inverter of the OR2, so the
table has 60 devices. Every rule of Section 4.3 is kept: the stages, the
slave clock from one tap of the chain, the output NOR2 with RST at the rail
end, and reset through the data with mirrored dummies.

The keeper of the slave is gated by the rail's own output, Q_r, because the
slave has no inverter on its stage node. While RESET_B is low, Q and Q_N are
both 0 and the slave's keepers are off, so a resolved slave holds its pair
dynamically during reset. Nothing is read from the slave in reset, and the
master resolves (0,1) again at every rising edge, so the pair that the
outputs present after release does not depend on it.

3.6 Widths
----------

The widths of gums_wddlff_1/sabl in gums/sizing.tcl are listed below. Every
device that the table does not list here is 0.42 um wide.

.. list-table:: Widths (um)
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - nfet
     - pfet
   * - CKB inverter
     - 0.64
     - 0.64
   * - CKS inverter
     - 0.65
     - 0.80
   * - CKM NAND2
     - 0.42
     - 0.64
   * - master cross-coupled pair
     - 0.65
     - 0.42
   * - master input, reset series, keeper, reset parallel, tail
     - 0.65
     -
   * - slave precharge
     -
     - 1.00
   * - slave cross-coupled pair, input
     - 0.65
     - 0.42
   * - slave tail
     - 1.30
     -
   * - output NOR2, sb_r and RST devices
     - 0.50 (sb_r), 0.42 (RST)
     - 3.00

The output NOR2's pfets are sized first, so that the pull-up of its two-pfet
stack matches the pull-down of its nfet over the load range: at 3.00 um
against 0.50 um the clock-to-Q of Q grows by about the same amount on both
edges between 5 fF and 20 fF (Section 7). The pfets were 4.00 um and the
nfet 0.65 um until the column count of Section 4 showed that the wider
pfets cannot share columns with the nfets of other gates. The CKS inverter then sets the offset between the two
paths. Its pfet drives the slave's evaluation (CLK falling to Q rising) and
its nfet the slave's precharge (CLK rising to Q falling). The slave's
precharge pfets and tail set the speed of the two edges. The master's
devices are widened to 0.65 um so that it resolves well before a register
feeding it returns its outputs to the spacer.

The widths were chosen by runs of the back-to-back deck of Section 7 at
both corners and both loads, and no search script is committed for them.


4. Floorplan Estimate
=====================

scripts/floorplan.tcl counts the gate columns that a device table needs and
estimates the cell's width at the packing of the kit's
sky130_fd_sc_hd__dfrtp_1. Each device is folded into fingers no wider than
the row's widest nfet and pfet (0.65 and 1.00 um, read from the kit's SPICE
netlist). An nfet finger and a pfet finger share a column when they share a
gate net, or when both poly contacts fit in the channel between them. That
holds for two fingers 1.355 um wide together: the rows can reach from 0.145
to 2.575 um, a poly contact keeps 0.19 um from n diffusion and 0.235 um from
p diffusion, and two contacts need 0.48 um between their centres. The
columns are the fingers less the largest set of nfet fingers that each get a
pfet finger of their own. Where it saves columns, the pfets are folded at
0.935 um instead, the widest finger that stacks over a 0.42 um nfet. Every
nfet of dfrtp_1 shares its gate with a pfet, so its 9.20 um hold 14 columns
of 0.657 um. A table whose estimate exceeds 59 sites, the free span between
two of the platform's tap cells, is refused.

For a cell drawn as two rail halves with the clock column between them
(Architecture and Specification, Section 4.3), the script also counts the
nets that join a device of the true half (named \*_t) to one of the false
half (\*_f). Each of them must cross the column. Over the column there are
the six met1 tracks between the rails (y = 0.51 to 2.21 um) and at most one
li1 lane, because every stage of the column takes its output across the
channel. A table with more crossing nets than tracks is refused as well.
The estimates from `tclsh scripts/floorplan.tcl CELL ?CIRCUIT?` are listed
below; the second row was run on the widths of the previous release.

.. list-table:: Floorplan estimates
   :header-rows: 1
   :widths: 30 10 11 11 10 11 8 9

   * - Table
     - Devices
     - nfet fingers
     - pfet fingers
     - Columns
     - Width
     - Sites
     - Nets across
   * - gums_wddlff_1 sabl
     - 60
     - 37
     - 32
     - 38
     - 24.97 um
     - 55
     - 9
   * - gums_wddlff_1 sabl, output NOR2 pfets 4.00 um
     - 60
     - 37
     - 36
     - 42
     - 27.60 um
     - 60
     - 9
   * - gums_wddlff_1, drawn table
     - 106
     - 59
     - 47
     - 59
     - 38.77 um
     - 85
     - 5
   * - gums_dffr_1
     - 28
     - 14
     - 15
     - 15
     - 9.86 um
     - 22
     - 0

The pfet fingers are counted at 1.00 um. With the output NOR2 pfets at 4.00
um in 1.00 um fingers, 9 of their 16 fingers find no nfet of their own gate
and stand alone, and the estimate is 60 sites. At 3.00 um, folded into
fingers of 0.75 um, every NOR2 finger stacks over an nfet of another gate,
and the whole table needs 38 columns, 55 sites, against the 52 sites of the
kit pair's area (65.06 um2 over 2.72 um). The NOR2 was therefore resized to
3.00 um for its pfets and 0.50 um for the nfet of its sb input, which keeps
the two clock-to-Q paths matched at 5 and 20 fF (Section 7). The estimate
holds only at the kit's packing: gums_dffr_1 is drawn 32 sites wide by the
present generator against 22 estimated.

Both sense-amplifier rows are refused for the crossing nets. Nine nets join
the halves: the cross-coupled stage nodes mb_t, mb_f, sb_t and sb_f, the
common nodes mtl and stl of the two tails, and CKM, CKS and RST, which the
column sends to both halves. That is two more than the seven tracks over the
column, before CLK and RESET_B take their access points on the same tracks.
The drawn 106-device table has no cross-coupling and needs five, the five
met1 rows that its layout carries over its column.

Keeping the cross-coupling away from the clock column takes another
floorplan. In one of three blocks, the clock column sits at one end, then
the master stage of both rails with its bridge and tail on the block's own
centre line, then the slave stage and the output NOR2s of both rails with
theirs. Four nets cross each boundary between blocks: CKM, CKS, RST and
RESET_B leave the clock block, and CKS, RST, m_t and m_f pass from the
master block to the slave block. Fingers then stack only inside their own
block, so the NOR2 pfets of the slave block find none of the master's
spare nfets, and the blocks need 10, 14 and 19 columns, 43 in all, 62 sites
(floorplan-3.5). No floorplan has been found that passes both counts, and
the redraw waits for one, or for a change of the circuit or its widths.


5. Timing Checks
================

Besides setup, hold and the clock-to-Q arcs of a flop, the register has the
checks listed below. Each is found on the schematic by scripts/
wddlff_schematic.tcl (Section 7).

.. list-table:: Timing checks
   :header-rows: 1
   :widths: 28 72

   * - Check
     - Trial
   * - hold, register to register
     - a register fed straight from another one, with the receiver's clock
       later than the driver's; a trial passes when the receiver shows the
       driver's bits one cycle later. The margin is the greatest lag at
       which every trial up to it passes.
   * - recovery of RESET_B
     - a toggle (D = Q_N, D_N = Q) released before the rising edge of CLK
       must show (0,1) at the edge, then (1,0) and (0,1) in the next two
       evaluations
   * - removal of RESET_B
     - a toggle released at or after the rising edge must show (0,1) in
       the evaluation of that cycle and (1,0) in the next
   * - least CLK high width
     - a toggle with one narrow CLK high phase must keep toggling, with the
       master's resolved node below 10 % of VDD and both slave stage nodes
       above 90 % of VDD when the slave starts to evaluate
   * - least CLK low width
     - a toggle with one narrow CLK low phase must keep toggling, with the
       slave's resolved node below 10 % of VDD at the end of its evaluation
       and both master stage nodes above 90 % of VDD when the master
       evaluates again
   * - setup of the spacer
     - the latest return of D and D_N to the spacer against falling CLK
       (case W4 of the Design Review Record); not characterised yet

A release before the edge leaves the master too little time to see valid
data from a toggle that was held at the spacer, so the toggle can store the
spacer. A release just after the edge, before CKM rises, lets the master
evaluate the spacer or capture the pulse of Q_N that the slave shows for a
moment after RST falls. A trial that only saw Q held at 0 would pass the
lock-up at the spacer, so each trial checks the whole sequence.


6. Discharge Readings
=====================

The discharge row of the specification is the worse of two readings, each
taken once per cycle as a share of VDD. The first reads every data node at
the end of the phase in which its stage resets it, against the level the
circuit gives it then. The instants are the 50 % crossings of the internal
clocks, listed below.

.. list-table:: Reset reading
   :header-rows: 1
   :widths: 34 33 33

   * - Nodes
     - Instant
     - Level
   * - mb_t, mb_f; m_t, m_f
     - CKM rising (end of the master's precharge)
     - VDD; 0
   * - mi_t, mi_f, mr_t, mr_f, mtl
     - CKM falling (end of the master's evaluation)
     - 0
   * - sb_t, sb_f
     - CKS rising (end of the slave's precharge)
     - VDD
   * - si_t, si_f, stl
     - CKS falling (end of the slave's evaluation)
     - 0
   * - o_t, o_f
     - CKS falling
     - VDD

The second reads the stage nodes that each stage resolved at the instant the
next stage samples them: the master's mb pair as the slave starts to
evaluate (CKS rising), and the slave's sb pair at the end of its evaluation
(CKS falling). The node that fell is read against 0 and the other against
VDD. The nodes of the clock column carry no data and are not read.


7. Schematic Study
==================

scripts/wddlff_schematic.tcl writes the CDL of the table, adds 0.5 fF from
every internal node to VGND in place of the wiring, and runs ngspice at
tt_025C_1v80 and ss_100C_1v60 with 5 fF on every output and a clock of 10
ns with 50 ps slews. It is run as `tclsh scripts/wddlff_schematic.tcl
-corner tt|ss -part PART`, and its parts are listed below.

.. list-table:: Parts of the study
   :header-rows: 1
   :widths: 14 86

   * - Part
     - Run
   * - run
     - back-to-back 16-cycle run: the order-4 de Bruijn sequence after four
       settling bits enters a first register, whose outputs drive the
       measured one, which has its own supply. Function of every cycle, the
       charge per cycle and its spread, the two discharge readings and the
       clock-to-Q of both outputs.
   * - heavy
     - the same run with 20 fF on every output: function and clock-to-Q
   * - hold
     - the hold sweep of Section 5, receiver lag 0 to 800 ps
   * - release
     - the recovery and removal sweep of Section 5, release 1 ns before to
       1 ns after the rising edge
   * - phases
     - a toggle with RESET_B pulled low and let go 2.5 ns into CLK high or
       CLK low, four trials
   * - stop
     - a toggle with CLK held high for 1 us and later low for 1 us, sampled
       every 100 ns; and a toggle held in reset through a rising edge and
       into a CLK low phase of 1 us, released halfway through it, which must
       show the spacer until the release, then (0,1), then toggle
   * - high, low
     - the least CLK high and CLK low widths of Section 5, 100 to 2000 ps

The charge spread is given only when every cycle of the run shows the right
pair in evaluation and the spacer in precharge, because a register frozen at
one value draws the same charge in every cycle. Sweeps step at 25, 40 or
100 ps and then at 5 or 10 ps and 1 ps between neighbours that differ.
Trials run with a looser truncation error (trtol=1) and steps of up to 50
ps, which moves a clock-to-Q by about 2 ps against the 5 ps steps of the run
and heavy parts.

The figures of the table of this release are listed below. Each comes from
`tclsh scripts/wddlff_schematic.tcl -corner tt|ss -part PART` on the working
tree of this release; tests/wddlff_schematic.test runs the same parts in CI
and holds every limit of the study.

.. list-table:: Schematic figures
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Limit
   * - Function errors in 22 cycles (run)
     - 0
     - 0
     - 0
   * - Supply charge per cycle, mean
     - 98.82 fC
     - 86.68 fC
     -
   * - Charge spread, (max - min) / max
     - 0.025 %
     - 0.035 %
     - 2 %
   * - Reset reading, worst
     - 0.82 %
     - 1.28 %
     - 10 %
   * - Resolved reading, worst
     - 1.72 %
     - 1.81 %
     - 10 %
   * - CLK falling to Q rising, to Q_N rising
     - 389.8 ps, 389.8 ps
     - 605.0 ps, 605.0 ps
     -
   * - CLK rising to Q falling, to Q_N falling
     - 387.6 ps, 387.6 ps
     - 599.3 ps, 599.3 ps
     -
   * - Clock-to-Q imbalance, worse output
     - 0.56 %
     - 0.95 %
     - 2.5 %
   * - The same two delays and imbalance at 20 fF
     - 468.9 ps, 460.4 ps, 1.81 %
     - 717.5 ps, 712.2 ps, 0.73 %
     - 2.5 %
   * - Hold margin, receiver lag
     - 218 ps
     - 342 ps
     - > 0
   * - Recovery time of RESET_B
     - 212 ps
     - 313 ps
     -
   * - Removal time of RESET_B
     - 78 ps
     - 123 ps
     -
   * - Reset in each clock phase, failing trials
     - 0
     - 0
     - 0
   * - CLK stopped high and low for 1 us, wrong samples
     - 0
     - 0
     - 0
   * - Least CLK high width
     - 169 ps
     - 251 ps
     -
   * - Least CLK low width
     - 696 ps
     - 1090 ps
     -

At both corners the recovery time is set by the first check of its trial:
the release must leave Q_N above 90 % of VDD at the rising edge. The nearest
failing releases, 211 ps before the edge at tt and 312 ps at ss, show Q_N at
1.617 V and 1.438 V there, just short of 1.620 V and 1.440 V.

The charge per cycle compares with a mean of 103 fC and a worst cycle of
124 fC for the kit pair, from the review of the plan. The 2.5 % limit of
the imbalance is the target of the sizing (Architecture and Specification,
Section 4.2) on the schematic, half of the 5 % row of the specification,
which applies to the extracted cell. The hold margin is how far the
receiving register's clock may lag the driving register's, which is the
same as the driving register's clock arriving that much early; a driving
register whose clock arrives late only gives the receiver more time. The
least CLK low width is longer than the high width, because the master must
be precharged within it and CKM falls only five inverters after CK.

These are schematic figures. The rows of the specification are measured on
the extracted netlist of the drawn cell, so they stay open in
signoff/pending until the sense-amplifier table is drawn.
