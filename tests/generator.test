# ----------------------------------------------------------------------------
# generator.test    Layout generator: build, pins, width refusal
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {rules sizing netlist devices tracks layout dff} {
    source [file join $root gums $part.tcl]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_generator_[pid]]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set pdk $env(PDK_ROOT)
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]

# Runs the cell build of a source tree in a fresh folder; returns
# {exit-code output folder}.
proc build_cell {tree cell} {
    global magicrc
    set out [file join [tcltest::temporaryDirectory] build_[incr ::builds]]
    file delete -force $out
    file mkdir $out
    set script [file join $tree scripts build_cell.tcl]
    set code [catch {
        exec env GUMS_CELL=$cell GUMS_OUT=$out \
            magic -dnull -noconsole -rcfile $magicrc $script 2>@1
    } output]
    return [list $code $output $out]
}

# li1 rectangles of a pin in a LEF file
proc pin_rects {lef pin} {
    set text [read [set handle [open $lef]]][close $handle]
    if {![regexp "PIN $pin\n(.*?)END $pin\n" $text -> body]} {
        error "no pin $pin"
    }
    set rects {}
    set layer ""
    foreach line [split $body \n] {
        if {[regexp {LAYER (\S+)} $line -> layer]} continue
        if {$layer eq "li1" && [regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    return $rects
}

# 1 when a 0.17 um square on a li1 track crossing fits in one of the rects
proc on_track_crossing {rects} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set i 0} {$i < 80} {incr i} {
            set x [expr {0.23 + 0.46 * $i}]
            if {$x - 0.085 < $x0 - 1e-6 || $x + 0.085 > $x1 + 1e-6} continue
            for {set j 0} {$j < 8} {incr j} {
                set y [expr {0.17 + 0.34 * $j}]
                if {$y - 0.085 >= $y0 - 1e-6 && $y + 0.085 <= $y1 + 1e-6} { return 1 }
            }
        }
    }
    return 0
}

