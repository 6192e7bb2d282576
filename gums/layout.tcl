# ----------------------------------------------------------------------------
# layout.tcl    Row template, devices and wiring primitives
# ----------------------------------------------------------------------------
# Runs inside Magic with the sky130A technology. Every coordinate is in um.

namespace eval gums {
    variable grid 0.005

    # Channel lanes between the n and p rows. A lane holds li1 wires and the
    # poly contacts of the gates. Lanes L and C have their met1 track on the
    # same y; track MH sits 0.05 um above lane H, whose pads reach up to it.
    # Lane O holds the output stage's pad alone, as low as its 0.61 um nfet
    # allows, so that its pfet can take the whole p row.
    variable lane
    array set lane {
        L  0.970
        O  1.160
        C  1.350
        H  1.700
    }
    variable track
    array set track {
        MN 0.510
        ML 0.970
        MM 1.350
        MH 1.750
        MP 2.210
    }

    # Rows
    variable ndiff_bottom 0.275
    variable pdiff_top    2.445

    # Contact and wire sizes
    variable licon        0.170
    variable m1_pad_long  0.290
    variable m1_pad_short 0.230
    variable m1_width     0.230
    variable m1_narrow    0.140
    variable diff_end     0.145
    # Implant enclosure of diffusion (nsd.5a, psd.5a), n-well enclosure of
    # p diffusion (diff/tap.8)
    variable implant_enclosure 0.125
    variable well_enclosure    0.18
    # Half pitches, contact to gate: the wide one leaves room for a channel
    # li1 wire in the contact column beside a poly contact.
    variable half_wide    0.420
    variable half_narrow  0.340
}

proc gums::setbox {x0 y0 x1 y1} {
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box values [gums::units $x0]i [gums::units $y0]i [gums::units $x1]i [gums::units $y1]i
}

proc gums::rect {layer x0 y0 x1 y1} {
    gums::setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc gums::clear {layers x0 y0 x1 y1} {
    gums::setbox $x0 $y0 $x1 $y1
    foreach layer $layers { erase $layer }
}

proc gums::units {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

# TAPS lists the x of tap columns inside the cell; the implant hints leave
# room for the ptap's psdm and the ntap's nsdm there (gums::tap).
proc gums::template {width {taps {}}} {
    set height [gums::rule cell_height]

    # Wells and implants. The device generator's n-well reaches 0.31 um past
    # a pfet's diffusion, below the template's edge for pfets wider than
    # 0.83 um, so whatever lies below that edge is erased first.
    set nwell [gums::rule layer nwell]
    gums::clear nwell -1 -1 [expr {$width + 1}] [dict get $nwell bottom]
    gums::rect nwell [dict get $nwell left] [dict get $nwell bottom] \
        [expr {$width + [dict get $nwell right]}] [dict get $nwell top]
    gums::rect pwell 0 [dict get [gums::rule rail VGND li1] bottom] $width \
        [dict get [gums::rule layer nsdm] top]
    variable tap_implant
    variable tap_band
    foreach implant {nsdm psdm hvtp} hint {NSDM PSDM HVTP} {
        set extent [gums::rule layer $implant]
        set left [dict get $extent left]
        set right [expr {$width + [dict get $extent right]}]
        set bottom [dict get $extent bottom]
        set top [dict get $extent top]
        set boxes {}
        if {$implant ne "hvtp" && [llength $taps] > 0} {
            # The band along the cell edge stays whole, as in the kit's tap
            # cell, so that the rows above and below meet the usual implant.
            if {$implant eq "nsdm"} {
                lappend boxes $left $bottom $right $tap_band
                set bottom $tap_band
            } else {
                set band [expr {[gums::rule cell_height] - $tap_band}]
                lappend boxes $left $band $right $top
                set top $band
            }
            set x0 $left
            foreach xt [lsort -real $taps] {
                lappend boxes $x0 $bottom [expr {$xt - $tap_implant}] $top
                set x0 [expr {$xt + $tap_implant}]
            }
            lappend boxes $x0 $bottom $right $top
        } else {
            lappend boxes $left $bottom $right $top
        }
        set values [lmap value $boxes { string cat [gums::units $value] i }]
        property MASKHINTS_$hint {*}$values
    }

    # Rails, li1 under met1, with a via column every site
    foreach net {VGND VPWR} {
        set metal [gums::rule rail $net met1]
        set local [gums::rule rail $net li1]
        gums::rect metal1 0 [dict get $metal bottom] $width [dict get $metal top]
        gums::rect locali 0 [dict get $local bottom] $width [dict get $local top]
        set middle [expr {([dict get $local bottom] + [dict get $local top]) / 2.0}]
        set site [gums::rule site_width]
        for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
            gums::rect mcon [expr {$x - 0.085}] [expr {$middle - 0.085}] \
                [expr {$x + 0.085}] [expr {$middle + 0.085}]
        }
    }

    # Standard cell marker
    set marker [gums::rule layer areaid.standardc]
    property MASKHINTS_STDCELL [gums::units [dict get $marker left]]i \
        [gums::units [dict get $marker bottom]]i \
        [gums::units [expr {$width + [dict get $marker right]}]]i \
        [gums::units [dict get $marker top]]i

    # Boundary
    property FIXED_BBOX 0i 0i [gums::units $width]i [gums::units $height]i
    property LEFclass CORE
    property LEFsite [gums::rule site]
    property LEFsymmetry "X Y"
}

# A tap column at x: a ptap to VGND at the foot and an ntap to VPWR at the
# head, each 0.17 um wide with one contact, and li1 into its rail. Its
# implants reach tap_implant past x on either side, where the template's
# hints stop; the nearest other diffusion must keep 0.125 um more.
namespace eval gums {
    variable tap_implant 0.21
    variable tap_band 0.19
}

# The taps keep clear of the implant bands along the cell edges, whose
# width is tap_band: the psdm of the ptap starts where the nsdm band ends.
proc gums::tap {x} {
    set a [expr {$x - 0.085}]
    set b [expr {$x + 0.085}]
    gums::rect psubdiff $a 0.315 $b 0.845
    gums::rect psubdiffcont $a 0.49 $b 0.66
    gums::rect locali $a 0 $b 0.74
    gums::rect nsubdiff $a 1.875 $b 2.405
    gums::rect nsubdiffcont $a 2.08 $b 2.25
    gums::rect locali $a 2.0 $b [gums::rule cell_height]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Draws one device with the kit's generator and leaves its instance for the
# final flatten. The generator's own diffusion contacts are replaced later.
proc gums::place_device {type name width x} {
    variable ndiff_bottom
    variable pdiff_top
    variable gate_length
    variable device_model
    if {$type eq "n"} {
        set y [expr {$ndiff_bottom + $width / 2.0}]
    } else {
        set y [expr {$pdiff_top - $width / 2.0}]
    }
    set params [gums::gencell_params $type $width $gate_length]
    if {![gums::row_room $type $width]} {
        error "gums: device $name ($width um) reaches past the template's implant edge"
    }
    gums::setbox 0 0 0 0
    magic::gencell sky130::$device_model($type) gums_dev_$name {*}$params

    # The generator puts the instance's lower left corner on the box; move
    # the device centre onto (x, y). The box now holds the instance bounds,
    # in internal units.
    lassign [box values] x0 y0 x1 y1
    set dx [expr {[gums::units $x] - ($x0 + $x1) / 2}]
    set dy [expr {[gums::units $y] - ($y0 + $y1) / 2}]
    if {($x0 + $x1) % 2 || ($y0 + $y1) % 2} {
        error "gums: device $name has no centre on the grid"
    }
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]i }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]i }
    select clear
}

