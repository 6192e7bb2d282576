# ----------------------------------------------------------------------------
# wddlff_schematic.test    Schematic study of the sense-amplifier register
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wddlff_schematic.tcl]

set cases  [file join $root tests cases wddlff_schematic]
set script [file join $root scripts wddlff_schematic.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_wddlff_schematic_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $cases model.tcl]

proc case {name names} {
    return [schematic::read_vectors [file join $::cases $name] $names]
}

proc ns {seconds} {
    return [format %.4f [expr {$seconds * 1e9}]]
}

proc read_text {path} {
    return [read [set handle [open $path r]]][close $handle]
}

# Runs the script with ARGS and returns {exit-code output}.
proc run_script {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code $output]
}

# The value of "NAME = VALUE" in OUTPUT, or "none".
proc figure {output name} {
    if {[regexp -line "^[regsub -all {\W} $name {\\&}] = (\\S+)$" $output -> value]} {
        return $value
    }
    return none
}

# Bits held by the measured register of the back-to-back run in cycles 0 to
# 22: two reset cycles, the settling bits 0101, the sequence
# 0000100110101111 and one trailing 0.
set run_bits {0 0  0 1 0 1  0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1  0}

# Vectors of the ideal register's run with OPTIONS (model::run).
proc ideal_run {{options {}} {bits ""}} {
    if {$bits eq ""} {
        set bits $::run_bits
    }
    lassign [model::run $bits $options] signals end
    return [model::vectors $signals $end 200e-12]
}

proc analyse {{options {}} {bits ""}} {
    return [schematic::analyse_run [ideal_run $options $bits] 1.8]
}

# ----------------------------------------------------------------------------
# Crossings and interpolation
# ----------------------------------------------------------------------------

set edges [case edges.txt {v(up) v(down) v(pulse)}]

test schematic-1.1 {a rising crossing is interpolated between samples} -body {
    ns [schematic::crossing $edges v(up) 0.4 rise 0 3e-9]
} -result 1.2500

test schematic-1.2 {a falling crossing is interpolated between samples} -body {
    ns [schematic::crossing $edges v(down) 0.8 fall 0 3e-9]
} -result 1.6667

test schematic-1.3 {the first crossing inside the window is taken} -body {
    list [ns [schematic::crossing $edges v(pulse) 0.8 rise 0 3e-9]] \
         [ns [schematic::crossing $edges v(pulse) 0.8 rise 1e-9 3e-9]]
} -result {0.5000 2.5000}

test schematic-1.4 {a level never reached fails} -body {
    schematic::crossing $edges v(up) 2.0 rise 0 3e-9
} -returnCodes error -match glob -result {v(up) does not rise through 2 V*}

test schematic-1.5 {a crossing before the window fails} -body {
    schematic::crossing $edges v(up) 0.4 rise 1.5e-9 3e-9
} -returnCodes error -match glob -result {*does not rise*}

test schematic-1.6 {a falling edge is not taken for a rising one} -body {
    schematic::crossing $edges v(down) 0.8 rise 0 3e-9
} -returnCodes error -match glob -result {*does not rise*}

test schematic-1.7 {a value between samples is interpolated} -body {
    format %.4f [schematic::value_at $edges v(down) 1.5e-9]
} -result 1.0000

test schematic-1.8 {a time after the run fails} -body {
    schematic::value_at $edges v(up) 4e-9
} -returnCodes error -match glob -result {*outside the run*}

test schematic-1.9 {every crossing of a window is listed} -body {
    lmap t [schematic::crossings $edges v(pulse) 0.8 rise 0 3e-9] {ns $t}
} -result {0.5000 2.5000}

test schematic-1.10 {a direction that is neither rise nor fall fails} -body {
    schematic::crossings $edges v(pulse) 0.8 up 0 3e-9
} -returnCodes error -match glob -result {*neither rise nor fall}

# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

set current [case current.txt {i(vdut) i(triangle)}]

test schematic-2.1 {2 uA for 10 ns is 20 fC} -body {
    format %.4f [expr {[schematic::charge $current i(vdut) 0 10e-9] * 1e15}]
} -result 20.0000

test schematic-2.2 {2 uA from 2.5 to 7.25 ns is 9.5 fC} -body {
    format %.4f [expr {[schematic::charge $current i(vdut) 2.5e-9 7.25e-9] * 1e15}]
} -result 9.5000

test schematic-2.3 {a triangle of 4 uA peak and 6 ns base is 12 fC} -body {
    format %.4f [expr {[schematic::charge $current i(triangle) 0 10e-9] * 1e15}]
} -result 12.0000

test schematic-2.4 {the triangle from 1 to 4 ns is 3 fC plus 6 fC} -body {
    format %.4f [expr {[schematic::charge $current i(triangle) 1e-9 4e-9] * 1e15}]
} -result 9.0000

test schematic-2.5 {the triangle from 0.5 to 3 ns is 3.75 fC plus 3.5 fC} -body {
    format %.4f [expr {[schematic::charge $current i(triangle) 0.5e-9 3e-9] * 1e15}]
} -result 7.2500

test schematic-2.6 {a window past the run fails} -body {
    schematic::charge $current i(vdut) 0 11e-9
} -returnCodes error -match glob -result {*outside the run*}

test schematic-2.7 {an empty window fails} -body {
    schematic::charge $current i(vdut) 4e-9 4e-9
} -returnCodes error -match glob -result {*is empty*}

# ----------------------------------------------------------------------------
# Spreads, worst cases and residuals
# ----------------------------------------------------------------------------

test schematic-3.1 {spread with the greatest value first} -body {
    format %.4f [schematic::spread_pct {10.0 9.0 9.5}]
} -result 10.0000

test schematic-3.2 {spread with the least value first} -body {
    format %.4f [schematic::spread_pct {9.0 10.0 9.5}]
} -result 10.0000

test schematic-3.3 {equal values have no spread} -body {
    format %.4f [schematic::spread_pct {121.5 121.5}]
} -result 0.0000

test schematic-3.4 {a single value is refused} -body {
    schematic::spread_pct {121.5}
} -returnCodes error -match glob -result {*at least two*}

test schematic-3.5 {a greatest value of zero is refused} -body {
    schematic::spread_pct {0.0 -1.0}
} -returnCodes error -match glob -result {*not positive*}

test schematic-3.6 {a word among the values is refused} -body {
    schematic::spread_pct {121.5 high}
} -returnCodes error -match glob -result {*not a number*}

