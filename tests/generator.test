# ----------------------------------------------------------------------------
# generator.test    Layout generator: build, pins, width refusal
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {rules sizing netlist devices tracks layout dff wddlff} {
    source [file join $root gums $part.tcl]
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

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

# met1 rectangles of a LEF: a dict from pin name (or OBS) to its rects
proc met1_rects {lef} {
    set text [read [set handle [open $lef]]][close $handle]
    set shapes [dict create]
    set owner ""
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN (\S+)} $line -> name]} { set owner $name }
        if {[regexp {^\s*OBS} $line]} { set owner OBS }
        if {[regexp {LAYER (\S+)} $line -> layer]} continue
        if {$layer eq "met1" && [regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $owner [list $x0 $y0 $x1 $y1]
        }
    }
    return $shapes
}

proc inside {x0 y0 x1 y1 rects} {
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        if {$x0 >= $rx0 - 1e-6 && $y0 >= $ry0 - 1e-6 && $x1 <= $rx1 + 1e-6 && $y1 <= $ry1 + 1e-6} {
            return 1
        }
    }
    return 0
}

proc clear_of {x0 y0 x1 y1 rects} {
    foreach rect $rects {
        lassign $rect ox0 oy0 ox1 oy1
        set dx [expr {max($ox0 - $x1, $x0 - $ox1, 0)}]
        set dy [expr {max($oy0 - $y1, $y0 - $oy1, 0)}]
        if {hypot($dx, $dy) < 0.14 - 1e-6} { return 0 }
    }
    return 1
}

# 1 when the rectangle is covered by the union of RECTS, which must not
# overlap one another, as Magic's LEF rectangles do not
proc covered {x0 y0 x1 y1 rects} {
    set area 0.0
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        set w [expr {min($x1, $rx1) - max($x0, $rx0)}]
        set h [expr {min($y1, $ry1) - max($y0, $ry0)}]
        if {$w > 0 && $h > 0} { set area [expr {$area + $w * $h}] }
    }
    return [expr {$area >= ($x1 - $x0) * ($y1 - $y0) - 1e-9}]
}

# On-track access points of a pin: li1 grid x (0.23 + 0.46i) on a met1
# track y (0.17 + 0.34k) where an mcon fits in the pin's li1 (which may be
# split into several rectangles), or the pin's own met1 holds a via pad,
# and a met1 pad of 0.29 by 0.23, in either direction, keeps 0.14 um from
# the met1 of every other net. The grid runs over 200 sites.
proc access_points {lef pin} {
    set li [pin_rects $lef $pin]
    set metal [met1_rects $lef]
    set own [expr {[dict exists $metal $pin] ? [dict get $metal $pin] : {}}]
    set others {}
    dict for {owner rects} $metal {
        if {$owner ne $pin} { lappend others {*}$rects }
    }
    set points {}
    for {set i 0} {$i < 200} {incr i} {
        set x [expr {0.23 + 0.46 * $i}]
        for {set k 0} {$k < 9} {incr k} {
            set y [expr {0.17 + 0.34 * $k}]
            set landed [covered [expr {$x - 0.085}] [expr {$y - 0.085}] \
                            [expr {$x + 0.085}] [expr {$y + 0.085}] $li]
            foreach {half_x half_y} {0.145 0.115 0.115 0.145} {
                set pad [list [expr {$x - $half_x}] [expr {$y - $half_y}] \
                             [expr {$x + $half_x}] [expr {$y + $half_y}]]
                if {!$landed && ![inside {*}$pad $own]} continue
                if {[clear_of {*}$pad $others]} {
                    lappend points [list [format %.2f $x] [format %.2f $y]]
                    break
                }
            }
        }
    }
    return $points
}

# A LEF of one pin A on li1 and one met1 obstruction, for the access cases
proc access_lef {name pin_rect obs_rect} {
    set lef [file join [tcltest::temporaryDirectory] $name.lef]
    set handle [open $lef w]
    puts $handle "  PIN A\n    PORT\n      LAYER li1 ;\n        RECT $pin_rect ;\n    END\n  END A\n  OBS\n      LAYER met1 ;\n        RECT $obs_rect ;\n  END"
    close $handle
    return $lef
}

# ----------------------------------------------------------------------------
# Column positions and pin points
# ----------------------------------------------------------------------------

test generator-1.1 {a contact with a channel wire gets the wide half pitch} -body {
    set x [gums::dff::positions 0.28 {Z0 0.56 Z1 0.88 Z2 0.56 Z3 0.56}]
    list [format %.3f [expr {[dict get $x A1] - [dict get $x a0]}]] \
         [format %.3f [expr {[dict get $x a0] - [dict get $x A0]}]]
} -result {0.420 0.340}

