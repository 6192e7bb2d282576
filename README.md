# GUMS

GUMS is a library of static master-slave flip-flops for SKY130, made by a Tcl generator that runs inside Magic.
It contains reset, set and set-reset flops at drives 1, 2 and 4, and a dual-rail register for wave dynamic differential logic (WDDL) at drives 1 and 2.
One source tree gives the layout, CDL, LEF, Verilog, Liberty characterised with the project's own ngspice runs, and a one-page datasheet for each cell.

## 1. Cells

The cells of the first release are listed below with the nearest cell of sky130_fd_sc_hd and its area.
Only gums_dffr_1 is drawn so far.

| Cell | Function | Kit neighbour | Kit area (um2) | Drawn |
|---|---|---|---|---|
| gums_dffr_1 | D flop, asynchronous reset | sky130_fd_sc_hd__dfrtp_1 | 25.02 | yes, 30 sites, 37.54 um2 |
| gums_dffr_2 | D flop, asynchronous reset | sky130_fd_sc_hd__dfrtp_2 | 26.28 | no |
| gums_dffr_4 | D flop, asynchronous reset | sky130_fd_sc_hd__dfrtp_4 | 28.78 | no |
| gums_dffs_1 | D flop, asynchronous set | sky130_fd_sc_hd__dfstp_1 | 26.28 | no |
| gums_dffs_2 | D flop, asynchronous set | sky130_fd_sc_hd__dfstp_2 | 26.28 | no |
| gums_dffs_4 | D flop, asynchronous set | sky130_fd_sc_hd__dfstp_4 | 30.03 | no |
| gums_dffrs_1 | D flop, set and reset | sky130_fd_sc_hd__dfbbp_1 | 32.53 | no |
| gums_dffrs_2 | D flop, set and reset | sky130_fd_sc_hd__dfbbp_1 | 32.53 | no |
| gums_dffrs_4 | D flop, set and reset | sky130_fd_sc_hd__dfbbp_1 | 32.53 | no |
| gums_wddlff_1 | dual-rail WDDL register | two dfrtp_1 and two and2b_1 | 65.06 | no |
| gums_wddlff_2 | dual-rail WDDL register | two dfrtp_1 and two and2b_1 | 65.06 | no |

The kit has no set-reset flop above drive 1, so gums_dffrs_2 and gums_dffrs_4 are compared with dfbbp_1.

gums_dffr_1 is 13.80 um (30 sites) wide, 1.50 times the area of dfrtp_1 (20 sites), as reported by `signoff run signoff/gums.toml` (figure gums_dffr_1.area_um2).
Its device widths are first values chosen to fit the channel, and the balanced sizing comes with characterisation.

## 2. Layout

Each cell is a row of gate columns between diffusion contact columns, with nfets on the bottom row and hvt pfets on the top row.
Devices are drawn by the kit's device generator (gencell) and flattened, and the generator then draws the shared diffusion contacts, gate poly and wiring itself.
The routing resources of a cell are listed below.

| Resource | y (um) | Use |
|---|---|---|
| met1 track MN | 0.51 | wires over the n contacts |
| lane L and track ML | 0.97 | poly contacts and li1 wires, met1 wires above |
| lane C and track MM | 1.35 | li1 wires and the poly contacts of columns with wide devices, met1 wires above |
| lane H and track MH | 1.70 and 1.75 | poly contacts and li1 wires, met1 wires just above |
| met1 track MP | 2.21 | wires over the p contacts |

A contact column whose net runs through the channel in li1 sits 0.42 um from its gates; any other sits 0.34 um from them.
The met1 jumpers of nets that are not pins (MB on track MN, p2 on track MP) are 0.14 um wide between their via pads, so that the router can land a via pad on the met1 track beside them.

Pins are on li1.
Every pin offers at least two on-track access points, where an mcon fits in the pin's li1 at a crossing of the li1 x grid (0.23 + 0.46i) and a met1 track (y = 0.17 + 0.34k), and a met1 pad of 0.29 by 0.23 um in either direction keeps 0.14 um from every met1 shape of another net.
RESET_B also carries met1 of its own on track MP, which holds further access points.
The access points of gums_dffr_1, as counted from its LEF by the generator test, are listed below.

| Pin | Access points (x, y in um) |
|---|---|
| CLK | (6.21, 0.85), (6.21, 1.19) |
| D | (1.61, 1.53), (1.61, 1.87) |
| RESET_B | twelve on track MP from x 5.29 to 10.35, and (10.81, 1.87) |
| Q | (13.57, 1.19), (13.57, 1.53) |

The wiring of a family is written in its own procedure (gums/dff.tcl), apart from the device table that the CDL is written from.
The two descriptions share the device names, types and widths, which the layout reads from the table to place each device, and nothing else.
Every net, the column order and the split gates (columns whose n and p gates differ) are named by the floorplan itself, so LVS compares two independent descriptions of the connectivity.

## 3. Set-up

On a machine with the tools of Section 4, two commands build and check the library:

```
make
make check
```

`make` generates every drawn cell and writes its views.
`make check` runs the test suites (`tclsh tests/all.tcl`) and then `signoff run signoff/gums.toml`.

## 4. Tools

The tools below must be on the PATH.

| Tool | Used for |
|---|---|
| Magic | layout generation, extraction, LEF |
| netgen | LVS inside `signoff` |
| ngspice | characterisation and benches |
| OpenSTA (`sta`) | reading the Liberty files |
| OpenROAD-flow-scripts | place and route of the proof block (`FLOW_HOME`) |
| sky130A | the PDK, under `PDK_ROOT` |
| `signoff` | sign-off of the library |

`signoff` judges what the project has built and builds nothing itself.
The last line of its output is the verdict.
Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## 5. Repository Layout

The folders are listed below.

| Folder | Contents |
|---|---|
| gums/ | generator: rules, sizing, device tables, placement, routing, view writers |
| scripts/ | read_template.tcl (row template), build_cell.tcl (Magic build of a cell), write_cdl.tcl |
| cdl/, lef/, lib/, verilog/ | committed views |
| char/ | characteriser and its decks |
| benches/ | specification benches and their measurement procedures |
| block/ | proof block, its kit-pair variant and the block study |
| signoff/ | gums.toml, gums.limits.toml, pending |
| tests/ | test suites, runner (all.tcl), misses.txt, cases/, fixtures/, faults/ |
| doc/ | design review record, datasheets |

## 6. Build Times

The build times below were measured on an eight-core machine of this project, from a clean build folder, with `/usr/bin/time`.
The two-core figures are taken with `taskset -c 0,1` in front of the command.

| Command | Two cores | Eight cores |
|---|---|---|
| `make` | 2.1 s | 2.1 s |
| `tclsh tests/all.tcl` | 21.8 s | 21.0 s |
| `signoff run signoff/gums.toml` | 15.7 s | 12.5 s |
| `bash .ci/run` on a fresh clone | 39.2 s | 36.5 s |

One cell is built so far, so `make` runs one Magic process and gains nothing from more cores.

## 7. Open Items

Every cell, specification row, goal, fault and document that is not built or not met yet has a row with its reason in signoff/pending.
Known failing test cases are listed with their reasons in tests/misses.txt.
No release is cut while signoff/pending holds a row.