test schematic-3.7 {the greatest value and its label, in either order} -body {
    list [schematic::worst {3.0 7.0 5.0} {a b c} max] [schematic::worst {7.0 3.0 5.0} {b a c} max]
} -result {{7.0 b} {7.0 b}}

test schematic-3.8 {the least value and its label, in either order} -body {
    list [schematic::worst {3.0 7.0 5.0} {a b c} min] [schematic::worst {7.0 5.0 3.0} {b c a} min]
} -result {{3.0 a} {3.0 a}}

test schematic-3.9 {values without labels are refused} -body {
    schematic::worst {3.0 7.0} {a} max
} -returnCodes error -match glob -result {worst of 2 values and 1 labels}

test schematic-3.10 {a node at 1.62 V is 10 % short of 1.8 V, at 0.18 V 10 % above 0} -body {
    list [format %.2f [schematic::residual_pct 1.62 1 1.8]] [format %.2f [schematic::residual_pct 0.18 0 1.8]]
} -result {10.00 10.00}

# ----------------------------------------------------------------------------
# Reading vectors
# ----------------------------------------------------------------------------

test schematic-4.1 {every column of a file is read} -body {
    set vectors [case edges.txt {v(down)}]
    list [dict keys $vectors] [dict get $vectors v(down)]
} -result {{time v(down)} {1.6 1.6 0.4 0.0}}

test schematic-4.2 {a missing vector fails} -body {
    case edges.txt {v(up) v(nothere)}
} -returnCodes error -result {edges.txt has no vector v(nothere)}

test schematic-4.3 {a garbled number fails with its line} -body {
    case garbled.txt {v(up)}
} -returnCodes error -result {garbled.txt:4: '1.6000000Oe+00' is not a number}

test schematic-4.4 {a row with a missing field fails} -body {
    case short_row.txt {v(up)}
} -returnCodes error -match glob -result {short_row.txt:3: 2 fields where the header has 3}

test schematic-4.5 {a time that runs backwards fails} -body {
    case backwards.txt {v(up)}
} -returnCodes error -match glob -result {backwards.txt:4: time runs backwards}

test schematic-4.6 {a file with no rows fails} -body {
    case header_only.txt {v(up)}
} -returnCodes error -match glob -result {*fewer than two time points}

test schematic-4.7 {a missing file fails} -body {
    case nothere.txt {v(up)}
} -returnCodes error -match glob -result {no vector file *nothere.txt}

# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

set two_cycles {{0 5e-9} {10e-9 15e-9} {20e-9 25e-9}}

test schematic-5.1 {levels just inside 10 % of the rail pass} -body {
    set vectors [case function_good.txt {v(q2) v(q2n)}]
    schematic::function_errors $vectors 1.6 $two_cycles {1 0} v(q2) v(q2n)
} -result {}

test schematic-5.2 {levels just past 10 % of the rail fail} -body {
    set vectors [case function_bad.txt {v(q2) v(q2n)}]
    schematic::function_errors $vectors 1.6 $two_cycles {1 0} v(q2) v(q2n)
} -result {{v(q2) = 0.170 V at 11.000 ns, spacer expected} {v(q2n) = 1.430 V at 19.900 ns, 1 expected}}

test schematic-5.3 {the wrong bit fails} -body {
    set vectors [case function_good.txt {v(q2) v(q2n)}]
    llength [schematic::function_errors $vectors 1.6 $two_cycles {1 1} v(q2) v(q2n)]
} -result 4

test schematic-5.4 {the bits of the run: resets, settling bits, sequence} -body {
    lmap n {0 1 2 3 4 5 6 9 10 21 22} {schematic::expected_bit $n}
} -result {0 0 0 1 0 1 0 0 1 1 0}

test schematic-5.5 {more bits than clock cycles fail} -body {
    set vectors [case function_good.txt {v(q2) v(q2n)}]
    schematic::function_errors $vectors 1.6 $two_cycles {1 0 1} v(q2) v(q2n)
} -returnCodes error -match glob -result {3 cycles to check, but 3 clock cycles*}

test schematic-5.6 {samples: 1 ns in, 0.5 ns before the end, and every 100 ns between} -body {
    lmap t [schematic::samples 0 350e-9 1.0 0.5 100] {ns $t}
} -result {1.0000 101.0000 201.0000 301.0000 349.5000}

test schematic-5.7 {a phase too short to sample fails} -body {
    schematic::samples 0 1.2e-9 1.0 0.5 0
} -returnCodes error -match glob -result {a phase of 1.200 ns is too short to sample}

test schematic-5.8 {a cycle's checks: spacer in precharge, the bit in evaluation} -body {
    lmap {t want} [schematic::cycle_checks 0 5e-9 10e-9 1] {list [ns $t] $want}
} -result {{1.0000 s} {4.5000 s} {7.0000 1} {9.9000 1}}

test schematic-5.9 {an expected output that is neither 0, 1 nor s fails} -body {
    set vectors [case function_good.txt {v(q2) v(q2n)}]
    schematic::level_problems $vectors 1.6 {1e-9 x} v(q2) v(q2n)
} -returnCodes error -match glob -result {*neither 0, 1 nor s}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

set at_limits {
    function_errors        0
    charge_spread_pct      2.0
    discharge_reset_pct    10.0
    discharge_resolved_pct 10.0
    tcq_imbalance_pct      2.5
}

test schematic-6.1 {every figure at its limit holds} -body {
    schematic::broken_limits $at_limits
} -result {}

test schematic-6.2 {a spread of 2.001 % fails} -body {
    schematic::broken_limits [dict replace $at_limits charge_spread_pct 2.001]
} -result {{charge_spread_pct = 2.001, must be <= 2}}

test schematic-6.3 {a reset reading of 10.01 % fails} -body {
    schematic::broken_limits [dict replace $at_limits discharge_reset_pct 10.01]
} -result {{discharge_reset_pct = 10.010, must be <= 10}}

test schematic-6.4 {a resolved reading of 10.01 % fails} -body {
    schematic::broken_limits [dict replace $at_limits discharge_resolved_pct 10.01]
} -result {{discharge_resolved_pct = 10.010, must be <= 10}}

test schematic-6.5 {an imbalance of 2.501 % fails} -body {
    schematic::broken_limits [dict replace $at_limits tcq_imbalance_pct 2.501]
} -result {{tcq_imbalance_pct = 2.501, must be <= 2.5}}