test generator-1.2 {an empty slot spans its own width between contacts} -body {
    set x [gums::dff::positions 0.28 {Z0 0.56 Z1 0.88 Z2 0.56 Z3 0.56}]
    format %.3f [expr {[dict get $x K0] - [dict get $x A7]}]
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
    set slots [gums::dff::align 0.28 {Z0 0.56 Z1 0.88 Z2 0.56 Z3 0.56}]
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

test generator-1.10 {the n row takes 0.615 um under the nsdm edge and refuses 0.62} -body {
    list [gums::row_room n 0.615] [gums::row_room n 0.62]
} -result {1 0}

# The psdm edge at 1.355 um would allow 0.965 um, but the n-well edge at
# 1.305 um must enclose the diffusion by 0.18 um (diff/tap.8).
test generator-1.11 {the p row takes 0.96 um inside the n-well edge and refuses 0.965} -body {
    list [gums::row_room p 0.96] [gums::row_room p 0.965]
} -result {1 0}

# 1.35 um in two fingers of whole hundredths: 0.68 and 0.67 um; 1.70 um
# in two of 0.85 um; a device without fingers keeps its width.
test generator-1.13 {the output pfet splits into two fingers on the 0.01 um grid} -body {
    set saved $gums::sizing
    set result {}
    foreach width {1.35 1.70} {
        dict set gums::sizing gums_dffr_1 out_p $width
        lappend result [lindex [gums::dff::part gums_dffr_1 MP_q:1/2] 2] \
                       [lindex [gums::dff::part gums_dffr_1 MP_q:2/2] 2]
    }
    set gums::sizing $saved
    lappend result [gums::dff::part gums_dffr_1 MN_q]
} -result {0.68 0.67 0.85 0.85 {MN_q n 0.61}}

test generator-1.12 {lane O takes a 0.61 um nfet and a 0.96 um pfet finger, no wider} -body {
    list [gums::pad_room O n 0.61] [gums::pad_room O n 0.615] \
         [gums::pad_room O p 0.96] [gums::pad_room O p 0.97]
} -result {1 0 1 0}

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
    test generator-2.5.$pin "pin $pin offers two on-track access points" -body {
        expr {[llength [access_points [file join $::built gums_dffr_1.lef] $pin]] >= 2}
    } -result 1
}

test generator-2.6 {a pad 0.139 um from met1 is no access point, one 0.14 um away is} -body {
    # The crossing (1.15, 1.19) has its pad top at 1.305 in the 0.23 direction.
    list [access_points [access_lef near {1.065 1.105 1.235 1.275} {0.0 1.444 3.0 1.674}] A] \
         [access_points [access_lef far  {1.065 1.105 1.235 1.275} {0.0 1.445 3.0 1.675}] A]
} -result {{} {{1.15 1.19}}}

test generator-2.7 {a li1 piece that misses the track x by 5 nm offers no point} -body {
    access_points [access_lef off {1.07 1.105 1.24 1.275} {0.0 2.0 3.0 2.23}] A
} -result {}

test generator-2.8 {a piece over two crossings, one of them covered, offers the other} -body {
    access_points [access_lef two {1.065 1.105 1.235 1.615} {1.0 1.6 3.0 1.83}] A
} -result {{1.15 1.19}}

test generator-2.9 {met1 of the pin itself holds access points and blocks nothing} -body {
    set lef [file join [tcltest::temporaryDirectory] own.lef]
    set handle [open $lef w]
    puts $handle "  PIN A\n    PORT\n      LAYER met1 ;\n        RECT 0.9 2.095 1.9 2.325 ;\n    END\n  END A"
    close $handle
    access_points $lef A
} -result {{1.15 2.21} {1.61 2.21}}

test generator-2.4 {a pin rectangle off every track is caught by the crossing check} -body {
    on_track_crossing {{0.30 0.30 0.40 0.45}}
} -result 0

# ----------------------------------------------------------------------------
# Dual-rail register
# ----------------------------------------------------------------------------

test generator-5.1 {gums_wddlff_1 builds clean in Magic's own rule check} -body {
    lassign [build_cell $root gums_wddlff_1] code output out
    set ::wddlff $out
    list $code [regexp {gums: gums_wddlff_1 width [0-9.]+ um, magic drc 0\M} $output]
} -result {0 1}

test generator-5.2 {the register's LEF cell is whole sites wide and one row high} -body {
    set text [read [set handle [open [file join $::wddlff gums_wddlff_1.lef]]]][close $handle]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height
    set sites [expr {$width / 0.46}]
    list [expr {abs($sites - round($sites)) < 1e-6}] $height
} -result {1 2.720}

foreach pin {CLK D D_N RESET_B Q Q_N} {
    test generator-5.3.$pin "pin $pin of the register offers two on-track access points" -body {
        expr {[llength [access_points [file join $::wddlff gums_wddlff_1.lef] $pin]] >= 2}
    } -result 1
}

