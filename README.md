# GUMS

GUMS is a library of static master-slave flip-flops for SKY130, made by a Tcl generator that runs inside Magic.
It contains reset, set and set-reset flops at drives 1, 2 and 4, and a dual-rail register for wave dynamic differential logic (WDDL) at drives 1 and 2.
One source tree gives the layout, CDL, LEF, Verilog, Liberty characterised with the project's own ngspice runs, and a one-page datasheet for each cell.

## 1. Cells

The cells of the first release are listed below with the nearest cell of sky130_fd_sc_hd and its area.
gums_dffr_1 and gums_wddlff_1 are drawn so far.

| Cell | Function | Kit neighbour | Kit area (um2) | Drawn |
|---|---|---|---|---|
| gums_dffr_1 | D flop, asynchronous reset | sky130_fd_sc_hd__dfrtp_1 | 25.02 | yes, 33 sites, 41.29 um2 |
| gums_dffr_2 | D flop, asynchronous reset | sky130_fd_sc_hd__dfrtp_2 | 26.28 | no |
| gums_dffr_4 | D flop, asynchronous reset | sky130_fd_sc_hd__dfrtp_4 | 28.78 | no |
| gums_dffs_1 | D flop, asynchronous set | sky130_fd_sc_hd__dfstp_1 | 26.28 | no |
| gums_dffs_2 | D flop, asynchronous set | sky130_fd_sc_hd__dfstp_2 | 26.28 | no |
| gums_dffs_4 | D flop, asynchronous set | sky130_fd_sc_hd__dfstp_4 | 30.03 | no |
| gums_dffrs_1 | D flop, set and reset | sky130_fd_sc_hd__dfbbp_1 | 32.53 | no |
| gums_dffrs_2 | D flop, set and reset | sky130_fd_sc_hd__dfbbp_1 | 32.53 | no |
| gums_dffrs_4 | D flop, set and reset | sky130_fd_sc_hd__dfbbp_1 | 32.53 | no |
| gums_wddlff_1 | dual-rail WDDL register | two dfrtp_1 and two and2b_1 | 65.06 | yes, 133 sites, 166.41 um2 |
| gums_wddlff_2 | dual-rail WDDL register | two dfrtp_1 and two and2b_1 | 65.06 | no |

The kit has no set-reset flop above drive 1, so gums_dffrs_2 and gums_dffrs_4 are compared with dfbbp_1.

gums_dffr_1 is 15.18 um (33 sites) wide, 1.65 times the area of dfrtp_1 (20 sites), as reported by `signoff run signoff/gums.toml` (figure gums_dffr_1.area_um2).
It grew from 30 sites when its output pfet became two fingers for the sizing at two loads (Section 3), and to 33 sites when RESET_B was made to clear the master in both clock phases (Section 4).
Its datasheet is doc/datasheets/gums_dffr_1.md.