test schematic-6.6 {a wrong output sample fails} -body {
    schematic::broken_limits [dict replace $at_limits function_errors 1]
} -result {{function: 1 wrong output samples}}

test schematic-6.7 {no spread figure fails} -body {
    schematic::broken_limits [dict remove $at_limits charge_spread_pct]
} -result {{no figure charge_spread_pct}}

test schematic-6.8 {a figure that is no number fails} -body {
    schematic::broken_limits [dict replace $at_limits tcq_imbalance_pct NaN]
} -result {{no figure tcq_imbalance_pct}}

test schematic-6.9 {no function result fails} -body {
    schematic::broken_limits [dict remove $at_limits function_errors]
} -result {{function: no result}}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Data nodes written from the circuit: the master's stage, output, inner,
# reset and tail nodes, the slave's stage, inner and tail nodes, and the
# inner nodes of the two output NOR2s.
set data_nodes {mb_t mb_f m_t m_f mi_t mi_f mr_t mr_f mtl sb_t sb_f si_t si_f stl o_t o_f}

test schematic-7.1 {the data nodes of the table are those of the circuit} -body {
    lsort [schematic::data_nodes [schematic::netlist] [schematic::ports]]
} -result [lsort $data_nodes]

test schematic-7.2 {the reset reading names every data node once} -body {
    set named [lmap {node instant level} $schematic::reset_reading {set node}]
    list [llength $named] [lsort $named]
} -result [list [llength $data_nodes] [lsort $data_nodes]]

test schematic-7.3 {the clock nodes and the data nodes are every internal node} -body {
    lsort [schematic::internal_nodes [schematic::netlist] [schematic::ports]]
} -result [lsort [concat $data_nodes RST CKB CK c1 c2 CKS c4 c5 CKM nm]]

test schematic-7.4 {the ports are the kit's order with both wells} -body {
    schematic::ports
} -result {CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N}

test schematic-7.5 {the capacitors go inside the subcircuit} -body {
    schematic::stand_in "* cell\n.SUBCKT gums_wddlff_1 A\nXM1 a A b b m w=1\n.ENDS gums_wddlff_1\n" \
        gums_wddlff_1 {a b} 0.5e-15
} -result "* cell\n.SUBCKT gums_wddlff_1 A\nXM1 a A b b m w=1\nCw_a a VGND 5e-16\nCw_b b VGND 5e-16\n.ENDS gums_wddlff_1\n"

test schematic-7.6 {a CDL without .ENDS is refused} -body {
    schematic::stand_in ".SUBCKT gums_wddlff_1 A\nXM1 a A b b m w=1\n" gums_wddlff_1 {a} 0.5e-15
} -returnCodes error -match glob -result {*not one subcircuit}

test schematic-7.7 {the study's subcircuit holds 60 devices and a capacitor on each of 26 nodes} -body {
    lassign [schematic::subcircuit [file join $scratch subcircuit]] subckt nodes
    list [llength [regexp -all -inline -line {^X} $subckt]] \
         [llength [regexp -all -inline -line {^Cw_} $subckt]] \
         [regexp -line {^\.SUBCKT gums_wddlff_1 CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N$} $subckt]
} -result {60 26 1}

test schematic-7.8 {an unknown circuit of a cell fails} -body {
    gums::netlist gums_wddlff_1 other
} -returnCodes error -result {gums: no device table for cell 'gums_wddlff_1', circuit 'other'}

test schematic-7.9 {the dff family has no sense-amplifier table} -body {
    gums::ports gums_dffr_1 sabl
} -returnCodes error -result {gums: no port list for cell 'gums_dffr_1', circuit 'sabl'}

# ----------------------------------------------------------------------------
# Waveforms and decks
# ----------------------------------------------------------------------------

test schematic-8.1 {clock edges: 10 ns cycles from half a ramp} -body {
    lmap t [lrange [schematic::clock_edges 2] 0 3] {ns $t}
} -result {0.0417 5.0417 10.0417 15.0417}

test schematic-8.2 {a narrow CLK high phase moves every later edge} -body {
    lmap t [lrange [schematic::clock_edges 3 {1 0.3e-9}] 2 5] {ns $t}
} -result {10.0417 10.3417 15.3417 20.3417}

test schematic-8.3 {a narrow CLK low phase moves every later edge, and a delay all} -body {
    lmap t [lrange [schematic::clock_edges 3 {} {0 0.7e-9} 1e-9] 0 3] {ns $t}
} -result {1.0417 6.0417 6.7417 11.7417}

test schematic-8.4 {edge points: a ramp of 83.3 ps centred on each edge} -body {
    lmap v [schematic::edge_points {1e-9 2e-9} 1.8] {format %.4g $v}
} -result {0 0 9.583e-10 0 1.042e-09 1.8 1.958e-09 1.8 2.042e-09 0}

test schematic-8.5 {edges closer than a ramp are refused} -body {
    schematic::edge_points {1e-9 1.05e-9} 1.8
} -returnCodes error -match glob -result {edge at 1.0500 ns is too close*}

test schematic-8.6 {data: the rail of each bit rises 0.5 ns after CLK falls, falls 0.3 ns after it rises} -body {
    set points [schematic::data_points [schematic::clock_edges 3] {1 0} 1 1.8]
    lmap v $points {format %.4g $v}
} -result {0 0 5.542e-09 0 5.625e-09 1.8 1.034e-08 1.8 1.043e-08 0}

test schematic-8.7 {reset released and pulled low again} -body {
    lmap v [schematic::reset_points 1.8 2e-9 {20e-9 30e-9}] {format %.4g $v}
} -result {0 0 1.958e-09 0 2.042e-09 1.8 1.996e-08 1.8 2.004e-08 0 2.996e-08 0 3.004e-08 1.8}

test schematic-8.8 {the run deck feeds the measured register from a first one} -body {
    set deck [schematic::run_deck tt "* subcircuit" {mb_t}]
    list [regexp -line {^Xdrive clk d dn rb 0 0 vdd vdd q1 q1n gums_wddlff_1$} $deck] \
         [regexp -line {^Xdut clk q1 q1n rb 0 0 vdd_dut vdd_dut q2 q2n gums_wddlff_1$} $deck] \
         [regexp -line {^tran 5p 2.30\d*e-07 0 5p$} $deck] \
         [regexp -line {^set num_threads=1$} $deck] \
         [regexp -line {^wrdata trial0.txt v\(clk\) v\(q1\) v\(q1n\) v\(q2\) v\(q2n\) i\(vdut\) v\(xdut.mb_t\) v\(xdut.ckm\) v\(xdut.cks\)$} $deck]
} -result {1 1 1 1 1}