# Magic's own check passes a diffusion that reaches past the template's
# implant edge, because it grows the implant over it, but then the implant of
# the abutting cells has a notch. The row edges are therefore held here.
proc gums::row_room {type width} {
    variable implant_enclosure
    lassign [gums::row_extent $type $width] y0 y1
    if {$type eq "n"} {
        set edge [dict get [gums::rule layer nsdm] top]
        return [expr {$y1 <= $edge - $implant_enclosure + 1e-9}]
    }
    set edge [dict get [gums::rule layer psdm] bottom]
    set well [dict get [gums::rule layer nwell] bottom]
    variable well_enclosure
    return [expr {$y0 >= $edge + $implant_enclosure - 1e-9 && $y0 >= $well + $well_enclosure - 1e-9}]
}

# y extent of a device's diffusion
proc gums::row_extent {type width} {
    variable ndiff_bottom
    variable pdiff_top
    if {$type eq "n"} {
        return [list $ndiff_bottom [expr {$ndiff_bottom + $width}]]
    }
    return [list [expr {$pdiff_top - $width}] $pdiff_top]
}

# A diffusion contact column at x. left_width, right_width: the devices on
# either side (0 where there is none); reach: distance to their gates.
proc gums::diff_contact {type x left_width right_width net reach} {
    gums::draw_shapes [gums::contact_shapes $type $x $reach $reach $left_width $right_width $net]
}

