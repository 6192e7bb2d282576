# ----------------------------------------------------------------------------
# function.test    gums_dffr_1 capture and reset after extraction
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set pdk $env(PDK_ROOT)
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_function_[pid]]
file delete -force $scratch
file mkdir $scratch

# Q is judged at 10 % of the rail from either side.
set low  0.18
set high 1.62

# Expected Q: D is captured at the rising edges of 5, 25 and 35 ns, and
# RESET_B is low from 62 to 66 ns while CLK rises at 65 ns.
set expected {q_9 1 q_24 1 q_29 0 q_39 1 q_61 1 q_63 0 q_68 0 q_74 0 q_79 1}

# The netlist is extracted from build/, which must be newer than every
# generator source, so that a stale layout is never judged.
proc check_fresh {{root ""}} {
    if {$root eq ""} { set root $::root }
    set layout [file join $root build gds gums_dffr_1.gds]
    if {![file exists $layout]} { error "no layout $layout; run make" }
    set built [file mtime $layout]
    set sources [list [file join $root scripts build_cell.tcl]]
    foreach part {rules sizing netlist devices tracks layout dff cdl} {
        lappend sources [file join $root gums $part.tcl]
    }
    foreach source $sources {
        if {![file exists $source]} continue
        if {[file mtime $source] > $built} {
            error "[file tail $source] is newer than build/gds/gums_dffr_1.gds; run make"
        }
    }
}

proc extract {} {
    global root
    check_fresh
    set netlist [file join $root build extracted gums_dffr_1.spice]
    exec sh -c "cd [list $root] && signoff extract signoff/gums.toml gums_dffr_1" 2>@1
    if {![file exists $netlist]} { error "no extracted netlist" }
    return $netlist
}

proc run_deck {netlist} {
    global root pdk scratch
    set text [read [set handle [open [file join $root tests cases dffr_function.sp]]]][close $handle]
    set text [string map [list @PDK_ROOT@ $pdk @NETLIST@ $netlist] $text]
    set deck [file join $scratch function.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set code [catch {exec ngspice -b $deck 2>@1} output]
    return $output
}

# Levels from ngspice's measure lines; every expected name must be there
# with a number, else the run counts as failed.
proc levels {output names} {
    global low high
    set result {}
    foreach name $names {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "no value for $name"
        }
        if {$value <= $low} {
            dict set result $name 0
        } elseif {$value >= $high} {
            dict set result $name 1
        } else {
            error "$name = $value V is neither level"
        }
    }
    return $result
}

test function-1.1 {capture of 1 and 0, asynchronous reset against a rising clock} -body {
    set output [run_deck [extract]]
    levels $output [dict keys $expected]
} -result $expected

test function-2.1 {a level just inside the low band reads 0} -body {
    levels "q_1 = 0.179" q_1
} -result {q_1 0}

test function-2.2 {a level just past the low band is refused} -body {
    levels "q_1 = 0.181" q_1
} -returnCodes error -match glob -result {*neither level*}

test function-2.3 {a level just past the high band is refused} -body {
    levels "q_1 = 1.619" q_1
} -returnCodes error -match glob -result {*neither level*}

test function-2.4 {a missing measurement fails} -body {
    levels "q_2 = 1.8" q_1
} -returnCodes error -match glob -result {*no value for q_1*}

test function-2.5 {a garbled measurement fails} -body {
    levels "q_1 = failed" q_1
} -returnCodes error -match glob -result {*no value for q_1*}

test function-2.6 {a missing netlist stops the simulation without levels} -body {
    set output [run_deck [file join $scratch missing.spice]]
    levels $output q_9
} -returnCodes error -match glob -result {*no value for q_9*}

test function-3.1 {a generator source newer than the layout stops the test} -body {
    set tree [file join $scratch stale]
    file mkdir [file join $tree build gds] [file join $tree gums] [file join $tree scripts]
    foreach path {build/gds/gums_dffr_1.gds scripts/build_cell.tcl gums/dff.tcl} {
        close [open [file join $tree $path] w]
    }
    file mtime [file join $tree scripts build_cell.tcl] [expr {[clock seconds] - 120}]
    file mtime [file join $tree build gds gums_dffr_1.gds] [expr {[clock seconds] - 60}]
    check_fresh $tree
} -returnCodes error -result {dff.tcl is newer than build/gds/gums_dffr_1.gds; run make}

test function-3.2 {a missing layout stops the test} -body {
    check_fresh [file join $scratch nothing]
} -returnCodes error -match glob -result {no layout */nothing/build/gds/gums_dffr_1.gds; run make}

cleanupTests
file delete -force $scratch