test schematic-8.9 {D rises for the 10 ones and D_N for the 11 zeros of the bits} -body {
    set deck [schematic::run_deck tt "* subcircuit" {}]
    regexp -line {^Vd d 0 pwl\((.*)\)$} $deck -> d
    regexp -line {^Vdn dn 0 pwl\((.*)\)$} $deck -> dn
    list [expr {([llength $d] - 2) / 8}] [expr {([llength $dn] - 2) / 8}]
} -result {10 11}

test schematic-8.10 {the toggle feeds Q_N to D and Q to D_N} -body {
    set deck [schematic::toggle_deck tt toggle "* subcircuit" {} {0 0 1e-9 1.8} {0 0 1e-9 1.8} 20e-9 {{} {}}]
    regexp -line {^Xreg clk qn q rb 0 0 vdd vdd q qn gums_wddlff_1$} $deck
} -result 1

test schematic-8.11 {each trial alters its sources, runs and writes its own vectors} -body {
    set deck [schematic::toggle_deck ss toggle "* subcircuit" {} {0 0 1e-9 1.6} {0 0 1e-9 1.6} 20e-9 \
                  {{Vrb {0 0 2e-9 1.6}} {Vrb {0 0 3e-9 1.6}}}]
    list [regexp -all -line {^alter @Vrb\[pwl\] = \[ 0 0 [23]e-09 1.6 \]$} $deck] \
         [regexp -all -line {^tran 5p 2e-08 0 50p$} $deck] \
         [regexp -all -line {^wrdata trial[01].txt } $deck] \
         [regexp -line {^\.option method=gear seed=1 trtol=1$} $deck]
} -result {2 2 2 1}

test schematic-8.12 {the hold deck clocks the receiver on clkr} -body {
    set deck [schematic::hold_deck tt "* subcircuit" {1 0} 50e-9 {{}}]
    list [regexp -line {^Xdrive clk d dn rb } $deck] [regexp -line {^Xrcv clkr q1 q1n rb } $deck]
} -result {1 1}

# ----------------------------------------------------------------------------
# Back-to-back run on made-up waveforms
# ----------------------------------------------------------------------------

# The ideal register: every cycle right, 80 fC a cycle, every node at its
# level, both outputs 350 ps after CLK falls and after CLK rises.
test schematic-9.1 {the ideal run read from a wrdata file} -body {
    model::write [ideal_run] [file join $scratch ideal.txt]
    lassign [schematic::subcircuit [file join $scratch subcircuit]] subckt nodes
    set vectors [schematic::read_vectors [file join $scratch ideal.txt] [schematic::run_names $nodes]]
    set figures [schematic::analyse_run $vectors 1.8]
    list [dict get $figures function_errors] [format %.3f [dict get $figures charge_mean_fc]] \
         [format %.3f [dict get $figures charge_spread_pct]] \
         [format %.2f [dict get $figures discharge_reset_pct]] \
         [format %.2f [dict get $figures discharge_resolved_pct]] \
         [format %.1f [dict get $figures tcq_rise_q_ps]] [format %.1f [dict get $figures tcq_fall_q_ps]] \
         [format %.2f [dict get $figures tcq_imbalance_pct]]
} -result {0 80.000 0.000 0.00 0.00 350.0 350.0 0.00}

test schematic-9.2 {the last counted cycle is in the spread: 82 fC in cycle 21 is 2.439 %} -body {
    format %.3f [dict get [analyse {charges {21 82.0}}] charge_spread_pct]
} -result 2.439

test schematic-9.3 {the first counted cycle is in the spread, the last settling one is not} -body {
    list [format %.3f [dict get [analyse {charges {6 78.0}}] charge_spread_pct]] \
         [format %.3f [dict get [analyse {charges {5 50.0}}] charge_spread_pct]]
} -result {2.500 0.000}

test schematic-9.4 {a wrong bit in the last counted cycle, 21, gives no spread} -body {
    set outputs $run_bits
    lset outputs 21 [expr {1 - [lindex $outputs 21]}]
    set figures [analyse [list outputs $outputs]]
    list [dict get $figures function_errors] [dict exists $figures charge_spread_pct]
} -result {4 0}

test schematic-9.5 {a register frozen at Q = 1 draws the same charge and gives no spread (S1)} -body {
    set outputs [lrepeat [llength $run_bits] 1]
    set figures [analyse [list outputs $outputs]]
    list [expr {[dict get $figures function_errors] > 0}] [dict exists $figures charge_spread_pct] \
         [schematic::broken_limits $figures]
} -match glob -result {1 0 {{function: * wrong output samples} {no figure charge_spread_pct}*}}

# Each residual stands only at the instant of its reading, so that a
# reading at a clock edge nearby sees the node at its level.
test schematic-9.6 {a master stage node 20 % short at the end of its precharge (CKM rising)} -body {
    set figures [analyse {dips {mb_f 21 ckm_rise 1.44}}]
    list [format %.2f [dict get $figures discharge_reset_pct]] [dict get $figures discharge_reset_at]
} -result {20.00 {mb_f in cycle 21}}

test schematic-9.7 {a master inner node at 15 % at the end of its evaluation (CKM falling)} -body {
    set figures [analyse {dips {mi_t 12 ckm_fall 0.27}}]
    list [format %.2f [dict get $figures discharge_reset_pct]] [dict get $figures discharge_reset_at]
} -result {15.00 {mi_t in cycle 12}}

test schematic-9.8 {a slave stage node short at the end of its precharge (CKS rising)} -body {
    set figures [analyse {dips {sb_t 6 cks_rise 1.53}}]
    list [format %.2f [dict get $figures discharge_reset_pct]] [dict get $figures discharge_reset_at]
} -result {15.00 {sb_t in cycle 6}}

test schematic-9.9 {a slave tail at 12 % at the end of its evaluation (CKS falling)} -body {
    set figures [analyse {dips {stl 21 cks_fall 0.216}}]
    list [format %.2f [dict get $figures discharge_reset_pct]] [dict get $figures discharge_reset_at]
} -result {12.00 {stl in cycle 21}}

