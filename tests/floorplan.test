# ----------------------------------------------------------------------------
# floorplan.test    Finger count and width estimate of the device tables
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts floorplan.tcl]

set cases  [file join $root tests cases floorplan]
set script [file join $root scripts floorplan.tcl]
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set kit [floorplan::kit_packing [file join $library spice sky130_fd_sc_hd.spice] \
             [file join $library lef sky130_fd_sc_hd.lef] sky130_fd_sc_hd__dfrtp_1]
set spice [floorplan::read_text [file join $cases kit.spice]]

# COUNT devices of TYPE, each WIDTH wide.
proc devices {type count width} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [dict create name M$type$i type $type w $width]
    }
    return $list
}

proc run_script {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Kit packing
# ----------------------------------------------------------------------------

# dfrtp_1 is 9.2 um wide (its LEF SIZE) and holds 14 nfets of at most
# 0.65 um and 14 pfets of at most 1.0 um, each one finger: 9.2 / 14 um.
test floorplan-1.1 {dfrtp_1: widest fingers 0.65 and 1.0 um, 0.657 um a finger} -body {
    list [dict get $kit widest_n] [dict get $kit widest_p] [dict get $kit kit_fingers] \
         [format %.6f [dict get $kit pitch]]
} -result {0.65 1.0 14 0.657143}

test floorplan-1.2 {a made-up cell: the special nfet counts, 1.38 um over 2 fingers} -body {
    set packing [floorplan::kit_packing [file join $cases kit.spice] [file join $cases kit.lef] nokit_a]
    list [dict get $packing widest_n] [dict get $packing kit_fingers] [format %.3f [dict get $packing pitch]]
} -result {0.65 2 0.690}

test floorplan-1.3 {a device line without a width fails} -body {
    floorplan::kit_devices $spice nokit_garbled
} -returnCodes error -match glob -result {unreadable device line of nokit_garbled:*}

test floorplan-1.4 {a device of another model fails} -body {
    floorplan::kit_devices $spice nokit_unknown
} -returnCodes error -result {device of nokit_unknown has an unknown model sky130_fd_pr__nfet_g5v0d10v5}

test floorplan-1.5 {a subcircuit without .ends fails} -body {
    floorplan::kit_devices $spice nokit_open
} -returnCodes error -result {subcircuit nokit_open has no .ends}

test floorplan-1.6 {a missing subcircuit fails} -body {
    floorplan::kit_devices $spice nokit_none
} -returnCodes error -result {no subcircuit nokit_none}

test floorplan-1.7 {a SIZE that is no number fails} -body {
    floorplan::kit_packing [file join $cases kit.spice] [file join $cases kit.lef] nokit_garbled
} -returnCodes error -match glob -result {*kit.lef macro nokit_garbled has a bad SIZE line 'SIZE wide BY 2.720 ;'}

test floorplan-1.8 {a missing macro and a missing file fail} -body {
    list [catch {floorplan::kit_packing [file join $cases kit.spice] [file join $cases kit.lef] nokit_unknown} a] \
         [string match "*kit.lef holds 0 macros nokit_unknown, not one" $a] \
         [catch {floorplan::read_text [file join $cases nothere.spice]} b] [string match "no file *nothere.spice" $b]
} -result {1 1 1 1}

test floorplan-1.9 {a macro with two SIZE lines, and one never closed, fail} -body {
    list [catch {gums::lef_size [file join $cases kit.lef] nokit_twice} a] \
         [string match "*kit.lef macro nokit_twice has 2 SIZE lines, not one" $a] \
         [catch {gums::lef_size [file join $cases kit.lef] nokit_open} b] \
         [string match "*kit.lef macro nokit_open is never closed" $b]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Fingers and estimate
# ----------------------------------------------------------------------------

test floorplan-2.1 {0.65, 1.3, 1.31 and 0.42 um at 0.65 um are 1, 2, 3 and 1 fingers} -body {
    floorplan::fingers {0.65 1.3 1.31 0.42} 0.65
} -result 7

test floorplan-2.2 {a width that is no number fails} -body {
    floorplan::fingers {0.65 wide} 0.65
} -returnCodes error -result {device width 'wide' is not a positive number}

test floorplan-2.3 {the larger finger count sets the width, nfets or pfets} -body {
    set packing {widest_n 0.65 widest_p 1.0 pitch 0.5}
    list [dict get [floorplan::estimate [concat [devices n 3 0.42] [devices p 5 0.42]] $packing] width_um] \
         [dict get [floorplan::estimate [concat [devices n 5 0.42] [devices p 3 0.42]] $packing] width_um]
} -result {2.5 2.5}

# 41 fingers at 9.2 / 14 um are 26.94 um, 58.6 sites; 42 are 27.60 um, 60.
test floorplan-2.4 {41 nfet fingers fit 59 sites} -body {
    set figures [floorplan::estimate [devices n 41 0.42] $kit]
    floorplan::check $figures
    list [format %.2f [dict get $figures width_um]] [dict get $figures sites]
} -result {26.94 59}

test floorplan-2.5 {42 nfet fingers are refused} -body {
    floorplan::check [floorplan::estimate [devices n 42 0.42] $kit]
} -returnCodes error -result {the estimate of 27.60 um, 60 sites, is wider than 59 sites}

# ----------------------------------------------------------------------------
# The sense-amplifier table (S2)
# ----------------------------------------------------------------------------

# Counted from the circuit: 10 nfets and 10 pfets in the clock column, 4
# bridge and tail nfets, and 11 nfets and 7 pfets a rail. stl_n (1.3 um)
# is two nfet fingers, and the four output NOR2 pfets (4.0 um) four each:
# 37 nfet and 36 pfet fingers, 37 x 9.2 / 14 = 24.31 um, 53 sites.
test floorplan-3.1 {gums_wddlff_1 sabl: 60 devices, 37 nfet fingers, 53 sites} -body {
    lassign [run_script gums_wddlff_1 sabl] code output
    list $code [regexp -all -inline -line {^\w+ = \S+$} $output]
} -result {0 {{devices = 60} {nfets = 36} {pfets = 24} {n_fingers = 37} {p_fingers = 36} {width_um = 24.31} {sites = 53}}}

test floorplan-3.2 {the drawn table of 106 devices is refused at 85 sites} -body {
    run_script gums_wddlff_1
} -match glob -result {1 {*floorplan: the estimate of 38.77 um, 85 sites, is wider than 59 sites*}}

test floorplan-3.3 {gums_dffr_1 estimates as wide as dfrtp_1, 20 sites} -body {
    lassign [run_script gums_dffr_1] code output
    list $code [regexp -inline -line {^sites = \d+$} $output]
} -result {0 {{sites = 20}}}

test floorplan-3.4 {no cell fails} -body {
    run_script
} -match glob -result {1 {*usage:*}}

cleanupTests
