# ----------------------------------------------------------------------------
# checks.test    Timing check script, its comparison and the Liberty
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches checks.tcl]

if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set models  [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set script  [file join $root benches checks.tcl]
set cases   [file join $root tests cases checks]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_checks_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set cell    gums_dffr_1
set netlist [file join $root build extracted $cell.spice]
set corners {tt_025C_1v80 ss_100C_1v60}
set figures {setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps recovery_ps removal_ps
             clk_high_ps clk_low_ps reset_b_low_ps}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    return [read [set handle [open $path r]]][close $handle]
}

# Runs the script as a command in a folder of its own. Returns {exit-code
# stdout stderr}.
proc run_script {folder args} {
    global script
    file mkdir $folder
    set out    [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set code [catch {exec tclsh $script -dir [file join $folder runs] {*}$args > $out 2> $errors}]
    return [list $code [read_file $out] [read_file $errors]]
}

# A figure from the script's own output lines, read here and not by the
# procedures under test.
proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        error "the script printed no $name"
    }
    return $value
}

proc small {name} {
    global cases
    return [gums::liberty_read [file join $cases $name.lib]]
}

# A trial whose cell passes from boundary (ns) on
proc step_trial {boundary value} {
    return [expr {$value >= $boundary}]
}

# ----------------------------------------------------------------------------
# Comparison with the Liberty
# ----------------------------------------------------------------------------

test checks-1.1 {Liberty 5.01 % above a simulated 100 ps fails} -body {
    lindex [checks::compare 100.0 105.01] 3
} -result fail

test checks-1.2 {Liberty 4.99 % above a simulated 100 ps passes} -body {
    lindex [checks::compare 100.0 104.99] 3
} -result pass

test checks-1.3 {Liberty 5.01 % below a simulated 100 ps fails} -body {
    lindex [checks::compare 100.0 94.99] 3
} -result fail

test checks-1.4 {Liberty 4.99 % below a simulated 100 ps passes} -body {
    lindex [checks::compare 100.0 95.01] 3
} -result pass

test checks-1.5 {a negative check takes 5 % of its size, on both sides} -body {
    lmap liberty {-315.01 -314.99 -284.99 -285.01} {lindex [checks::compare -300.0 $liberty] 3}
} -result {fail pass fail pass}

test checks-1.6 {under 40 ps the tolerance is 2 ps, on both sides} -body {
    lmap liberty {12.01 11.99 7.99 8.01} {lindex [checks::compare 10.0 $liberty] 3}
} -result {fail pass fail pass}

test checks-1.7 {the tolerance of a simulated 300 ps is 15 ps} -body {
    format %.2f [lindex [checks::compare 300.0 310.0] 2]
} -result 15.00

test checks-1.8 {a word in place of a Liberty value is refused} -body {
    checks::compare 100.0 fast
} -returnCodes error -match glob -result {*not a number*}

test checks-1.9 {the greatest of two unequal widths, in both orders} -body {
    list [checks::greatest {157.1 197.2}] [checks::greatest {197.2 157.1}] \
         [checks::greatest {-5.5 -3.5}] [checks::greatest {-3.5 -5.5}]
} -result {197.2 197.2 -3.5 -3.5}

test checks-1.10 {the greatest of no widths is refused} -body {
    checks::greatest {}
} -returnCodes error -match glob -result {*no values*}