test schematic-9.17 {a slave inner node at 10.5 % at the end of its evaluation (CKS falling)} -body {
    set figures [analyse {dips {si_f 13 cks_fall 0.189}}]
    list [format %.2f [dict get $figures discharge_reset_pct]] [dict get $figures discharge_reset_at]
} -result {10.50 {si_f in cycle 13}}

test schematic-9.18 {an output NOR2 inner node 11 % short of VDD at the end of the slave's evaluation} -body {
    set figures [analyse {dips {o_f 17 cks_fall 1.602}}]
    list [format %.2f [dict get $figures discharge_reset_pct]] [dict get $figures discharge_reset_at]
} -result {11.00 {o_f in cycle 17}}

test schematic-9.10 {a master output node high at the end of its precharge} -body {
    set figures [analyse {dips {m_t 9 ckm_rise 0.36}}]
    list [format %.2f [dict get $figures discharge_reset_pct]] [dict get $figures discharge_reset_at]
} -result {20.00 {m_t in cycle 9}}

test schematic-9.11 {the master's fallen node at 15 % as the slave starts (CKS rising)} -body {
    # cycle 21 holds a 1, so mb_t is the node that fell
    set figures [analyse {dips {mb_t 21 cks_rise 0.27}}]
    list [format %.2f [dict get $figures discharge_resolved_pct]] [dict get $figures discharge_resolved_at] \
         [format %.2f [dict get $figures discharge_reset_pct]]
} -result {15.00 {mb_t in cycle 21} 0.00}

test schematic-9.12 {the slave's fallen node at 11 % at the end of its evaluation} -body {
    # cycle 6 holds a 0, so sb_f is the node that fell
    set figures [analyse {dips {sb_f 6 cks_fall 0.198}}]
    list [format %.2f [dict get $figures discharge_resolved_pct]] [dict get $figures discharge_resolved_at]
} -result {11.00 {sb_f in cycle 6}}

test schematic-9.13 {the master's high node 10 % short as the slave starts} -body {
    set figures [analyse {dips {mb_f 21 cks_rise 1.62}}]
    list [format %.2f [dict get $figures discharge_resolved_pct]] [dict get $figures discharge_resolved_at]
} -result {10.00 {mb_f in cycle 21}}

test schematic-9.14 {Q slower on both edges than Q_N: the worse output is Q_N} -body {
    # Q 300/310 ps after CKS: 3.26 %; Q_N 305/290 ps: 5.04 %
    set figures [analyse {q {0.10e-9 0.11e-9} qn {0.105e-9 0.09e-9}}]
    list [format %.1f [dict get $figures tcq_rise_q_ps]] [format %.1f [dict get $figures tcq_fall_q_ps]] \
         [format %.1f [dict get $figures tcq_rise_qn_ps]] [format %.1f [dict get $figures tcq_fall_qn_ps]] \
         [format %.2f [dict get $figures tcq_imbalance_pct]] [dict get $figures tcq_imbalance_at] \
         [format %.1f [dict get $figures skew_eval_ps]] [format %.1f [dict get $figures skew_pre_ps]]
} -result {300.0 310.0 305.0 290.0 5.04 Q_N 5.0 20.0}

test schematic-9.15 {the same delays with the outputs exchanged: the worse output is Q} -body {
    set figures [analyse {q {0.105e-9 0.09e-9} qn {0.10e-9 0.11e-9}}]
    list [format %.2f [dict get $figures tcq_imbalance_pct]] [dict get $figures tcq_imbalance_at]
} -result {5.04 Q}

test schematic-9.16 {a run with too few cycles fails} -body {
    analyse {} [lrange $run_bits 0 end-2]
} -returnCodes error -match glob -result {the run holds 22 clock cycles, 24 expected}

# ----------------------------------------------------------------------------
# Trials on made-up waveforms
# ----------------------------------------------------------------------------

# A toggle trial: CLK of EDGES and the outputs of SHOWN, with QN taken
# from QN_POINTS when given.
proc toggle_vectors {edges shown {qn_points ""} {extra {}}} {
    set outputs [model::outputs $edges $shown]
    set qn [expr {$qn_points eq "" ? [dict get $outputs qn] : $qn_points}]
    set signals [dict merge [dict create v(clk) [model::clock $edges] v(q) [dict get $outputs q] v(qn) $qn] $extra]
    return [model::vectors $signals [expr {[lindex $edges end] + 0.4e-9}] 100e-12]
}

set release_edges [model::clock_edges 6]
set edge2 [lindex $release_edges 4]

test schematic-10.1 {a release after the edge: (0,1) then (1,0) passes} -body {
    schematic::release_problems [toggle_vectors $release_edges {s s 0 1 0}] 1.8 50
} -result {}

test schematic-10.2 {the same waveform judged as a release before the edge fails} -body {
    # no (0,1) at the edge, and cycles 2 and 3 each wrong at two samples
    llength [schematic::release_problems [toggle_vectors $release_edges {s s 0 1 0}] 1.8 -50]
} -result 9

test schematic-10.3 {a release before the edge: (0,1) at the edge, then (1,0), (0,1) passes} -body {
    set qn [model::steps 0.0 [list [expr {$edge2 - 0.4e-9}] 1.8 [expr {$edge2 + 0.3e-9}] 0.0 \
                                  [expr {[lindex $release_edges 7] + 0.3e-9}] 1.8 \
                                  [expr {[lindex $release_edges 8] + 0.3e-9}] 0.0]]
    schematic::release_problems [toggle_vectors $release_edges {s s 1 0 1} $qn] 1.8 -500
} -result {}

test schematic-10.4 {the pair reaching (0,1) only after the edge fails} -body {
    set qn [model::steps 0.0 [list [expr {$edge2 + 0.05e-9}] 1.8 [expr {$edge2 + 0.3e-9}] 0.0 \
                                  [expr {[lindex $release_edges 7] + 0.3e-9}] 1.8 \
                                  [expr {[lindex $release_edges 8] + 0.3e-9}] 0.0]]
    schematic::release_problems [toggle_vectors $release_edges {s s 1 0 1} $qn] 1.8 -20
} -result {{v(qn) = 0.000 V at the edge, 1 expected}}

test schematic-10.5 {a toggle left at the spacer fails} -body {
    llength [schematic::release_problems [toggle_vectors $release_edges {s s s s s}] 1.8 200]
} -result 4