The drawn gums_wddlff_1 has 106 devices against the 72 of the kit pair (28 in each dfrtp_1 and 8 in each and2b_1, in the kit's SPICE netlist).
It is 61.18 um (133 sites) wide, 2.56 times the area of the kit pair (65.06 um2), as reported by `signoff run signoff/gums.toml` (figure gums_wddlff_1.area_um2).
It carries its own taps, because it is wider than two tap reaches of 15 um, so its wells are tied to VGND and VPWR inside and it has no VNB or VPB port, and it cannot be placed between the platform's tap cells.
Its figures are kept in doc/design_review.rst, Section 7; its Liberty and Verilog models are not built.

It is being replaced by a master-slave pair of sense-amplifier stages of 60 devices, described in doc/wddlff.rst.
That circuit exists as a schematic, which scripts/wddlff_schematic.tcl proves at both corners: at tt its charge spread is 0.025 %, its clock-to-Q imbalance 0.56 % at 5 fF and 1.81 % at 20 fF, and it draws 98.82 fC a cycle.
scripts/floorplan.tcl counts 38 gate columns for it, 24.97 um or 55 sites at the kit's packing of dfrtp_1, against the 52 sites of the kit pair's area.
The same script shows that the floorplan of the plan, with the clock column between the two rail halves, cannot be routed: nine nets must cross the column, which has six met1 tracks and at most one li1 lane (doc/wddlff.rst, Section 4, and finding F2 of doc/design_review.rst).
No floorplan has been found yet that passes both counts, so the drawn cell stays the 106-device register.

## 2. Layout

Each cell is a row of gate columns between diffusion contact columns, with nfets on the bottom row and hvt pfets on the top row.
Devices are drawn by the kit's device generator (gencell) and flattened, and the generator then draws the shared diffusion contacts, gate poly and wiring itself.
Every cell carries the standard cell marker areaid.standardc (GDS 81/4) over exactly its boundary, as the kit's cells do, and tests/generator.test reads it back from each built GDS.
The routing resources of gums_dffr_1 are listed below.

| Resource | y (um) | Use |
|---|---|---|
| met1 track MN | 0.51 | wires over the n contacts |
| lane L and track ML | 0.97 | poly contacts and li1 wires, met1 wires above |
| lane O | 1.16 | the poly contact of the output stage and the SB wire to it |
| lane C and track MM | 1.35 | li1 wires and the poly contacts of columns with wide devices, met1 wires above |
| lane H and track MH | 1.70 and 1.75 | poly contacts and li1 wires, met1 wires just above |
| met1 track MP | 2.21 | wires over the p contacts |

A contact column whose net runs through the channel in li1 sits 0.42 um from its gates; any other sits 0.34 um from them.
The met1 jumpers of nets that are not pins (x, the foot of the master's nfet stacks, and MB on track MN, MB on track MM, p2 on track MP) are 0.14 um wide between their via pads, so that the router can land a via pad on the met1 track beside them.
MB runs on track MM because the li1 of M at the master's reset pfet crosses every lane.

Pins are on li1.
Every pin offers at least two on-track access points, where an mcon fits in the pin's li1 at a crossing of the li1 x grid (0.23 + 0.46i) and a met1 track (y = 0.17 + 0.34k), and a met1 pad of 0.29 by 0.23 um in either direction keeps 0.14 um from every met1 shape of another net.
In gums_dffr_1, RESET_B also carries met1 of its own on track MP, which holds further access points.
The access points of gums_dffr_1, as counted from its LEF by the generator test, are listed below; those of the drawn gums_wddlff_1 are in doc/design_review.rst, Section 7.

| Pin | Access points (x, y in um) |
|---|---|
| CLK | (6.67, 0.85), (6.67, 1.19) |
| D | (1.61, 1.53), (1.61, 1.87) |
| RESET_B | fifteen on track MP from x 4.37 to 10.81, and (11.27, 1.87) |
| Q | (14.03, 1.19), (14.03, 1.53) |

The drawn gums_wddlff_1 is made by gums/wddlff.tcl as one rail placed twice, mirrored about a clock column on the centre line, and its met1 runs only on the router's tracks.
scripts/met1_share.py gives the share of the area between the rails that met1 covers, listed below for the GDS files that `make` writes and for dfrtp_1 in the kit's GDS.

| Cell | met1 share |
|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 11.80 % |
| gums_dffr_1 | 24.60 % |
| gums_wddlff_1 | 29.59 % |

The wiring of a family is written in its own procedure (gums/dff.tcl, gums/wddlff.tcl), apart from the device table that the CDL is written from.
The two descriptions share the device names, types and widths, which the layout reads from the table to place each device, and nothing else.
Every net, the column order and the split gates (columns whose n and p gates differ) are named by the floorplan itself, so LVS compares two independent descriptions of the connectivity.

## 3. Sizing

The clock-to-Q of a cell is sized by scripts/size.tcl at two loads, the reference load and four times it (5 and 20 fF for drive 1), at both corners.
The search builds a copy of the tree for every trial, checks it with the sign-off's rule and abutment checks, extracts it with `signoff extract` and simulates both corners at both loads with the procedures of the clock-to-Q bench.
It first sets the output stage (out_p, out_n) so that the rise and the fall of Q slow alike with the load: the difference of their slopes over 15 fF, as a share of the mean delay at 20 fF, must be 2.5 % or less.
It then sets the internal paths (clk1_n and fwd_p on the way to a rising Q, clk2_p and nand_p on the way to a falling Q) to an imbalance, abs(rise - fall) / mean, of 2.5 % or less at the reference load, against the 5 % limit of the specification.
The output stage is never narrowed below its start, so that one edge is not slowed to match the other.
A width that the layout refuses becomes the bound of that width.
The result is written to gums/sizing.tcl, which CI never regenerates.

The last search ran on the cell with the master reset of Section 4, starting from the widths of the search before it, and moved fwd_p from 0.50 to 0.46 um.
Its bounds and result are listed below.

| Width | Bound (um) | Set by | Result (um) |
|---|---|---|---|
| out_p | 1.92 | two fingers of at most 0.96 um, inside the n-well edge of the template | 1.70 |
| out_n | 0.615 | nsdm edge of the template | 0.61 |
| clk1_n | 0.615 | nsdm edge of the template | 0.42 |
| clk2_p | 0.775 | poly contact lane C | 0.42 |
| nand_p | 0.82 | a trial at 0.87 um failed Magic's rule check | 0.82 |
| fwd_p | 2.00 | the largest width of the search | 0.46 |

The output pfet is drawn as two fingers, the second joined to the first by a poly bar, and their contact sits in lane O, low enough for a 0.96 um finger over the 0.61 um nfet; the contact of the CK inverter moved from lane H to lane C.
Before these changes the output pfet was held to 0.75 um by lane C and clk2_p to 0.42 um by lane H, and the search of one load had balanced 5 fF by narrowing out_p to 0.52 um, so Q rose three times slower with the load than it fell.

The imbalance of gums_dffr_1, (rise - fall) / mean, before and after the search of two loads is listed below beside that of dfrtp_1.
The gums_dffr_1 columns come from `tclsh scripts/size.tcl -measure 5,12,20`, run on the cell of an earlier release (out_p 0.52 um) and on this one, and the dfrtp_1 column from the clock-to-Q bench tcq_dffr_1 of `signoff run`, which measures 5 and 20 fF only.

| Corner | Load (fF) | Before (%) | After (%) | dfrtp_1 (%) |
|---|---|---|---|---|
| tt_025C_1v80 | 5 | -0.05 | -1.86 | -9.94 |
| tt_025C_1v80 | 12 | +12.67 | -0.48 | not run |
| tt_025C_1v80 | 20 | +24.77 | +0.87 | +2.48 |
| ss_100C_1v60 | 5 | +0.41 | +1.81 | -10.51 |
| ss_100C_1v60 | 12 | +11.28 | +2.81 | not run |
| ss_100C_1v60 | 20 | +21.95 | +3.57 | -0.81 |

From 5 to 20 fF, Q now rises by 4.85 ps/fF and falls by 4.03 ps/fF at tt (7.13 and 6.03 at ss), where it rose by 14.45 and fell by 4.50 before.
The imbalance at 20 fF at ss, 3.56 %, is above the 2.5 % target of the search and within the 5 % of the specification, and the search met its own two figures (a load term of 2.48 % at tt and an imbalance of 1.86 % at tt).

clk1_n moved the balance by less than 0.2 point for 0.05 um and stayed at 0.42 um, and fwd_p set the internal paths.
The bench tcq_dffr_1 of `signoff run` gives the figures below, at an input slew of 50 ps, with 5 fF on Q (the reference load) and with 20 fF.

| Corner | Load (fF) | Rise (ps) | Fall (ps) | Imbalance | dfrtp_1, extracted |
|---|---|---|---|---|---|
| tt_025C_1v80 | 5 | 427.55 | 435.58 | 1.86 % | 9.94 % |
| tt_025C_1v80 | 20 | 500.30 | 495.98 | 0.87 % | 2.48 % |
| ss_100C_1v60 | 5 | 742.48 | 729.20 | 1.80 % | 10.51 % |
| ss_100C_1v60 | 20 | 849.46 | 819.72 | 3.56 % | 0.81 % |

Row tcq_imbalance_heavy_dffr_1 of signoff/gums.toml prints the 20 fF figure against the same 5 % limit but gates nothing, because the specification bounds the reference load only.

## 4. Characterisation and Models

The Liberty files lib/gums__tt_025C_1v80.lib and lib/gums__ss_100C_1v60.lib are written by char/ from the netlists of `signoff extract`.
One ngspice process runs each cell at each corner, and a Tcl worker drives it in pipe mode through every trial, so the device models are loaded once.
Workers run up to `nproc` at a time, one run folder each, and every ngspice process is single-threaded.
Every trial starts from an asynchronous reset at t = 0 and reaches the state it needs through the cell's own pins.

Thresholds, units and the input ramp are those of the kit: delay at 50 %, slew from 20 % to 80 %, and a straight ramp whose 20 % to 80 % time is the index.
The tables are listed below.

| Table | Index |
|---|---|
| CLK to Q and RESET_B to Q delay, slew and internal energy | slew 0.01, 0.05, 0.15, 0.4, 0.7, 1.0 ns by load 0.5, 2, 5, 12, 30 fF (times the drive) |
| setup, hold, recovery, removal | related and constrained slew 0.01, 0.05, 1.0 ns |
| minimum pulse width of CLK high, CLK low, RESET_B low | single value at 50 ps |
| pin capacitance, input internal energy | charge over swing and supply energy of an edge that leaves Q where it is |
| leakage | every state of CLK, D, RESET_B and Q |

The slew point at 0.7 ns holds the bend of the RESET_B to Q slew at ss, which is flat to about 0.6 ns.
A timing check is the least value at which the cell still gives the expected bit at the end of two settling times, each 2.5 times the time a captured 1 takes to reach 90 % of the swing, after the last edge.
The settling time is measured after a clock edge of 10 ps slew at the least load of the tables (0.5 fF for drive 1).
Every output that must hold its level is also kept within 10 % of its rail.
Each bisection starts from the result of the neighbouring grid point and stops at 1 ps.
The trials of timing checks and pulse widths take a time step of at most 5 ps, and a step of 1 ps moved none of them by more than 1 ps at either corner.
A failed simulation, an unparsed measurement or a bisection that does not converge in 40 trials stops the run with the cell, corner and point, and leaves no Liberty file.
In gums_dffr_1, RESET_B clears the master in both clock phases, through an nfet at the foot of the master's input and feedback stacks and a pfet beside them.
Recovery and removal are therefore one boundary before the clock edge: a release at least 105 ps before the edge at tt (206 ps at ss) lets the edge capture D, and any later release leaves Q at 0.
The input stack is three nfets high, so a rising D needs 72 ps of setup at tt.
tests/checks.test simulates every timing check at the reference point again, with decks of its own, a 2 ps step and a 0.1 ps bisection, and compares it with the Liberty to 5 % or 2 ps.

The Liberty files are characterised with the device models of libs.tech/combined, the set that `signoff` simulates with.
The kit's released Liberty files do not match what this set gives.
At the reference point its tt file gives dfrtp_1 a clock-to-Q of 331.8 ps rising and 367.6 ps falling (bilinear interpolation in its tables), 7.3 % and 7.0 % below the 357.83 and 395.26 ps that the clock-to-Q bench measures on the extracted dfrtp_1 with the combined models.
A timing run that mixes GUMS cells with kit cells must therefore expect offsets of that size between them.
The kit's second model set, libs.tech/ngspice, differs from the combined one by as much.
Case char-6.3 of tests/char.test runs one plain deck on both sets against three entries of the GUMS tt file at the reference point, and prints the figures listed below.

| Entry | Liberty (ps) | combined (ps) | ngspice (ps) |
|---|---|---|---|
| CLK to Q, Q rising | 427.58 | 427.49 | 400.15 (-6.4 %) |
| CLK to Q, Q falling | 435.60 | 435.58 | 404.24 (-7.2 %) |
| Q rise transition | 58.46 | 58.27 | 52.28 (-10.6 %) |

The Verilog model verilog/CELL.v is written by scripts/write_verilog.tcl from the typical Liberty file, and each specify delay and timing check is the table entry at the reference point (50 ps, 5 fF).
The model samples its inputs at the undelayed clock edge, so the negative limit of a setup and hold or recovery and removal pair is written as 0, and every check window holds its edge.
tests/release.test compares the model with the extracted cell, driven by kit buffers, for RESET_B releases and D edges near the clock edge at both corners.
The model carries the checks of the typical corner, so at ss a release or a D edge that comes after the slow corner's limit but before the typical one is not flagged, and the model takes an edge that the cell does not (cases release-2.10 and release-2.11, listed in tests/misses.txt).
The datasheet doc/datasheets/CELL.md is written by scripts/write_datasheet.tcl from both Liberty files, the LEF and the figures of the clock-to-Q bench, and each figure names the run that made it.
`signoff run` compares every committed view with the one just built.

## 5. Set-up

On a machine with the tools of Section 6, two commands build and check the library:

```
make
make check
```

`make` generates every drawn cell, extracts it, characterises it and writes its views, the Verilog model and the datasheet into build/.
`make views` copies them to the committed folders.
`make check` runs the test suites (`tclsh tests/all.tcl`) and then `signoff run signoff/gums.toml`.

## 6. Tools

The tools below must be on the PATH.

| Tool | Used for |
|---|---|
| Magic | layout generation, extraction, LEF |
| netgen | LVS inside `signoff` |
| ngspice | characterisation and benches |
| KLayout Python module (`$PYTHON_EXE`) | reading the kit's GDS for the row template |
| OpenSTA (`sta`), Yosys | reading the Liberty files and the Verilog model |
| Icarus Verilog | testbench of the Verilog model |
| OpenROAD-flow-scripts | place and route of the proof block (`FLOW_HOME`) |
| sky130A | the PDK, under `PDK_ROOT` |
| `signoff` | sign-off of the library |

`signoff` judges what the project has built and builds nothing itself.
The last line of its output is the verdict.
Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## 7. Repository Layout

The folders are listed below.
Those marked planned do not exist yet.

| Folder | Contents |
|---|---|
| gums/ | generator: rules, sizing, device tables, placement, routing, view writers; Liberty reader, SPICE port reader and LEF size reader shared by the scripts, char/ and benches/ |
| scripts/ | read_template.tcl with read_gds.py (row template), build_cell.tcl (Magic build of a cell), write_cdl.tcl, size.tcl, write_verilog.tcl, write_datasheet.tcl, wddlff_schematic.tcl (schematic study of the sense-amplifier register), floorplan.tcl (column count, width estimate and column crossings of a device table), met1_share.py (met1 share between the rails) |
| cdl/, lef/, lib/, verilog/ | committed views |
| char/ | characteriser |
| benches/ | specification benches and their measurement procedures |
| block/ | planned: proof block, its kit-pair variant and the block study |
| signoff/ | gums.toml, gums.limits.toml, pending |
| tests/ | test suites, runner (all.tcl), misses.txt, cases/, faults/ (patches of planted faults); planned: fixtures/ |
| doc/ | design review record, datasheets/ |

## 8. Build Times

The build times below were measured on an eight-core machine of this project.
They come from the fresh-clone run of `bash .ci/run` at commit 9cb35ad, timed as a whole with `/usr/bin/time` and by the time stamps of its output for `make`, the test suites and `signoff run`.
The characterisation row was taken with `/usr/bin/time` in the working tree of the same commit.
Two-core runs, with `taskset -c 0,1` in front of the command, have not been repeated since the check trials of the characteriser took a 5 ps step; at commit 4041be3 the fresh-clone run took 1822.9 s on two cores against 1050.4 s on eight.

| Command | Eight cores |
|---|---|
| `make` | 472 s |
| characterisation of gums_dffr_1 at one corner (`tclsh char/char.tcl -corners tt_025C_1v80`) | 300.7 s |
| `tclsh tests/all.tcl`, sum of the suite times | 1588.9 s |
| `signoff run signoff/gums.toml` | 243 s |
| `bash .ci/run` on a fresh clone | 2308.1 s |

Characterisation is most of `make`, and the slow corner takes longest.
It runs one ngspice process for each cell and corner, so one cell at two corners keeps two cores busy and gains nothing from more.
The test suites run one after the other, and the ngspice runs of char.test, wddlff_schematic.test, checks.test, rails.test, tcq.test, wddlff.test and release.test take most of their time.
char.test characterises gums_dffr_1 at tt once more (389.0 s in all).
wddlff_schematic.test starts 17 processes at once, each running one single-threaded ngspice at a time, and takes 312.8 s on eight cores.
The `signoff run` time includes the rails bench, whose sweep of the data edges runs 12 decks of 103 ns at each corner, four at a time, and the two planted faults, each of which builds the register again and runs that bench.

## 9. Open Items

Every cell, specification row, goal, fault and document that is not built or not met yet has a row with its reason in signoff/pending.
Known failing test cases are listed with their reasons in tests/misses.txt.
No release is cut while signoff/pending holds a row.
