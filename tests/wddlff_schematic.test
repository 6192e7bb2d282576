# ----------------------------------------------------------------------------
# wddlff_schematic.test    Analysis of the gums_wddlff_1 schematic run
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wddlff_schematic.tcl]

set cases  [file join $root tests cases wddlff_schematic]
set script [file join $root scripts wddlff_schematic.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_wddlff_schematic_[pid]]

proc case {name names} {
    return [schematic::read_vectors [file join $::cases $name] $names]
}

proc ns {seconds} {
    return [format %.4f [expr {$seconds * 1e9}]]
}

# Figures that hold every rule exactly at its limit
set at_limits {
    function_errors     0
    p1_gap_min_ps       0
    p2_slave_min_pct    90.0
    p2_master_min_pct   90.0
    charge_spread_pct   2.0
    residual_master_pct 10.0
    residual_slave_pct  10.0
}

# Runs the script with ARGS and returns {exit-code output}.
proc run_script {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code $output]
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
# Spreads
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

set pairs [case pairs.txt {v(n_t) v(n_f)}]

test schematic-3.7 {the pair sum differs by 0.25 V at 5 ns and 0.1 V at 1 ns} -body {
    lassign [schematic::pair_sum_spread $pairs "" n {0 10e-9 20e-9} {1 5}] volts phase
    list [format %.4f $volts] $phase
} -result {0.2500 5}

test schematic-3.8 {the worst phase is found with the phases in either order} -body {
    lassign [schematic::pair_sum_spread $pairs "" n {0 10e-9 20e-9} {5 1}] volts phase
    list [format %.4f $volts] $phase
} -result {0.2500 5}

test schematic-3.9 {a pair with a missing rail fails} -body {
    schematic::pair_sum_spread $pairs "" m {0 10e-9} {1}
} -returnCodes error -match glob -result {no vector v(m_t)}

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

test schematic-5.1 {levels just inside 10 % of the rail pass} -body {
    set vectors [case function_good.txt {v(q2) v(q2n)}]
    schematic::function_errors $vectors 1.6 {0 10e-9} {1 0}
} -result {}

test schematic-5.2 {levels just past 10 % of the rail fail} -body {
    set vectors [case function_bad.txt {v(q2) v(q2n)}]
    schematic::function_errors $vectors 1.6 {0 10e-9} {1 0}
} -result {{v(q2) = 0.170 V at 11.000 ns, spacer expected} {v(q2n) = 1.430 V at 19.900 ns, 1 expected}}

test schematic-5.3 {the wrong bit fails} -body {
    set vectors [case function_good.txt {v(q2) v(q2n)}]
    llength [schematic::function_errors $vectors 1.6 {0 10e-9} {1 1}]
} -result 4

test schematic-5.4 {the bits of the run: resets, settling bits, sequence} -body {
    lmap n {0 1 2 3 4 5 6 9 10 21 22} {schematic::expected_bit $n}
} -result {0 0 0 1 0 1 0 0 1 1 0}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

test schematic-6.1 {every rule holds at its limit} -body {
    schematic::broken_rules $at_limits
} -result {}

test schematic-6.2 {P1: x_r rising 1 ps before CKD1 fails} -body {
    schematic::broken_rules [dict replace $at_limits p1_gap_min_ps -1 p1_gap_min_ps_cycle 9]
} -result {{P1: p1_gap_min_ps = -1.000 in cycle 9, must be >= 0}}

test schematic-6.3 {P2: the loading slave at 89.9 % fails} -body {
    schematic::broken_rules [dict replace $at_limits p2_slave_min_pct 89.9]
} -result {{P2: p2_slave_min_pct = 89.900, must be >= 90}}

test schematic-6.4 {P2: the loading master at 89.9 % fails} -body {
    schematic::broken_rules [dict replace $at_limits p2_master_min_pct 89.9]
} -result {{P2: p2_master_min_pct = 89.900, must be >= 90}}

test schematic-6.5 {P3: a charge spread of 2.001 % fails} -body {
    schematic::broken_rules [dict replace $at_limits charge_spread_pct 2.001]
} -result {{P3: charge_spread_pct = 2.001, must be <= 2}}