# Width trials: cycle 3 carries the narrow phase and holds a 1.
proc width_vectors {edges {dips {}}} {
    set outputs [model::outputs $edges {0 1 0 1 0 1 0}]
    set signals [dict create v(clk) [model::clock $edges] v(q) [dict get $outputs q] v(qn) [dict get $outputs qn]]
    set ckm {}
    set cks {}
    foreach {up down} $edges {
        lappend ckm [expr {$up + 0.1e-9}] 1.8 [expr {$down + 0.4e-9}] 0.0
        lappend cks [expr {$up + 0.2e-9}] 0.0 [expr {$down + 0.2e-9}] 1.8
    }
    dict set signals v(xreg.ckm) [model::steps 0.0 $ckm]
    dict set signals v(xreg.cks) [model::steps 1.8 $cks]
    foreach node {mb_t mb_f sb_t sb_f} {
        dict set signals v(xreg.$node) {0.0 1.8 1.0 1.8}
    }
    foreach {node t value} $dips {
        dict set signals v(xreg.$node) [model::dip [dict get $signals v(xreg.$node)] $t $value]
    }
    return [model::vectors $signals [expr {[lindex $edges end] + 0.4e-9}] 100e-12]
}

test schematic-10.6 {CLK high: the master's fallen node above 10 % as the slave starts fails} -body {
    set edges [model::clock_edges 7 {3 2e-9}]
    set t [expr {[lindex $edges 7] + 0.2e-9}]
    schematic::width_problems [width_vectors $edges [list mb_t $t 0.36]] 1.8 high
} -result {{mb_t 20.0 % of VDD from its level at cks_rise}}

test schematic-10.7 {CLK high: a slave stage node short as the slave starts fails} -body {
    set edges [model::clock_edges 7 {3 2e-9}]
    set t [expr {[lindex $edges 7] + 0.2e-9}]
    schematic::width_problems [width_vectors $edges [list mb_t $t 0.0 sb_f $t 1.5]] 1.8 high
} -result {{sb_f 16.7 % of VDD from its level at cks_rise}}

test schematic-10.8 {CLK low: a master stage node short as the master evaluates again fails} -body {
    set edges [model::clock_edges 7 {} {3 2e-9}]
    set t [expr {[lindex $edges 8] + 0.1e-9}]
    set cks_fall [expr {[lindex $edges 8] + 0.2e-9}]
    schematic::width_problems [width_vectors $edges [list mb_f $t 1.5 sb_t $cks_fall 0.0]] 1.8 low
} -result {{mb_f 16.7 % of VDD from its level at ckm_next}}

test schematic-10.9 {CLK low: the slave's fallen node above 10 % at the end of its evaluation fails} -body {
    set edges [model::clock_edges 7 {} {3 2e-9}]
    set t [expr {[lindex $edges 8] + 0.2e-9}]
    schematic::width_problems [width_vectors $edges [list sb_t $t 0.27]] 1.8 low
} -result {{sb_t 15.0 % of VDD from its level at cks_fall}}

test schematic-10.10 {CLK low: every reading at its level passes} -body {
    set edges [model::clock_edges 7 {} {3 2e-9}]
    set t [expr {[lindex $edges 8] + 0.2e-9}]
    schematic::width_problems [width_vectors $edges [list sb_t $t 0.0]] 1.8 low
} -result {}

test schematic-10.11 {a width trial of an unknown kind fails} -body {
    set edges [model::clock_edges 7]
    schematic::width_problems [width_vectors $edges] 1.8 middle
} -returnCodes error -match glob -result {*neither high nor low}

# Hold: the receiver's outputs follow clkr, 0.8 ns behind clk. A glitch
# on Q at 1 ns after the receiver's third rising edge is seen only by
# samples taken from clkr.
test schematic-10.12 {hold: the receiver's samples follow its own clock} -body {
    set driver [model::clock_edges 6]
    set receiver [model::clock_edges 6 {} {} 0.8e-9]
    set outputs [model::outputs $receiver {0 0 1 0 s}]
    set t [expr {[lindex $receiver 4] + 1.0e-9}]
    set q [model::dip [dict get $outputs q] $t 0.9]
    set signals [dict create v(clk) [model::clock $driver] v(clkr) [model::clock $receiver] \
                     v(q2) $q v(q2n) [dict get $outputs qn]]
    set vectors [model::vectors $signals [expr {[lindex $receiver end] + 0.4e-9}] 100e-12]
    set problems [schematic::hold_problems $vectors 1.8 {1 0}]
    list [llength $problems] [string match "v(q2) = 0.900 V at 21.850 ns, spacer expected" [lindex $problems 0]]
} -result {1 1}

# Reset in each phase: RESET_B low at 32.55 ns (CLK high of cycle 3) and
# high at 57.55 ns (CLK low of cycle 5).
test schematic-10.13 {reset in each phase: the spacer between, the toggle from (0,1) after} -body {
    set edges [model::clock_edges 10]
    lassign [schematic::phase_times $edges high low] down up
    set outputs [model::outputs $edges {0 1 0 s s s 1 0 1}]
    set qn [model::steps 0.0 [list 0.35e-9 0.0 5.35e-9 1.8 10.35e-9 0.0 25.35e-9 1.8 30.35e-9 0.0 \
                                  [expr {$up + 0.1e-9}] 1.8 60.35e-9 0.0 75.35e-9 1.8 80.35e-9 0.0]]
    set signals [dict create v(clk) [model::clock $edges] v(q) [dict get $outputs q] v(qn) $qn]
    set vectors [model::vectors $signals [expr {[lindex $edges end] + 0.4e-9}] 100e-12]
    list [ns $down] [ns $up] [schematic::phase_problems $vectors 1.8 $down $up]
} -result {32.5500 57.5500 {}}

test schematic-10.14 {reset in each phase: an output above the spacer while RESET_B is low fails} -body {
    set edges [model::clock_edges 10]
    lassign [schematic::phase_times $edges low high] down up
    set outputs [model::outputs $edges {0 1 0 1 1 0 1 0 1}]
    set signals [dict create v(clk) [model::clock $edges] v(q) [dict get $outputs q] v(qn) [dict get $outputs qn]]
    set vectors [model::vectors $signals [expr {[lindex $edges end] + 0.4e-9}] 100e-12]
    lindex [schematic::phase_problems $vectors 1.8 $down $up] 0
} -result {v(q) = 1.800 V at 39.950 ns, spacer expected}