test checks-1.11 {a garbled width is refused by the greatest} -body {
    checks::greatest {150.0 1S0.0}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Reading the Liberty
# ----------------------------------------------------------------------------

# small.lib holds 0.9 ns everywhere but at the reference point, where each
# table has a value of its own.
test checks-2.1 {every figure reads its own table at (0.05, 0.05)} -body {
    set library [small small]
    lmap figure $figures {format %.1f [checks::liberty_value $library small_dffr $figure]}
} -result {31.0 62.0 -23.0 14.0 -305.0 306.0 201.0 302.0 407.0}

test checks-2.2 {a missing table fails} -body {
    checks::liberty_value [small small_missing_table] small_dffr hold_fall_ps
} -returnCodes error -match glob -result {*has no table fall_constraint*}

test checks-2.3 {a table without the 0.05 ns index fails} -body {
    checks::liberty_value [small small_off_index] small_dffr setup_rise_ps
} -returnCodes error -match glob -result {*0.05 is not on the index*}

test checks-2.4 {a garbled entry fails} -body {
    checks::liberty_value [small small_garbled] small_dffr hold_fall_ps
} -returnCodes error -match glob -result {*'0.0l40000' is not a number*}

test checks-2.5 {a cell that the Liberty does not hold fails} -body {
    checks::liberty_value [small small] nokit_dffr setup_rise_ps
} -returnCodes error -match glob -result {*has no cell nokit_dffr*}

test checks-2.6 {a figure without a Liberty entry fails} -body {
    checks::liberty_value [small small] small_dffr settle_ps
} -returnCodes error -match glob -result {*no Liberty entry for settle_ps*}

# ----------------------------------------------------------------------------
# Trials and their outcome
# ----------------------------------------------------------------------------

# 50 % times of a pin's edges in a plan
proc edge_times {plan pin} {
    lmap edge [lindex [dict get [dict get $plan waves] $pin] 1] {format %.6f [lindex $edge 0]}
}

# Slot 1 ns: a state that needs no clock cycle is ready at 0.1 + 1 = 1.1 ns,
# and half a 50 ps ramp is 0.041667 ns.
test checks-3.1 {setup of a rising D, 0.1 ns: edges and window against a hand calculation} -body {
    set plan [checks::check_plan setup 1 1.0 0.1]
    list [edge_times $plan CLK] [edge_times $plan D] [lindex [dict get [dict get $plan waves] D] 0] \
         [format %.6f [dict get $plan from]] [format %.6f [dict get $plan stop]] \
         [dict get $plan expected] [dict get $plan band]
} -result {1.241667 1.141667 0 1.100000 3.283333 1 0}

test checks-3.2 {removal, 0.02 ns: RESET_B held low rises after CLK and Q must hold 0} -body {
    set plan [checks::check_plan removal 1 1.0 0.02]
    list [edge_times $plan CLK] [edge_times $plan RESET_B] [lindex [dict get [dict get $plan waves] D] 0] \
         [format %.6f [dict get $plan stop]] [dict get $plan expected] [dict get $plan band]
} -result {1.141667 1.161667 1 3.203333 0 1}

test checks-3.3 {hold of a rising D starts from a 1 stored by a clock cycle} -body {
    set plan [checks::check_plan hold 1 1.0 0.0]
    list [lindex [dict get [dict get $plan waves] D] 0] [edge_times $plan CLK] [edge_times $plan D] \
         [dict get $plan expected] [dict get $plan band]
} -result {1 {1.100000 2.100000 4.141667} {3.100000 4.141667} 0 0}

test checks-3.4 {a low CLK pulse of 0.2 ns with D at 0 starts from a stored 1 and CLK high} -body {
    set plan [checks::pulse_plan CLK 0 0 0 0 1.0 0.2]
    list [edge_times $plan CLK] [edge_times $plan D] [format %.6f [dict get $plan stop]] \
         [dict get $plan expected] [dict get $plan band]
} -result {{1.100000 3.141667 3.341667} 2.100000 5.383333 0 0}

test checks-3.5 {edges that overlap are refused} -body {
    checks::pwl 1.8 {0 {{1.0 1 0.05} {1.05 0 0.05}}}
} -returnCodes error -match glob -result {*overlaps*}

test checks-3.6 {levels just inside and just past each band at 1.8 V} -body {
    lmap volts {0.18 0.1801 1.6199 1.62} {checks::logic 1.8 $volts}
} -result {0 -1 -1 1}

test checks-3.7 {Q that must hold 0 fails when its peak leaves the band} -body {
    set plan {expected 0 band 1}
    list [checks::passes 1.8 $plan {final 0.0 high 0.1801 low 0.0}] \
         [checks::passes 1.8 $plan {final 0.0 high 0.1799 low 0.0}]
} -result {0 1}

test checks-3.8 {Q that changes is judged by its final level only} -body {
    set plan {expected 1 band 0}
    list [checks::passes 1.8 $plan {final 1.62 high 1.8 low 0.0}] \
         [checks::passes 1.8 $plan {final 1.6199 high 1.8 low 0.0}]
} -result {1 0}

test checks-3.9 {a measurement line of a session is taken} -body {
    checks::screen ok [list "ngspice 3 -> meas tran final find v(q_dut) at=3n" \
                          "final               =  1.800000e+00" \
                          "Warning: Eta0 = -0.0286127 is negative." ""] \
        [list "meas tran final find v(q_dut) at=3n"]
} -result {final               =  1.800000e+00}

test checks-3.10 {an ngspice error line voids the command} -body {
    checks::screen ok [list "Error: no such vector as v(q)." " meas tran final find v(q) at=3n failed!"] {}
} -returnCodes error -match glob -result {ngspice: Error: no such vector*}

test checks-3.11 {a warning that is not known voids the command} -body {
    checks::screen ok [list "Warning: singular matrix:  check node q_dut"] {}
} -returnCodes error -match glob -result {*singular matrix*}

test checks-3.12 {a session that ends before the marker voids the command} -body {
    checks::screen ended [list "final = 1.8"] {}
} -returnCodes error -match glob -result {*ended before the command finished*}

test checks-3.13 {a garbled measurement fails} -body {
    measure::values [checks::screen ok [list "final = 1.8O0000e+00"] {}] {final}
} -returnCodes error -match glob -result {*not a number*}

test checks-3.14 {a missing measurement fails} -body {
    measure::values [checks::screen ok [list "final = 1.8" "high = 1.8"] {}] {final high low}
} -returnCodes error -match glob -result {*no measurement low*}

# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

test checks-4.1 {the bisection ends at most 0.1 ps above the boundary} -body {
    set found [checks::bisect {step_trial 0.123456} -1.0 1.0 0.0001 24]
    list [expr {$found >= 0.123456}] [expr {$found - 0.123456 <= 0.0001}]
} -result {1 1}

# Halving 2 ns to 0.1 ps takes 15 trials, after the two ends.
test checks-4.2 {a search of 2 ns to 0.1 ps converges in 17 trials} -body {
    format %.4f [checks::bisect {step_trial 0.5} -1.0 1.0 0.0001 17]
} -result 0.5000

test checks-4.3 {the same search fails with a limit of 16 trials} -body {
    checks::bisect {step_trial 0.5} -1.0 1.0 0.0001 16
} -returnCodes error -match glob -result {*does not converge in 16 trials*}

test checks-4.4 {a trial that passes at the failing end fails} -body {
    checks::bisect {step_trial -2.0} -1.0 1.0 0.0001 24
} -returnCodes error -match glob -result {*passes at the failing end*}

test checks-4.5 {a trial that fails at the passing end fails} -body {
    checks::bisect {step_trial 2.0} -1.0 1.0 0.0001 24
} -returnCodes error -match glob -result {*fails at the passing end*}

test checks-4.6 {a trial that returns no bit fails} -body {
    checks::bisect {format maybe} -1.0 1.0 0.0001 24
} -returnCodes error -match glob -result {*returned 'maybe'*}

# ----------------------------------------------------------------------------
# The script on made-up cells
# ----------------------------------------------------------------------------

# Hand calculation in tests/cases/checks/README. A 0.5 ps step lets each
# bridge fire up to 0.5 ps late, and the bisection returns its passing end
# up to 0.1 ps late, so a figure may be off by 0.6 ps.
set ideal_expected {
    settle_ps              700
    q90_ps                 271
    setup_rise_ps           88
    setup_fall_ps          108
    hold_rise_ps           -48
    hold_fall_ps           -28
    recovery_ps             10
    removal_ps              50
    clk_high_d1_ps         150
    clk_high_d0_ps         150
    clk_low_d1_ps          250
    clk_low_d0_ps          250
    reset_b_low_clk1_d1_ps 300
    reset_b_low_clk1_d0_ps 300
    reset_b_low_clk0_d1_ps 300
    reset_b_low_clk0_d0_ps 300
    clk_high_ps            150
    clk_low_ps             250
    reset_b_low_ps         300
}

test checks-5.1 {every figure of the ideal flop is its hand calculation within 0.6 ps} -body {
    lassign [run_script [file join $scratch ideal] -models [file join $cases nomodels.lib] -step 0.5 \
                 [file join $cases ideal_dffr.spice] ideal_dffr tt_025C_1v80] code output errors
    set misses {}
    dict for {name expected} $ideal_expected {
        set value [printed $output $name]
        if {abs($value - $expected) > 0.6} {
            lappend misses "$name $value, not $expected"
        }
    }
    list $code $misses $errors
} -result {0 {} {}}

test checks-5.2 {a CLK high pulse that passes at its ramp stops the script without figures} -body {
    set text [read_file [file join $cases ideal_dffr.spice]]
    set changed [string map {"high_filter  d_buffer(rise_delay=150e-12 fall_delay=150e-12)"
                             "high_filter  d_buffer(rise_delay=1e-12 fall_delay=1e-12)"} $text]
    if {$changed eq $text} { error "no high_filter model in ideal_dffr.spice" }
    set unfiltered [write_file [file join $scratch unfiltered.spice] $changed]
    lassign [run_script [file join $scratch unfiltered] -models [file join $cases nomodels.lib] \
                 $unfiltered ideal_dffr tt_025C_1v80] code output errors
    list $code [string match "*clk_high_d?_ps*passes at the failing end*" $errors] $output
} -result {1 1 {}}

test checks-5.3 {a netlist that ngspice cannot load stops the script without figures} -body {
    lassign [run_script [file join $scratch broken] -models [file join $cases nomodels.lib] \
                 [file join $cases broken_dffr.spice] broken_dffr tt_025C_1v80] code output errors
    list $code [string match "*ngspice:*" $errors] $output
} -result {1 1 {}}

test checks-5.4 {a Q that never rises fails the settling run without figures} -body {
    lassign [run_script [file join $scratch stuck] -models [file join $cases nomodels.lib] \
                 [file join $cases stuck_dffr.spice] stuck_dffr tt_025C_1v80] code output errors
    list $code [string match "*session 1: ngspice:*q90*failed*" $errors] $output
} -result {1 1 {}}

test checks-5.5 {a missing model library stops the script} -body {
    lassign [run_script [file join $scratch nokit] -models [file join $scratch nokit sky130.lib.spice] \
                 $netlist $cell tt_025C_1v80] code output errors
    list $code [string match "*no model library*" $errors] $output
} -result {1 1 {}}

test checks-5.6 {an unknown corner stops the script} -body {
    lassign [run_script [file join $scratch corner] $netlist $cell nocorner] code output errors
    list $code [string match "*unknown corner 'nocorner'*" $errors] $output
} -result {1 1 {}}

test checks-5.7 {more than four ngspice processes are refused} -body {
    lassign [run_script [file join $scratch jobs] -jobs 5 $netlist $cell tt_025C_1v80] code output errors
    list $code [string match "*job count '5' is not from 1 to 4*" $errors] $output
} -result {1 1 {}}

test checks-5.8 {a netlist without the named cell stops the script} -body {
    lassign [run_script [file join $scratch other] -models [file join $cases nomodels.lib] \
                 [file join $cases stuck_dffr.spice] ideal_dffr tt_025C_1v80] code output errors
    list $code [string match "*has no subcircuit ideal_dffr*" $errors] $output
} -result {1 1 {}}

# ----------------------------------------------------------------------------
# gums_dffr_1 against the committed Liberty
# ----------------------------------------------------------------------------

# The corners run one after the other, each with four ngspice processes.
set corner_runs [dict create]
foreach corner $corners {
    dict set corner_runs $corner [run_script [file join $scratch $corner] -models $models \
                                      $netlist $cell $corner]
}

proc row {corner figure} {
    global root cell corner_runs
    lassign [dict get $corner_runs $corner] code output errors
    if {$code != 0} {
        error "the script failed: [string trim $errors]"
    }
    set simulated [printed $output $figure]
    set library [gums::liberty_read [file join $root lib gums__$corner.lib]]
    lassign [checks::compare $simulated [checks::liberty_value $library $cell $figure]] \
        simulated liberty tolerance verdict
    puts [format "%s %s: simulated %.2f ps, Liberty %.2f ps, tolerance %.2f ps" \
              $corner $figure $simulated $liberty $tolerance]
    if {$verdict eq "pass"} {
        return pass
    }
    return [format "fail: simulated %.2f ps, Liberty %.2f ps, tolerance %.2f ps" \
                $simulated $liberty $tolerance]
}

set number 0
foreach corner $corners {
    foreach figure $figures {
        test checks-6.[incr number] "$figure of $cell at $corner agrees with lib/gums__$corner.lib" \
            -body [list row $corner $figure] -result pass
    }
}

cleanupTests
file delete -force $scratch