# 1 when the router can land on the pin: the pin has met1 of its own, or a
# licon-sized via fits in one of its li1 rects with a met1 pad (0.29 by 0.23)
# that keeps 0.14 um from every other met1 shape of the LEF.
proc pin_accessible {lef pin} {
    set text [read [set handle [open $lef]]][close $handle]
    regexp "PIN $pin\n(.*?)END $pin\n" $text -> body
    if {[regexp {LAYER met1} $body]} { return 1 }
    set others {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {PIN (\S+)} $line -> name]} { set current $name }
        if {[regexp {^  OBS} $line]} { set current OBS }
        if {[regexp {LAYER (\S+)} $line -> layer]} continue
        if {$layer eq "met1" && [regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $line -> x0 y0 x1 y1]} {
            lappend others [list $x0 $y0 $x1 $y1]
        }
    }
    foreach rect [pin_rects $lef $pin] {
        lassign $rect x0 y0 x1 y1
        for {set x [expr {$x0 + 0.085}]} {$x <= $x1 - 0.085 + 1e-6} {set x [expr {$x + 0.005}]} {
            for {set y [expr {$y0 + 0.085}]} {$y <= $y1 - 0.085 + 1e-6} {set y [expr {$y + 0.005}]} {
                foreach {half_x half_y} {0.145 0.115 0.115 0.145} {
                    set clear 1
                    foreach other $others {
                        lassign $other ox0 oy0 ox1 oy1
                        set dx [expr {max($ox0 - ($x + $half_x), ($x - $half_x) - $ox1, 0)}]
                        set dy [expr {max($oy0 - ($y + $half_y), ($y - $half_y) - $oy1, 0)}]
                        if {hypot($dx, $dy) < 0.14 - 1e-6} { set clear 0; break }
                    }
                    if {$clear} { return 1 }
                }
            }
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Column positions and pin points
# ----------------------------------------------------------------------------

test generator-1.1 {a contact with a channel wire gets the wide half pitch} -body {
    set x [gums::dff::positions 0.28 {Z1 0.88 Z2 0.56 Z3 0.56}]
    list [format %.3f [expr {[dict get $x A1] - [dict get $x a0]}]] \
         [format %.3f [expr {[dict get $x a0] - [dict get $x A0]}]]
} -result {0.420 0.340}

test generator-1.2 {an empty slot spans its own width between contacts} -body {
    set x [gums::dff::positions 0.28 {Z1 0.88 Z2 0.56 Z3 0.56}]
    format %.3f [expr {[dict get $x K0] - [dict get $x A6]}]
} -result {0.880}

test generator-1.3 {a pin piece that holds a track crossing gives it} -body {
    gums::dff::pin_point 0.31 0.165 1.665 1.955
} -result {0.23 1.87}

test generator-1.4 {a pin piece just too far from any x track is refused} -body {
    gums::dff::pin_point 0.3105 0.165 1.665 1.955
} -returnCodes error -match glob -result {*no li1 x track*}

test generator-1.5 {a pin piece with no y track inside is refused} -body {
    gums::dff::pin_point 0.23 0.165 0.885 1.055
} -returnCodes error -match glob -result {*no li1 y track*}

test generator-1.6 {every empty slot can be aligned, and the result is on tracks} -body {
    set slots [gums::dff::align 0.28 {Z1 0.88 Z2 0.56 Z3 0.56}]
    set x [gums::dff::positions [dict get $slots start] $slots]
    set spots [gums::dff::pin_spots $x]
    set result {}
    foreach port {CLK D RESET_B} {
        lassign [dict get $spots $port] cx y0 y1 reach
        lappend result [llength [gums::dff::pin_point $cx $reach $y0 $y1]]
    }
    set result
} -result {2 2 2}

test generator-1.7 {lane L takes an nfet of 0.42 um and refuses one just wider} -body {
    list [gums::pad_room L n 0.42] [gums::pad_room L n 0.425]
} -result {1 0}

test generator-1.8 {lane H takes a pfet of 0.42 um and refuses one just wider} -body {
    list [gums::pad_room H p 0.42] [gums::pad_room H p 0.43]
} -result {1 0}

test generator-1.9 {lane C takes the output devices and refuses a pfet just wider} -body {
    list [gums::pad_room C n 0.61] [gums::pad_room C p 0.775] [gums::pad_room C p 0.78]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Magic builds
# ----------------------------------------------------------------------------

test generator-2.1 {gums_dffr_1 builds clean in Magic's own rule check} -body {
    lassign [build_cell $root gums_dffr_1] code output out
    set ::built $out
    list $code [regexp {gums: gums_dffr_1 width [0-9.]+ um, magic drc 0\M} $output]
} -result {0 1}

test generator-2.2 {the LEF cell is whole sites wide and one row high} -body {
    set text [read [set handle [open [file join $::built gums_dffr_1.lef]]]][close $handle]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height
    set sites [expr {$width / 0.46}]
    list [expr {abs($sites - round($sites)) < 1e-6}] $height
} -result {1 2.720}

foreach pin {CLK D RESET_B Q} {
    test generator-2.3.$pin "pin $pin holds a li1 track crossing" -body {
        on_track_crossing [pin_rects [file join $::built gums_dffr_1.lef] $pin]
    } -result 1
}

foreach pin {CLK D RESET_B Q} {
    test generator-2.5.$pin "pin $pin can be reached from met1" -body {
        pin_accessible [file join $::built gums_dffr_1.lef] $pin
    } -result 1
}

test generator-2.6 {a pin with met1 just too close above is caught by the access check} -body {
    set lef [file join [tcltest::temporaryDirectory] covered.lef]
    set handle [open $lef w]
    puts $handle "  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 1.000 1.000 1.330 1.170 ;\n    END\n  END A\n  OBS\n      LAYER met1 ;\n        RECT 0.000 1.335 3.000 1.565 ;\n  END"
    close $handle
    pin_accessible $lef A
} -result 0

test generator-2.7 {a pin beside a met1 wire, just far enough, is reachable} -body {
    set lef [file join [tcltest::temporaryDirectory] beside.lef]
    set handle [open $lef w]
    puts $handle "  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 1.000 1.000 1.330 1.170 ;\n    END\n  END A\n  OBS\n      LAYER met1 ;\n        RECT 0.000 1.345 3.000 1.575 ;\n  END"
    close $handle
    pin_accessible $lef A
} -result 1

test generator-2.4 {a pin rectangle off every track is caught by the crossing check} -body {
    on_track_crossing {{0.30 0.30 0.40 0.45}}
} -result 0

# A copy of the generator whose sizing table has one width changed
proc sized_tree {name pattern replacement} {
    global root
    set tree [file join [tcltest::temporaryDirectory] $name]
    file delete -force $tree
    file mkdir $tree
    file copy [file join $root gums] [file join $root scripts] $tree
    set sizing [file join $tree gums sizing.tcl]
    set text [read [set handle [open $sizing]]][close $handle]
    if {![regsub $pattern $text $replacement text]} {
        error "sizing table has no '$pattern'"
    }
    set handle [open $sizing w]
    puts -nonewline $handle $text
    close $handle
    return $tree
}

test generator-3.1 {a 0.36 um nfet in the sizing table stops the build} -body {
    set tree [sized_tree narrow_tree {min_n   0\.42} {min_n   0.36}]
    lassign [build_cell $tree gums_dffr_1] code output
    list $code [regexp {below the minimum 0.42 um} $output]
} -result {1 1}

test generator-3.2 {an nfet too wide for its poly contact lane stops the build} -body {
    set tree [sized_tree wide_tree {clk1_n  0\.42} {clk1_n  0.45}]
    lassign [build_cell $tree gums_dffr_1] code output
    list $code [regexp {column k0: MN_ckb \(0.45 um\) leaves no room} $output]
} -result {1 1}

foreach leftover [glob -nocomplain -directory $scratch *] { file delete -force $leftover }
cleanupTests
file delete -force $scratch