test schematic-10.15 {clock stopped: a glitch 200 ns into the long phase is sampled} -body {
    set edges [model::clock_edges 9 {3 1e-6}]
    set outputs [model::outputs $edges {0 1 0 1 0 1 0 1}]
    set q [model::dip [dict get $outputs q] [expr {[lindex $edges 6] + 201e-9}] 0.9]
    set signals [dict create v(clk) [model::clock $edges] v(q) $q v(qn) [dict get $outputs qn]]
    set vectors [model::vectors $signals [expr {[lindex $edges end] + 0.4e-9}] 1e-9]
    set phases [schematic::clock_phases $vectors 1.8]
    list [llength [schematic::function_errors $vectors 1.8 $phases {0 1 0 1 0 1 0 1} v(q) v(qn)]] \
         [llength [schematic::function_errors $vectors 1.8 $phases {0 1 0 1 0 1 0 1} v(q) v(qn) 100]]
} -result {0 1}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

test schematic-11.1 {a grid from its first to its last point} -body {
    schematic::grid {-50 50 25 5 1}
} -result {-50 -25 0 25 50}

test schematic-11.2 {a grid without a whole positive step fails} -body {
    schematic::grid {0 100 0}
} -returnCodes error -match glob -result {grid * is empty}

test schematic-11.3 {finer points lie only between neighbours that differ} -body {
    schematic::refine {0 1 25 1 50 0 75 0 100 1} 5
} -result {30 35 40 45 80 85 90 95}

test schematic-11.4 {failing windows of a sweep, with the points in any order} -body {
    list [schematic::failing_windows {-20 1 -10 0 0 0 10 1 20 0 30 1}] \
         [schematic::failing_windows {30 1 20 0 10 1 0 0 -10 0 -20 1}]
} -result {{{-10 0} {20 20}} {{-10 0} {20 20}}}

test schematic-11.5 {recovery and removal: the last failing release on each side, plus 1 ps} -body {
    schematic::recovery_removal {-1000 1 -301 1 -300 0 -5 0 0 0 119 0 120 1 1000 1}
} -result {301 120}

test schematic-11.6 {a window that ends at the edge gives no removal} -body {
    schematic::recovery_removal {-1000 1 -40 0 -1 0 0 1 1000 1}
} -result {41 0}

test schematic-11.7 {a failing release at an end of the sweep leaves the window undecided} -body {
    list [catch {schematic::recovery_removal {-1000 0 0 1 1000 1}} a] \
         [catch {schematic::recovery_removal {-1000 1 0 1 1000 0}} b] $b
} -result {1 1 {a release at the end of the sweep fails, so the window is wider than the sweep}}

test schematic-11.8 {the least passing width, with the points in either order} -body {
    list [schematic::least_passing {100 0 200 0 205 1 300 1 2000 1}] \
         [schematic::least_passing {2000 1 300 1 205 1 200 0 100 0}]
} -result {205 205}

test schematic-11.9 {a pass below a failure does not count as the least width} -body {
    schematic::least_passing {100 1 200 0 300 1 2000 1}
} -result 300

test schematic-11.10 {a failing widest trial, or no failure at all, leaves the width undecided} -body {
    list [catch {schematic::least_passing {100 0 2000 0}} a] $a \
         [catch {schematic::least_passing {100 1 2000 1}} b] $b
} -result {1 {the trial at 2000 ps, the end of the sweep, fails} 1 {every trial from 2000 to 100 ps passes, so the figure lies beyond the sweep}}

test schematic-11.11 {the greatest passing lag, with the points in either order} -body {
    list [schematic::greatest_passing {0 1 200 1 227 1 228 0 800 0}] \
         [schematic::greatest_passing {800 0 228 0 227 1 200 1 0 1}]
} -result {227 227}

test schematic-11.12 {a failing lag of 0, or no failure at all, leaves the margin undecided} -body {
    list [catch {schematic::greatest_passing {0 0 800 1}} a] $a \
         [catch {schematic::greatest_passing {0 1 800 1}} b] $b
} -result {1 {the trial at 0 ps, the end of the sweep, fails} 1 {every trial from 0 to 800 ps passes, so the figure lies beyond the sweep}}

# The whole release sweep against a stand-in ngspice whose toggle fails
# for releases from 300 ps before the edge to 120 ps after it (see
# cases/wddlff_schematic/stub/ngspice): a failure at -300 ps and a pass
# at -301 ps give a recovery of 301 ps, and a failure at 119 ps a removal
# of 120 ps.
test schematic-11.13 {the release sweep from start to finish on a stand-in ngspice} -body {
    set path "[file join $cases stub]:$env(PATH)"
    set code [catch {exec env PATH=$path GUMS_STUB_FAIL_FROM=-300 GUMS_STUB_FAIL_TO=120 \
        tclsh $script -corner tt -part release -work [file join $scratch stub] 2>@1} output]
    list $code [figure $output recovery_ps] [figure $output removal_ps] \
         [regexp {failing windows \(ps from the rising edge\): \{-300 119\}} $output]
} -result {0 301 120 1}

test schematic-11.14 {a stand-in that fails the release at the sweep's end fails the part} -body {
    set path "[file join $cases stub]:$env(PATH)"
    set code [catch {exec env PATH=$path GUMS_STUB_FAIL_FROM=-1000 GUMS_STUB_FAIL_TO=120 \
        tclsh $script -corner tt -part release -work [file join $scratch stub_end] 2>@1} output]
    list $code [figure $output recovery_ps] [string match "*wider than the sweep*" $output]
} -result {1 none 1}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test schematic-12.1 {an unknown corner fails before any run} -body {
    run_script -corner nocorner -work [file join $scratch nocorner]
} -match glob -result {1 {*no corner 'nocorner'*}}

test schematic-12.2 {an option without a value fails} -body {
    run_script -corner
} -match glob -result {1 {*usage:*}}

test schematic-12.3 {a missing model library fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set result [run_script -work [file join $scratch nokit]]
    set env(PDK_ROOT) $saved
    set result
} -match glob -result {1 {*no model library*}}

test schematic-12.4 {an unknown part fails before any run} -body {
    run_script -part everything -work [file join $scratch nopart]
} -match glob -result {1 {*no part 'everything'*}}

# ----------------------------------------------------------------------------
# The study at both corners
# ----------------------------------------------------------------------------

# Every part at both corners, the clock stop at ss, and the run of a copy
# with the spacer-forcing device removed, all at once. Each process is one
# ngspice run at a time, single-threaded.
proc start {name args} {
    set channel [open "|[list tclsh $::script {*}$args -work [file join $::scratch study $name] 2>@1]" r]
    dict set ::running $name $channel
}