# The access points of the false rail's pins are those of the true rail's,
# mirrored about the centre line of the cell.
proc mirrored_points {lef pin width} {
    lsort [lmap point [access_points $lef $pin] {
        lassign $point x y
        list [format %.2f [expr {$width - $x}]] $y
    }]
}

test generator-5.4 {D_N and Q_N have the access points of D and Q, mirrored} -body {
    set lef [file join $::wddlff gums_wddlff_1.lef]
    set width [dict get [gums::wddlff::align] width]
    list [expr {[mirrored_points $lef D $width] eq [lsort [access_points $lef D_N]]}] \
         [expr {[mirrored_points $lef Q $width] eq [lsort [access_points $lef Q_N]]}]
} -result {1 1}

test generator-5.5 {CLK and RESET_B sit in the clock column} -body {
    set lef [file join $::wddlff gums_wddlff_1.lef]
    set plan [gums::wddlff::align]
    set x0 [dict get $plan x0]
    set x1 [expr {$x0 + [dict get $plan cw]}]
    lmap pin {CLK RESET_B} {
        set inside 1
        foreach point [access_points $lef $pin] {
            if {[lindex $point 0] <= $x0 || [lindex $point 0] >= $x1} { set inside 0 }
        }
        set inside
    }
} -result {1 1}

# Area of every drawn layer that the two halves do not share, in um2
proc half_difference {gds left right} {
    global python root
    set script [file join $root tests cases generator halves.py]
    set result {}
    foreach line [split [string trim [exec $python $script $gds gums_wddlff_1 $left $right]] \n] {
        lappend result {*}$line
    }
    return $result
}

test generator-5.6 {the halves are mirror images in every drawn layer} -body {
    set plan [gums::wddlff::align]
    set x0 [dict get $plan x0]
    half_difference [file join $::wddlff gums_wddlff_1.gds] $x0 [expr {$x0 + [dict get $plan cw]}]
} -result {diff 0.0000 tap 0.0000 poly 0.0000 licon 0.0000 li1 0.0000 mcon 0.0000 met1 0.0000}

test generator-5.7 {the same check reaching into the column, whose edges differ, finds them} -body {
    set plan [gums::wddlff::align]
    set x0 [expr {[dict get $plan x0] + 0.73}]
    set different {}
    dict for {layer area} [half_difference [file join $::wddlff gums_wddlff_1.gds] $x0 \
                               [expr {[dict get $plan x0] + [dict get $plan cw] - 0.73}]] {
        if {$area > 0} { lappend different $layer }
    }
    set different
} -result {li1 mcon met1}

test generator-5.8 {the alignment puts D, Q, CLK and RESET_B on the li1 x grid} -body {
    set plan [gums::wddlff::align]
    set x0 [dict get $plan x0]
    set cw [dict get $plan cw]
    lassign [gums::wddlff::half_plan [list zD [dict get $plan zD]]] - hat
    lassign [gums::wddlff::column_plan [list $gums::wddlff::align_slot [dict get $plan slot]] \
                 [dict get $plan start]] - cat
    lmap x [list [expr {$x0 - [dict get $hat C2]}] [expr {$x0 + $cw + [dict get $hat C2]}] \
                 [expr {$x0 - [dict get $hat E3]}] [expr {$x0 + $cw + [dict get $hat E3]}] \
                 [expr {$x0 + [dict get $cat gK0]}] [expr {$x0 + [dict get $cat gK2]}]] {
        gums::on_track $x 0.23 0.46
    }
} -result {1 1 1 1 1 1}

# ----------------------------------------------------------------------------
# Standard cell marker
# ----------------------------------------------------------------------------

# Box of areaid.standardc in um, or the checker's refusal as an error
proc standardc {gds cell} {
    global python root
    exec $python [file join $root tests cases generator standardc.py] $gds $cell 2>@1
}

# A stand-in GDS written from a case description of tests/cases/generator
proc case_gds {name} {
    global python root
    set gds [file join [tcltest::temporaryDirectory] $name.gds]
    exec $python [file join $root tests cases read_template write_gds.py] \
        [file join $root tests cases generator $name.txt] $gds
    return $gds
}

test generator-6.1 {areaid.standardc of gums_dffr_1 is its boundary, 33 sites by one row} -body {
    standardc [file join $::built gums_dffr_1.gds] gums_dffr_1
} -result {0.000 0.000 15.180 2.720}

test generator-6.2 {areaid.standardc of gums_wddlff_1 is its boundary, 133 sites by one row} -body {
    standardc [file join $::wddlff gums_wddlff_1.gds] gums_wddlff_1
} -result {0.000 0.000 61.180 2.720}

test generator-6.3 {a marker in two boxes that meet covers the boundary} -body {
    standardc [case_gds standardc_exact] gums_case
} -result {0.000 0.000 13.800 2.720}

