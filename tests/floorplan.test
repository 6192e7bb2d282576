# ----------------------------------------------------------------------------
# floorplan.test    Column count and width estimate of the device tables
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

# COUNT devices of TYPE, each WIDTH wide, each on a gate of its own.
proc devices {type count width} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [dict create name M$type$i type $type g g$type$i w $width]
    }
    return $list
}

proc device {name type gate width {drain x} {source y}} {
    dict create name $name type $type g $gate d $drain s $source w $width
}

proc run_script {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Kit packing
# ----------------------------------------------------------------------------

# dfrtp_1 is 9.2 um wide (its LEF SIZE) and holds 14 nfets of at most
# 0.65 um and 14 pfets of at most 1.0 um, each one finger. Its gates are
# CLK (1 nfet, 1 pfet), the clock inverters' outputs (3 and 3, 2 and 2),
# RESET_B (2 and 2), D and four inner nets (1 and 1 each): every nfet has a
# pfet of its own gate, so 14 columns, 9.2 / 14 um each.
test floorplan-1.1 {dfrtp_1: widest fingers 0.65 and 1.0 um, 0.657 um a column} -body {
    list [dict get $kit widest_n] [dict get $kit widest_p] [dict get $kit kit_columns] \
         [format %.6f [dict get $kit pitch]]
} -result {0.65 1.0 14 0.657143}

test floorplan-1.2 {a made-up cell: the special nfet counts, 1.38 um over 2 columns} -body {
    set packing [floorplan::kit_packing [file join $cases kit.spice] [file join $cases kit.lef] nokit_a]
    list [dict get $packing widest_n] [dict get $packing kit_columns] [format %.3f [dict get $packing pitch]]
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

test floorplan-2.3 {the larger finger count sets the width when every finger stacks} -body {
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

# Two fingers of different gates stack when they are 1.355 um wide
# together: the rows reach from 0.145 to 2.575 um, less 0.19 + 0.235 um
# around the two poly contacts, 0.17 um of cut and 0.48 um between them.
test floorplan-2.6 {0.935 and 0.42 um stack, 0.94 and 0.42 um do not, one gate always does} -body {
    list [floorplan::stacks {a g 0.42 n} {b h 0.935 p}] [floorplan::stacks {a g 0.42 n} {b h 0.94 p}] \
         [floorplan::stacks {a g 0.65 n} {b g 1.0 p}] [format %.3f [floorplan::stack_limit]]
} -result {1 0 1 1.355}

# n1 (0.65, gate a) stacks under p1 (0.42, gate b) or p2 (1.0, gate a); n2
# (0.65, gate c) only under p1. Giving p1 to n1 first leaves n2 alone; the
# matching moves n1 to p2: two columns in either order of the pfets.
test floorplan-2.7 {the matching finds two columns where a first pick finds three} -body {
    set n [list [device n1 n a 0.65] [device n2 n c 0.65]]
    set p1 [device p1 p b 0.42]
    set p2 [device p2 p a 1.0]
    list [floorplan::columns [concat $n [list $p1 $p2]] 0.65 1.0] \
         [floorplan::columns [concat $n [list $p2 $p1]] 0.65 1.0] \
         [floorplan::columns [concat [lreverse $n] [list $p1 $p2]] 0.65 1.0]
} -result {2 2 2}

# A 2.0 um pfet at 1.0 um is two fingers that stack over none of three 0.42
# um nfets of other gates (1.42 um): five columns. Folded at 0.935 um it is
# three fingers of 0.667 um, each over one nfet: three.
test floorplan-2.8 {pfets fold narrower where that saves columns} -body {
    set list [concat [list [device p1 p a 2.0]] [devices n 3 0.42]]
    list [floorplan::column_count $list 0.65 1.0] [floorplan::column_count $list 0.65 0.935] \
         [floorplan::columns $list 0.65 1.0]
} -result {5 3 3}

test floorplan-2.9 {a fold stops at the 0.42 um minimum: 0.80 um at 0.5 um stays one finger} -body {
    list [llength [floorplan::fold [device p1 p a 0.80] 0.5]] \
         [llength [floorplan::fold [device p1 p a 0.84] 0.5]]
} -result {1 2}

test floorplan-2.10 {a device of no known type fails} -body {
    floorplan::columns [list [device q1 q a 0.42]] 0.65 1.0
} -returnCodes error -result {device q1 has an unknown type 'q'}

# ----------------------------------------------------------------------------
# Clock column between the rail halves
# ----------------------------------------------------------------------------

# The made-up rails: x_t and x_f are cross-coupled (nets a and b), y_t and
# y_f share the clock CK with the column's z, which alone drives e; the
# supplies never count. Three nets join the halves.
test floorplan-2.11 {nets that join the two halves cross the column, supplies do not} -body {
    floorplan::crossings [list [device x_t n b 0.42 a VGND] [device x_f n a 0.42 b VGND] \
                              [device y_t p CK 0.42 VPWR VPWR] [device y_f p CK 0.42 VPWR VPWR] \
                              [device z n CK 0.42 e VGND] [device w_t n VPWR 0.42 e VGND]]
} -result {CK a b}

test floorplan-2.12 {six met1 tracks between the rails and one li1 lane} -body {
    floorplan::tracks
} -result 7

test floorplan-2.13 {seven crossings pass, eight are refused} -body {
    set figures {sites 40 width_um 18.4 crossings 7 tracks 7}
    floorplan::check $figures
    dict set figures crossings 8
    floorplan::check $figures
} -returnCodes error -result {8 nets cross a clock column between the halves, which has 7 tracks}

test floorplan-2.14 {a table that is too wide and too crossed gives both reasons} -body {
    floorplan::check {sites 60 width_um 27.6 crossings 8 tracks 7}
} -returnCodes error -result {the estimate of 27.60 um, 60 sites, is wider than 59 sites; 8 nets cross a clock column between the halves, which has 7 tracks}

# ----------------------------------------------------------------------------
# The sense-amplifier table (S2)
# ----------------------------------------------------------------------------

# Counted from the circuit: 10 nfets and 10 pfets in the clock column, 4
# bridge and tail nfets, and 11 nfets and 7 pfets a rail. stl_n (1.3 um) is
# two nfet fingers: 37. At 1.0 um the four NOR2 pfets (3.0 um) are three
# fingers each: 32 pfet fingers. Folded at 0.935 um they are four fingers
# of 0.75 um (16), spre_p two of 0.5 um a rail (4), and the rest one each:
# cks_p 0.80, ckb_p and ckm_p 0.64 (3), and 14 of 0.42 um, 38 in all. The
# 18 nfet fingers of 0.64 and 0.65 um stack under the 21 pfet fingers of
# 0.64 um and less, the 19 of 0.42 and 0.50 um under any other, so every
# nfet has a column: 38 columns, 38 x 9.2 / 14 = 24.97 um, 55 sites.
# Nine nets join the rails: the cross-coupled stage nodes mb_t, mb_f, sb_t
# and sb_f, the tails mtl and stl, and CKM, CKS and RST from the column.
test floorplan-3.1 {gums_wddlff_1 sabl: 38 columns, 55 sites, refused for 9 nets across the column} -body {
    lassign [run_script gums_wddlff_1 sabl] code output
    list $code [regexp -all -inline -line {^\w+ = \S+$} $output] \
         [regexp -inline -line {^# nets across.*$} $output] [regexp -inline -line {^floorplan:.*$} $output]
} -result {1 {{devices = 60} {nfets = 36} {pfets = 24} {n_fingers = 37} {p_fingers = 32} {columns = 38} {width_um = 24.97} {sites = 55} {crossings = 9} {tracks = 7}} {{# nets across a clock column between the halves: CKM CKS RST mb_f mb_t mtl sb_f sb_t stl}} {{floorplan: 9 nets cross a clock column between the halves, which has 7 tracks}}}

# The drawn table carries five clock nets over its column on the met1 rows
# R0, R1, R3, R4 and R5 of gums/wddlff.tcl: RST, CKD3, CKD1, P0B and CK.
test floorplan-3.2 {the drawn table of 106 devices is refused at 85 sites, its 5 crossings fit} -body {
    lassign [run_script gums_wddlff_1] code output
    list $code [regexp -inline -line {^# nets across.*$} $output] [regexp -inline -line {^floorplan:.*$} $output]
} -result {1 {{# nets across a clock column between the halves: CK CKD1 CKD3 P0B RST}} {{floorplan: the estimate of 38.77 um, 85 sites, is wider than 59 sites}}}

# The three stage blocks, counted apart. Clock: ten inverter and NAND2
# columns, each nfet under the pfet of its gate. Master: 14 nfets (mx, min,
# mrs, mkp, mrp and mo a rail, the bridge and the tail) and 6 pfets of
# 0.42 um that each stack over one of them: 14. Slave and output, pfets at
# 1.0 um: spre_r over a finger of the tail (CKS), oq_p_r over oq_n_r and
# over the other rail's sx_n (sb_r), or_p_r over or_n_r (RST), and sx_p_r
# (0.42 um) over sin_r, 10 columns; skp_t, skp_f and the bridge alone, 3;
# the other 6 NOR2 fingers alone: 19. Folded at 0.935 um the block has 22
# pfet fingers, so 19 stands: 43 columns, 43 x 9.2 / 14 = 28.25 um.
proc stage_block {name} {
    if {[regexp {^M[NP]_(rst|ckb|ck|c1|c2|cks|c4|c5|ckmb|ckmd)$} $name]} { return clock }
    if {[regexp {^M[NP]_(mpre|mx|min|mrs|mkp|mrp|mo)_[tf]$|^MN_(mbr|mtl)$} $name]} { return master }
    return slave
}

test floorplan-3.5 {three stage blocks need 10, 14 and 19 columns, 62 sites} -body {
    set table [gums::netlist gums_wddlff_1 sabl]
    set counts {}
    foreach block {clock master slave} {
        set part {}
        foreach device $table {
            if {[stage_block [dict get $device name]] eq $block} { lappend part $device }
        }
        lappend counts [floorplan::columns $part [dict get $kit widest_n] [dict get $kit widest_p]]
    }
    set total [tcl::mathop::+ {*}$counts]
    list {*}$counts [expr {int(ceil($total * [dict get $kit pitch] / 0.46 - 1e-9))}]
} -result {10 14 19 62}

# gums_dffr_1 has the 14 nfets and 14 pfets of dfrtp_1's circuit, each over
# the other of its gate, and its 1.70 um output pfet is two fingers of 0.85
# um: 15 columns, 15 x 9.2 / 14 = 9.86 um, 21.4 sites.
test floorplan-3.3 {gums_dffr_1 estimates one column wider than dfrtp_1, 22 sites} -body {
    lassign [run_script gums_dffr_1] code output
    list $code [regexp -inline -line {^columns = \d+$} $output] [regexp -inline -line {^sites = \d+$} $output]
} -result {0 {{columns = 15}} {{sites = 22}}}

test floorplan-3.4 {no cell fails} -body {
    run_script
} -match glob -result {1 {*usage:*}}

cleanupTests