proc finish {name} {
    set channel [dict get $::running $name]
    set output [read $channel]
    set code [catch {close $channel}]
    dict set ::study $name [list $code $output]
}

set copy [file join $scratch spacer_removed]
file mkdir $copy
foreach folder {gums scripts benches} {
    file copy [file join $root $folder] $copy
}
set patched [catch {
    exec patch -p1 -d $copy -i [file join $cases spacer_device_removed.patch] 2>@1
} patch_output]

set running [dict create]
set study [dict create]
foreach corner {tt ss} {
    foreach part {run heavy hold release phases high low} {
        start $part.$corner -corner $corner -part $part
    }
}
start stop.ss -corner ss -part stop
if {!$patched} {
    dict set running spacer_removed [open "|[list tclsh [file join $copy scripts wddlff_schematic.tcl] \
        -corner tt -part run -work [file join $scratch study spacer_removed] 2>@1]" r]
}
# The run deck of tt with ngspice's own measurements of cycle 21
set second [file join $scratch study second]
lassign [schematic::subcircuit $second] subckt nodes
set edges [schematic::clock_edges 24]
set rise21 [lindex $edges 42]
set rise22 [lindex $edges 44]
set deck [schematic::run_deck tt $subckt $nodes]
regsub {\n\.control.*$} $deck [join [list "" .control "set num_threads=1" \
    [lindex [regexp -inline -line {^tran .*$} $deck] 0] \
    [format "meas tran q21 integ i(vdut) from=%.12g to=%.12g" $rise21 $rise22] \
    [format "meas tran trise trig v(clk) val=0.9 td=%.12g fall=1 targ v(q2) val=0.9 td=%.12g rise=1" \
         $rise21 $rise21] \
    [format "meas tran tfall trig v(clk) val=0.9 td=%.12g rise=1 targ v(q2) val=0.9 td=%.12g fall=1" \
         [expr {$rise22 - 1e-9}] [expr {$rise22 - 1e-9}]] \
    .endc .end ""] \n] deck
set second_deck [measure::write_deck $second second.sp $deck]
dict set running second [open "|[list sh -c "cd [list $second] && exec ngspice -b second.sp"] 2>@1" r]

foreach name [dict keys $running] {
    finish $name
}

proc part {name} {
    if {![dict exists $::study $name]} {
        return [list 1 "not run"]
    }
    return [dict get $::study $name]
}

foreach corner {tt ss} number {1 2} {
    test schematic-13.$number.1 "$corner: the back-to-back run holds every limit of the study" -body {
        lassign [part run.$corner] code output
        list $code [figure $output function_errors] \
             [expr {[figure $output charge_spread_pct] <= 2.0}] \
             [expr {[figure $output discharge_reset_pct] <= 10.0}] \
             [expr {[figure $output discharge_resolved_pct] <= 10.0}] \
             [expr {[figure $output tcq_imbalance_pct] <= 2.5}]
    } -result {0 0 1 1 1 1}

    test schematic-13.$number.6 "$corner: at 20 fF on every output the imbalance stays within 2.5 %" -body {
        lassign [part heavy.$corner] code output
        list $code [figure $output function_errors] [expr {[figure $output heavy_tcq_imbalance_pct] <= 2.5}]
    } -result {0 0 1}

    test schematic-13.$number.2 "$corner: a register fed from another has a positive hold margin" -body {
        lassign [part hold.$corner] code output
        list $code [expr {[figure $output hold_margin_ps] > 0}]
    } -result {0 1}

    test schematic-13.$number.3 "$corner: the release sweep gives a recovery and a removal time" -body {
        lassign [part release.$corner] code output
        list $code [string is integer -strict [figure $output recovery_ps]] \
             [string is integer -strict [figure $output removal_ps]]
    } -result {0 1 1}

    test schematic-13.$number.4 "$corner: reset asserted and released in each clock phase" -body {
        lassign [part phases.$corner] code output
        list $code [figure $output phase_trials_failed]
    } -result {0 0}

    test schematic-13.$number.5 "$corner: the least CLK high and low widths are found" -body {
        lassign [part high.$corner] code_high high
        lassign [part low.$corner] code_low low
        list $code_high $code_low [string is integer -strict [figure $high clk_high_min_ps]] \
             [string is integer -strict [figure $low clk_low_min_ps]]
    } -result {0 0 1 1}
}

test schematic-13.3 {ss: CLK stopped for 1 us holds the state, also in reset} -body {
    lassign [part stop.ss] code output
    list $code [figure $output stop_errors]
} -result {0 0}

test schematic-13.4 {the spacer-forcing device removed: no spread figure (S1)} -body {
    list $patched [lindex [part spacer_removed] 0] \
         [expr {[figure [lindex [part spacer_removed] 1] function_errors] > 0}] \
         [figure [lindex [part spacer_removed] 1] charge_spread_pct] \
         [string match "*no figure charge_spread_pct*" [lindex [part spacer_removed] 1]]
} -result {0 1 1 none 1}

# A second measurement of the tt run by ngspice itself: the charge of
# cycle 21 and both clock-to-Q delays of Q in it (a 1) by .meas on the
# same deck, against the study's readings of its own vectors.
test schematic-13.5 {tt: ngspice's own .meas agrees on charge within 0.5 % and on delays within 1 ps} -body {
    lassign [part second] code log
    set folder [file join $scratch study run.tt tt run]
    set vectors [schematic::read_vectors [file join $folder trial0.txt] {v(clk) v(q2) i(vdut)}]
    set phases [schematic::clock_phases $vectors 1.8]
    lassign [lindex $phases 21] rise fall
    lassign [lindex $phases 22] next after
    set charge [expr {[schematic::charge $vectors i(vdut) $rise $next] * 1e15}]
    set up   [expr {([schematic::crossing $vectors v(q2) 0.9 rise $fall $next] - $fall) * 1e12}]
    set down [expr {([schematic::crossing $vectors v(q2) 0.9 fall $next $after] - $next) * 1e12}]
    set measured [measure::values $log {q21 trise tfall}]
    list $code \
         [expr {abs(-[dict get $measured q21] * 1e15 - $charge) < 0.005 * $charge}] \
         [expr {abs([dict get $measured trise] * 1e12 - $up) < 1.0}] \
         [expr {abs([dict get $measured tfall] * 1e12 - $down) < 1.0}]
} -result {0 1 1 1}

file delete -force $scratch
cleanupTests