test generator-6.4 {a cell without the marker is refused} -body {
    standardc [case_gds standardc_missing] gums_case
} -returnCodes error -match glob -result {*gums_case has no areaid.standardc (81/4)*}

test generator-6.5 {a marker 1 nm short of the boundary is refused} -body {
    standardc [case_gds standardc_short] gums_case
} -returnCodes error -match glob -result {*leaves 0.002720 um2 of the boundary uncovered and reaches 0.000000 um2 past it*}

test generator-6.6 {a marker 1 nm past the boundary is refused} -body {
    standardc [case_gds standardc_over] gums_case
} -returnCodes error -match glob -result {*leaves 0.000000 um2 of the boundary uncovered and reaches 0.013800 um2 past it*}

test generator-6.7 {a cell without a boundary is refused} -body {
    standardc [case_gds standardc_no_boundary] gums_case
} -returnCodes error -match glob -result {*gums_case has no prBoundary (235/4)*}

test generator-6.8 {a missing file, a text file and a missing cell are refused} -body {
    set text [file join [tcltest::temporaryDirectory] text.gds]
    set handle [open $text w]
    puts $handle "not a stream"
    close $handle
    lmap {gds cell} [list [file join [tcltest::temporaryDirectory] nokit.gds] gums_case \
                         $text gums_case [case_gds standardc_exact] gums_other] {
        list [catch {standardc $gds $cell} message] [regexp {^standardc: } $message]
    }
} -result {{1 1} {1 1} {1 1}}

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
    set tree [sized_tree wide_tree {min_n   0\.42} {min_n   0.45}]
    lassign [build_cell $tree gums_dffr_1] code output
    list $code [regexp {column a0: MN_mi \(0.45 um\) leaves no room} $output]
} -result {1 1}

test generator-3.5 {an output nfet past the nsdm edge stops the build} -body {
    set tree [sized_tree deep_tree {out_n   0\.61} {out_n   0.66}]
    lassign [build_cell $tree gums_dffr_1] code output
    list $code [regexp {column o: MN_q \(0.66 um\) reaches past the template's implant edge} $output]
} -result {1 1}

# Contact cuts of one layer in a .mag file, in um
proc mag_rects {mag layer} {
    set text [read [set handle [open $mag]]][close $handle]
    set rects {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap value [list $x0 $y0 $x1 $y1] { expr {$value * 0.005} }]
        }
    }
    return $rects
}

# Column K1 sits between the CLK inverter (left) and the CK inverter (right).
# With the left nfet at 0.50 um and the right one at 0.42 um, the cuts must
# end 0.06 um inside the narrower device: 0.275 + 0.42 - 0.06 = 0.635 um.
test generator-3.3 {a contact between a wide and a narrower device on its right fits the narrower} -body {
    set tree [sized_tree right_tree {clk1_n  0\.42} {clk1_n  0.50}]
    lassign [build_cell $tree gums_dffr_1] code output out
    set aligned [gums::dff::align $gums::dff::start $gums::dff::slots]
    set column [dict get [gums::dff::positions [dict get $aligned start] $aligned] K1]
    set tops {}
    foreach rect [mag_rects [file join $out gums_dffr_1.mag] ndiffc] {
        lassign $rect x0 y0 x1 y1
        if {abs(($x0 + $x1) / 2.0 - $column) < 1e-6} { lappend tops [format %.3f $y1] }
    }
    list $code [regexp {magic drc 0\M} $output] $tops
} -result {0 1 0.635}

# A copy of the whole project with one source edited
proc edited_project {name file pattern replacement} {
    global root
    set tree [file join [tcltest::temporaryDirectory] $name]
    file delete -force $tree
    file mkdir $tree
    foreach part {Makefile gums scripts signoff cdl lef} {
        file copy [file join $root $part] $tree
    }
    set path [file join $tree $file]
    set text [read [set handle [open $path]]][close $handle]
    if {![regsub $pattern $text $replacement text]} {
        error "$file has no '$pattern'"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $tree
}

test generator-3.4 {a li1 sliver under the minimum width stops make with Magic's count} -body {
    set tree [edited_project sliver gums/dff.tcl {\n    # Q\n} "\n    gums::rect locali 0.30 1.30 0.35 1.40\n    # Q\n"]
    set code [catch {exec make -C $tree build/gds/gums_dffr_1.gds 2>@1} output]
    list $code [regexp {gums: gums_dffr_1 failed: Magic finds [1-9][0-9]* rule errors} $output] \
        [file exists [file join $tree build gds gums_dffr_1.gds]]
} -result {1 1 0}

foreach leftover [glob -nocomplain -directory $scratch *] { file delete -force $leftover }
cleanupTests
file delete -force $scratch