# Shapes {layer x0 y0 x1 y1} of a diffusion contact column: diffusion to the
# gates on either side, left_reach and right_reach away (or diff_end past
# the cut where there is no device), the cut over the narrower device, li1
# over it, and li1 into the rail for a supply.
proc gums::contact_shapes {type x left_reach right_reach left_width right_width net} {
    variable licon
    variable diff_end
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set half [expr {$licon / 2.0}]

    set narrow [expr {$left_width == 0 ? $right_width :
                      ($right_width == 0 ? $left_width : min($left_width, $right_width))}]
    set x0 [expr {$left_width  > 0 ? $x - $left_reach + 0.075 : $x - $diff_end}]
    set x1 [expr {$right_width > 0 ? $x + $right_reach - 0.075 : $x + $diff_end}]
    set left_fill  [expr {$left_width  > 0 ? $left_width  : $right_width}]
    set right_fill [expr {$right_width > 0 ? $right_width : $left_width}]
    set shapes {}
    lassign [gums::row_extent $type $left_fill] y0 y1
    lappend shapes [list $diff $x0 $y0 $x $y1]
    lassign [gums::row_extent $type $right_fill] y0 y1
    lappend shapes [list $diff $x $y0 $x1 $y1]
    lassign [gums::row_extent $type $narrow] y0 y1
    set c0 [expr {$y0 + 0.06}]
    set c1 [expr {$y1 - 0.06}]
    lappend shapes [list $cont [expr {$x - $half}] $c0 [expr {$x + $half}] $c1]
    lappend shapes [list locali [expr {$x - $half}] [expr {$c0 - 0.08}] [expr {$x + $half}] [expr {$c1 + 0.08}]]

    # Supply contacts run their li1 into the rail
    if {$type eq "n" && $net eq "VGND"} {
        lappend shapes [list locali [expr {$x - $half}] 0 [expr {$x + $half}] $c0]
    }
    if {$type eq "p" && $net eq "VPWR"} {
        lappend shapes [list locali [expr {$x - $half}] $c1 [expr {$x + $half}] [gums::rule cell_height]]
    }
    return $shapes
}

proc gums::draw_shapes {shapes} {
    foreach shape $shapes {
        gums::rect {*}$shape
    }
}

# Gate poly of a device from its diffusion to a y level in the channel
proc gums::gate_poly {x type width y} {
    lassign [gums::row_extent $type $width] y0 y1
    if {$type eq "n"} {
        gums::rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y
    } else {
        gums::rect poly [expr {$x - 0.075}] $y [expr {$x + 0.075}] $y0
    }
}

# A poly contact must keep 0.19 um from n diffusion and 0.235 um from p
# diffusion (licon.14, licon.9 with psdm.5a); the widest devices that leave
# room for one in a lane follow from the lane and the row edges.
proc gums::pad_room {lane_name type width} {
    variable lane
    variable licon
    lassign [gums::row_extent $type $width] y0 y1
    set cut0 [expr {$lane($lane_name) - $licon / 2.0}]
    set cut1 [expr {$lane($lane_name) + $licon / 2.0}]
    if {$type eq "n"} {
        return [expr {$cut0 - $y1 >= 0.19 - 1e-9}]
    }
    return [expr {$y0 - $cut1 >= 0.235 - 1e-9}]
}

# Poly contact centred on (x, lane y): licon, poly around it, li1 pad that
# reaches 0.08 past the cut on the left and right.
proc gums::poly_pad {x lane_name} {
    variable lane
    gums::draw_shapes [gums::pad_shapes $x $lane($lane_name)]

    # The H lane sits below its met1 track, so its pads reach up to the via.
    if {$lane_name eq "H"} {
        variable track
        set y $lane($lane_name)
        gums::rect locali [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$track(MH) + 0.085}]
    }
}

proc gums::pad_shapes {x y} {
    return [list \
        [list poly     [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]] \
        [list polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]] \
        [list locali   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]]]
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc gums::li_vertical {x y0 y1} {
    gums::rect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

proc gums::li_lane {lane_name x0 x1} {
    variable lane
    set y $lane($lane_name)
    gums::rect locali [expr {min($x0, $x1) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x0, $x1) + 0.085}] [expr {$y + 0.085}]
}

# A narrow wire keeps the met1 tracks beside it open for the router's
# via pads; its ends still need the vias' own pads.
proc gums::m1_track {track_name x0 x1 {width ""}} {
    variable track
    variable m1_width
    variable m1_pad_long
    if {$width eq ""} { set width $m1_width }
    set y $track($track_name)
    set reach [expr {$m1_pad_long / 2.0}]
    gums::rect metal1 [expr {min($x0, $x1) - $reach}] [expr {$y - $width / 2.0}] \
        [expr {max($x0, $x1) + $reach}] [expr {$y + $width / 2.0}]
}

# li1 to met1 via at (x, track y), with its met1 landing pad
proc gums::via {x track_name} {
    variable track
    variable m1_pad_long
    variable m1_pad_short
    set y $track($track_name)
    gums::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    gums::rect metal1 [expr {$x - $m1_pad_long / 2.0}] [expr {$y - $m1_pad_short / 2.0}] \
        [expr {$x + $m1_pad_long / 2.0}] [expr {$y + $m1_pad_short / 2.0}]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc gums::port_label {name layer x0 y0 x1 y1 index use direction} {
    gums::setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port $name use $use
    port $name class $direction
}
