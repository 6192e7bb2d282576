# Characteriser

## 1. Design

The characteriser writes one Liberty file per corner, gums__CORNER.lib, from the netlist that `signoff extract` gives for each cell.
It runs one ngspice process per cell and corner, in pipe mode, and a Tcl worker drives it through every trial of the cell: each trial alters the input waveforms and the load, runs a short transient from the operating point and reads the measurements back.
The device models are loaded once per process, so a trial costs only its transient.
Workers run in parallel, up to the number of cores, each in a run folder of its own, and every ngspice process is single-threaded.

Every trial starts from an asynchronous reset or set at t = 0, so that the operating point is unique, and reaches the state it needs through the cell's own pins.
The pins are taken from a description of each flop family (char/family.tcl), which names the clock, data, clear, preset and outputs, so that the set, set-reset and further drives use the same code.

The files are listed below.

| File | Contents |
|---|---|
| char.tcl | command line, workers, Liberty files written under a temporary name |
| family.tcl | pin roles of each family, corners |
| grid.tcl | table indices, search limits, simulator tolerances |
| spice.tcl | ngspice session, command and measurement parsing |
| trial.tcl | ramp waveforms, one transient |
| scenario.tcl | state preparation, settling time |
| arcs.tcl | delay, slew and energy of output arcs, input pin runs |
| constraint.tcl | timing check and pulse width trials |
| bisect.tcl | search for the least passing value |
| leakage.tcl | static power of each state |
| cell.tcl | all figures of one cell at one corner |
| liberty.tcl | Liberty writer |
| between.tcl | delay tables against ngspice between grid points |

## 2. Operation

The characteriser is run from the root of the project:

```
tclsh char/char.tcl -netlists build/extracted -lef lef -out build/lib -work build/char gums_dffr_1
```

Its options are listed below.

| Option | Default | Meaning |
|---|---|---|
| -netlists | build/extracted | folder of CELL.spice |
| -lef | lef | folder of CELL.lef, whose SIZE gives the area |
| -out | build/lib | folder of the Liberty files |
| -work | build/char | run folders, CELL.CORNER each, with the ngspice log |
| -jobs | nproc | workers at a time |
| -corners | tt_025C_1v80 ss_100C_1v60 | corners |
| -between | no | with yes, also simulate the centre of every delay grid cell |

The environment variable GUMS_NGSPICE replaces the ngspice command, which the tests use for a stand-in.

## 3. Conditions

The corners are given below.
Models are those of libs.tech/combined/sky130.lib.spice with the process section, VPB is tied to VPWR and VNB to VGND.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 |
| ss_100C_1v60 | ss | 1.60 | 100 |

Inputs are straight ramps whose 20 % to 80 % time is the slew index.
Delays are taken at 50 % of the swing and slews from 20 % to 80 %, with slew_derate_from_library 1.0.
Units are 1 ns, 1 pF, 1 nW for leakage and 1 pJ for internal energy.

## 4. Tables

The tables of each cell are listed below.
Loads scale with the drive (x2, x4).

| Table | Index | Method |
|---|---|---|
| clock to output delay and slew | slews 0.01 0.05 0.15 0.4 0.7 1.0 ns by loads 0.0005 0.002 0.005 0.012 0.03 pF | one transient with both edges |
| clear or preset to output delay and slew | same grid | one transient a side state, the slowest of the four clock and data levels |
| setup and hold of data, rise and fall | clock slew by data slew, 0.01 0.05 1.0 ns | bisection to 1 ps |
| recovery and removal of clear or preset | clock slew by pin slew, 0.01 0.05 1.0 ns | bisection to 1 ps |
| min_pulse_width of clock high and low, clear or preset low | single value, slew 0.05 ns | bisection to 1 ps, the widest over data and side levels |
| pin capacitance | single value | charge through the pin's source over the swing, at slew 0.01 ns |
| internal energy of inputs and of the output arcs | slews, and slews by loads | supply energy of the edge |
| leakage | every reachable state | supply power after 1 ms |

The reference point of the Verilog delays, slew 0.05 ns and load 0.005 pF (x1), is an entry of the grid.
The slew 0.7 ns holds the bend of the RESET_B to Q transition at ss, which is flat to about 0.6 ns and then rises.
With these points, bilinear interpolation at the centre of every grid cell of the gums_dffr_1 tables was within 2.6 % of ngspice at tt and 0.9 % at ss (`-between yes`).

Each bisection starts from the answer of the point searched before it, shifted by the change between rows where the point above is known, with a first step of 8 ps.
A search that needs more than 40 trials is an error.

## 5. Definitions

A timing check is passed when the outputs show the expected bit at the end of a window of two settling times after the last edge.
Where the output must keep its level (removal, hold of the old bit), it must also stay within 10 % of its rail throughout.
The least passing value is written, so the cell works 1 ps past it.
This capture criterion was chosen over a 10 % delay pushout because of the way sign-off tries each check: a little past the table value, where the cell must work (12 ps at tt and 22 ps at ss for gums_dffr_1), and 30 % short of it, at least 41 ps at tt and 72 ps at ss, where it must be disturbed.
For a rising D at tt (clock slew 0.01 ns, data slew 0.05 ns) the pushout point lay 128 ps above the capture boundary, so the cell still captured when tried short of it.

Pulse widths are taken at the 50 % crossings.
A pulse narrower than its own ramps never reaches the far rail and fails.

The energy of an input edge is what VPWR delivers from the start of the ramp until the next edge, less leakage over that window, with the outputs held.
The energy of an output arc is that of the whole event, less leakage, less C V^2 for each output load that it charges, and less the input pin's energy of the same edge and slew, so that a tool that adds both finds the event's energy.
Pin energies are the mean over the states that hold the outputs (data at either clock level, clock with data equal to the bit).
Pin capacitance is the mean of the same states.

Leakage is the power of all sources averaged over the last tenth of a 1 ms transient at gmin 1e-15, because the stack nodes of the cell settle over hundreds of microseconds.

Timing checks and pulse widths are searched with trtol 1 and a time step of at most 5 ps, while delay and slew tables use the tolerances of the sign-off simulation (gear, reltol 1e-3, trtol 0.15) and a step of up to a twentieth of the window.
On gums_dffr_1 with the master reset of the README, Section 4, and fwd_p at 0.50 um, a step of at most 1 ps moved no check or pulse width by more than 1 ps, the resolution of the search, at either corner, while the step of the delay and slew tables moved some by up to 4 ps at tt.

## 6. Failure Handling

A missing netlist, LEF or tool, a netlist whose ports differ from the family's, an ngspice error or any line that ngspice prints and the characteriser does not know, a missing or unreadable measurement and a search past its trial limit each stop the run.
The message names the cell, the corner and the point, and the run exits with status 1.
No Liberty file of the run's corners is left behind, not even one from an earlier run; a file is written under a temporary name and renamed only when every worker has finished.

## 7. Run Time

gums_dffr_1 takes 51 s at one corner, and both corners take 53 s on two cores (`/usr/bin/time taskset -c 0,1`).
With `-between yes` both corners take 72 s.
