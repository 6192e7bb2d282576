# GUMS

GUMS is a library of static master-slave flip-flops for SKY130, made by a Tcl generator that runs inside Magic.
It contains reset, set and set-reset flops at drives 1, 2 and 4, and a dual-rail register for wave dynamic differential logic (WDDL) at drives 1 and 2.
One source tree gives the layout, CDL, LEF, Verilog, Liberty characterised with the project's own ngspice runs, and a one-page datasheet for each cell.

## 1. Cells

The cells of the first release are listed below with the nearest cell of sky130_fd_sc_hd and its area.
Only gums_dffr_1 is drawn so far.

| Cell | Function | Kit neighbour | Kit area (um2) | Drawn |
|---|---|---|---|---|
| gums_dffr_1 | D flop, asynchronous reset | sky130_fd_sc_hd__dfrtp_1 | 25.02 | yes |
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

## 2. Set-up

On a machine with the tools of Section 3, two commands build and check the library:

```
make
make check
```

`make` generates every drawn cell and writes its views.
`make check` runs the test suites (`tclsh tests/all.tcl`) and then `signoff run signoff/gums.toml`.

## 3. Tools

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

## 4. Repository Layout

The folders are listed below.

| Folder | Contents |
|---|---|
| gums/ | generator: rules, sizing, device tables, placement, routing, view writers |
| scripts/ | read_template.tcl, size.tcl |
| cdl/, lef/, lib/, verilog/ | committed views |
| char/ | characteriser and its decks |
| benches/ | specification benches and their measurement procedures |
| block/ | proof block, its kit-pair variant and the block study |
| signoff/ | gums.toml, gums.limits.toml, pending |
| tests/ | test suites, runner (all.tcl), misses.txt, cases/, fixtures/, faults/ |
| doc/ | design review record, datasheets |

## 5. Build Times

The build times are listed below.
The two-core figures are taken with `taskset -c 0,1`.

| Step | Two cores | All cores |
|---|---|---|
| `make` | to be measured | to be measured |
| `signoff run signoff/gums.toml` | to be measured | to be measured |

## 6. Open Items

Every cell, specification row, goal, fault and document that is not built or not met yet has a row with its reason in signoff/pending.
Known failing test cases are listed with their reasons in tests/misses.txt.
No release is cut while signoff/pending holds a row.