test schematic-6.6 {a master residual of 10.01 % fails} -body {
    schematic::broken_rules [dict replace $at_limits residual_master_pct 10.01]
} -result {{discharge: residual_master_pct = 10.010, must be <= 10}}

test schematic-6.7 {a slave residual of 10.01 % fails} -body {
    schematic::broken_rules [dict replace $at_limits residual_slave_pct 10.01]
} -result {{discharge: residual_slave_pct = 10.010, must be <= 10}}

test schematic-6.8 {a wrong output sample fails} -body {
    schematic::broken_rules [dict replace $at_limits function_errors 1]
} -result {{function: 1 wrong output samples}}

test schematic-6.9 {a missing figure fails} -body {
    schematic::broken_rules [dict remove $at_limits p2_master_min_pct]
} -result {{P2: no figure p2_master_min_pct}}

test schematic-6.10 {a figure that is no number fails} -body {
    schematic::broken_rules [dict replace $at_limits p1_gap_min_ps NaN]
} -result {{P1: no figure p1_gap_min_ps}}

test schematic-6.11 {no function result fails} -body {
    schematic::broken_rules [dict remove $at_limits function_errors]
} -result {{function: no result}}

# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------

test schematic-7.1 {the pairs are the thirteen stems of the device table} -body {
    lsort [schematic::pairs gums_wddlff_1]
} -result [lsort {m c xb a b x sb s k o r cq CKQ}]

test schematic-7.2 {the capacitors go inside the subcircuit} -body {
    schematic::stand_in "* cell\n.SUBCKT gums_wddlff_1 A\nXM1 a A b b m w=1\n.ENDS gums_wddlff_1\n" \
        gums_wddlff_1 {a b} 0.5e-15
} -result "* cell\n.SUBCKT gums_wddlff_1 A\nXM1 a A b b m w=1\nCw_a a VGND 5e-16\nCw_b b VGND 5e-16\n.ENDS gums_wddlff_1\n"

test schematic-7.3 {a CDL without .ENDS is refused} -body {
    schematic::stand_in ".SUBCKT gums_wddlff_1 A\nXM1 a A b b m w=1\n" gums_wddlff_1 {a} 0.5e-15
} -returnCodes error -match glob -result {*not one subcircuit}

test schematic-7.4 {the deck runs one thread at 5 ps steps and writes the vectors} -body {
    set deck [schematic::deck ss "* subcircuit"]
    list [regexp -line {^set num_threads=1$} $deck] \
         [regexp -line {^tran 5p 2.301e-07 0 5p$} $deck] \
         [regexp -line {^wrdata vectors.txt v\(clk\) v\(q2\) v\(q2n\) i\(vdut\) } $deck]
} -result {1 1 1}

test schematic-7.5 {D rises for the 10 ones and D_N for the 11 zeros of the bits} -body {
    set deck [schematic::deck tt "* subcircuit"]
    regexp -line {^Vd +d +0 pwl\((.*)\)$} $deck -> d
    regexp -line {^Vdn +dn +0 pwl\((.*)\)$} $deck -> dn
    list [expr {([llength $d] - 2) / 8}] [expr {([llength $dn] - 2) / 8}]
} -result {10 11}

test schematic-7.6 {the measured register is fed by the first} -body {
    set deck [schematic::deck tt "* subcircuit"]
    list [regexp -line {^Xdrive clk d dn rb 0 vdd_drive q1 q1n gums_wddlff_1$} $deck] \
         [regexp -line {^Xdut clk q1 q1n rb 0 vdd_dut q2 q2n gums_wddlff_1$} $deck]
} -result {1 1}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test schematic-8.1 {an unknown corner fails before any run} -body {
    run_script -corner nocorner -work [file join $scratch nocorner]
} -match glob -result {1 {*no corner 'nocorner'*}}

test schematic-8.2 {an option without a value fails} -body {
    run_script -corner
} -match glob -result {1 {*usage:*}}

test schematic-8.3 {a missing model library fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set result [run_script -work [file join $scratch nokit]]
    set env(PDK_ROOT) $saved
    set result
} -match glob -result {1 {*no model library*}}

file delete -force $scratch
cleanupTests
