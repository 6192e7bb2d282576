# ----------------------------------------------------------------------------
# wddlff.tcl    Floorplan and wiring of the dual-rail register
# ----------------------------------------------------------------------------
# One rail is drawn from the floorplan `half` and gums::wddlff::half_wiring
# in u, the distance from the edge of the clock column, and placed twice:
# the true rail to the left of the column and the false rail, mirrored, to
# its right. The clock column
# sits on the vertical centre line of the cell. Only the column and the pin
# names differ between the halves.
#
# The floorplans and the wiring name every net themselves; the device table
# gives only the names, types and widths of the devices, so LVS compares
# two independent descriptions of the connectivity.
#
# met1 rows are the router's tracks, y = 0.17 + 0.34k. Five of them carry
# the clock nets CK, CKD1, CKD3, P0B and RST across the column; the sixth
# (R2) is left free in the column for the access points of CLK and RESET_B.

namespace eval gums::wddlff {
    variable row
    array set row {R0 0.51 R1 0.85 R2 1.19 R3 1.53 R4 1.87 R5 2.21}

    # One rail, from the column edge (u = 0) outward. Entries:
    #   c NAME PNET NNET ?LEFT RIGHT?  contact column; "-" for none. LEFT and
    #                                  RIGHT are the distances to the gates on
    #                                  either side (0.34 um unless given).
    #   g NAME PDEV NDEV PADS          gate column; PADS is {LANE} for one
    #                                  pad on a shared gate, or {p LANE n LANE}
    #                                  (either part alone) for split gates.
    #   z NAME WIDTH                   diffusion break, contact to contact.
    # A contact entry with both nets "-" is a shared diffusion without a
    # contact between two series devices.
    variable half {
        c A0  -     sb
        g gA0 -      MN_rsb {n H}
        c A1  -     -     0.27 0.27
        g gA1 -      MN_rsd {n C}
        c A2  -     VGND
        g gA2 -      MN_rs  {n L}
        c A3  s     s     0.42 0.42
        g gA3 MP_s   MN_s   {L}
        c A4  VPWR  VGND
        g gA4 MP_sp  MN_sp  {C}
        c A5  sb    -     0.42 0.42
        g gA5 MP_sb  MN_sb  {L}
        c A6  VPWR  sb
        g gA6 -      MN_ld  {n C}
        c A7  VPWR  VGND
        g gB1 MP_x3  MN_x3  {C}
        c B3  xb    -     0.44 0.44
        g gB2 MP_x2  MN_x2  {C}
        c B4  VPWR  -
        g gB3 MP_x1  MN_x1  {C}
        c B5  xb    xb    0.44 0.34
        z zB  0.56
        c B6  VPWR  VGND
        g gB4 MP_x   MN_x   {L}
        c B7  x     x     0.42 0.34
        z zC  0.56
        c C0  VPWR  m     0.34 0.42
        g gC0 MP_mk  MN_clr {p H n L}
        c C1  m     -     0.42 0.34
        g gC1 MP_tg  MN_clk {L}
        c C2  DATA  VGND  0.42 0.34
        z zD  0.56
        c D1  cq    cq    0.34 0.42
        g gD1 MP_cq1 MN_cq1 {H}
        c D2  VPWR  VGND  0.345 0.34
        g gD2 MP_cq2 MN_cq2 {C}
        c D3  CKQ   CKQ   0.42 0.34
        z zE  0.56
        c E0  VPWR  VGND
        g gE0 MP_q2  MN_or  {L}
        c E1  o     o     0.42 0.42
        g gE1 MP_q1  -      {p L}
        c E2  OUT   VGND
        g gE2 -      MN_q1  {n L}
        c E3  -     OUT   0.42 0.42
        g gE3 -      MN_q2  {n L}
        c E4  -     VGND
    }

    # Distance of the first contact from the column edge, and of the last
    # diffusion from the cell edge
    variable half_start 0.30
    variable edge_margin 0.19

    # Head of the clock column, from its left edge (v = 0): RST inverter,
    # NOR and the two CK inverters
    variable column_head {
        c K0  RST   RST   0.34 0.42
        g gK0 MP_rst  MN_rst  {C}
        c K1  VPWR  VGND
        z zK  0.70
        c K2  CKB   VGND
        g gK2 MP_ckbc MN_ckbc {L}
        c K3  -     CKB   0.42 0.42
        g gK3 MP_ckbr MN_ckbr {L}
        c K4  VPWR  VGND
        g gK4 MP_ck   MN_ck   {C}
        c K5  CK    CK    0.42 0.42
        g gK5 MP_ckx  MN_ckx  {C}
        c K6  VPWR  VGND  0.34 0.345
    }
    variable column_start 1.00

    # Chain stages: gate devices and output net
    variable stages {
        S1  MP_c1  MN_c1  ckc1
        S2  MP_c2  MN_c2  ckc2
        S3  MP_c3  MN_c3  ckc3
        S4  MP_c4  MN_c4  ckc4
        S5  MP_d1b MN_d1b CKD1B
        S6  MP_d2b MN_d2b CKD2B
        S7  MP_d2  MN_d2  CKD2
        S8  MP_e1  MN_e1  cke1
        S9  MP_e2  MN_e2  cke2
        S10 MP_e3  MN_e3  cke3
        S11 MP_e4  MN_e4  cke4
        S12 MP_d3b MN_d3b CKD3B
        S13 MP_d3  MN_d3  CKD3
    }

    # The chain in units, before and after the P0B NAND. A single stage is
    # supply, gate, output; a pair shares its supply contact between its
    # gates (output, gate, supply, gate, output), and its first gate takes
    # its input on R2 across the first output. S1 uses K6 as its supply.
    variable chain_front {{S1} {S2 S3} {S4 S5}}
    variable chain_back  {{S6} {S7 S8} {S9 S10} {S11 S12} {S13}}

    # Breaks of the chain that hold a tap column, so that no diffusion of
    # the cell is 15 um or more from a tap (LU.2, LU.3), and their width
    variable tap_slots {zS3 zS10}
    variable tap_slot 1.00

    # The break whose width the pin alignment sets
    variable align_slot zS12

    # P0B = NAND(CK, CKD1B) and the first inverter of CKD1, sharing a supply
    # contact
    variable column_nand {
        c N0  VPWR  P0B   0.34 0.34
        g gN0 MP_p0a MN_p0a {H}
        c N1  P0B   -     0.44 0.42
        g gN1 MP_p0b MN_p0b {C}
        c N2  VPWR  VGND
        g gN2 -      MN_p0d {n C}
        c N3  -     -     0.27 0.27
        g gN3 -      MN_p0c {n H}
        c N4  -     P0B   0.44 0.34
        z zN4 0.56
        c N5  VPWR  VGND
        g gD1 MP_d1  MN_d1  {L}
        c D1o CKD1  CKD1  0.44 0.34
        z zN  0.56
    }

    # Width of the right tie zone after the last stage output
    variable column_end 1.15
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The entries of the column in one list
proc gums::wddlff::column_entries {} {
    variable column_head
    variable chain_front
    variable chain_back
    variable column_nand
    set entries $column_head
    lappend entries {*}[gums::wddlff::chain_entries $chain_front 1]
    lappend entries {*}$column_nand
    lappend entries {*}[gums::wddlff::chain_entries $chain_back 0]
    return $entries
}

# Entries of a list of chain units. With SHARED the first stage takes the
# last contact before it as its supply. No break follows the last unit of
# the column.
proc gums::wddlff::chain_entries {units shared} {
    variable stages
    variable tap_slots
    variable tap_slot
    variable chain_back
    set entries {}
    foreach unit $units {
        set first [lindex $unit 0]
        set last [lindex $unit end]
        if {[llength $unit] == 1} {
            lassign [dict get [gums::wddlff::stage_table] $first] pdev ndev out
            if {$shared} {
                lappend entries g g$first $pdev $ndev {H}
            } else {
                lappend entries c ${first}a VPWR VGND 0.34 0.34 g g$first $pdev $ndev {C}
            }
            lappend entries c ${first}b $out $out 0.42 0.34
        } else {
            lassign [dict get [gums::wddlff::stage_table] $first] pa na outa
            lassign [dict get [gums::wddlff::stage_table] $last] pb nb outb
            lappend entries c ${first}o $outa $outa 0.34 0.42 g g$first $pa $na {L} \
                c ${first}s VPWR VGND 0.34 0.34 g g$last $pb $nb {H} \
                c ${last}o $outb $outb 0.42 0.34
        }
        set shared 0
        if {$unit ne [lindex $chain_back end]} {
            lappend entries z z$last [expr {"z$last" in $tap_slots ? $tap_slot : 0.56}]
        }
    }
    return $entries
}

# Stage name to {pdev ndev output}
proc gums::wddlff::stage_table {} {
    variable stages
    set table {}
    foreach {stage pdev ndev out} $stages {
        dict set table $stage [list $pdev $ndev $out]
    }
    return $table
}

# The output contact of a chain unit
proc gums::wddlff::unit_output {unit} {
    if {[llength $unit] == 1} { return [lindex $unit 0]b }
    return [lindex $unit end]o
}

# Splits a plan into a list of entries, each a list of its fields.
proc gums::wddlff::parse {plan} {
    set entries {}
    set i 0
    set n [llength $plan]
    while {$i < $n} {
        set kind [lindex $plan $i]
        switch -- $kind {
            c {
                set fields [lrange $plan $i [expr {$i + 3}]]
                incr i 4
                set left 0.34
                set right 0.34
                if {[lindex $fields 2] eq "-" && [lindex $fields 3] eq "-"} {
                    set left 0.225
                    set right 0.225
                }
                if {$i < $n && [string is double -strict [lindex $plan $i]]} {
                    set left [lindex $plan $i]
                    set right [lindex $plan [expr {$i + 1}]]
                    incr i 2
                }
                lappend entries [concat $fields [list $left $right]]
            }
            g {
                lappend entries [lrange $plan $i [expr {$i + 4}]]
                incr i 5
            }
            z {
                lappend entries [lrange $plan $i [expr {$i + 2}]]
                incr i 3
            }
            default { error "gums: floorplan entry '$kind' at $i is neither c, g nor z" }
        }
    }
    return $entries
}

# Positions of every entry, the first at START. SLOTS overrides the width of
# named breaks.
proc gums::wddlff::positions {entries start {slots {}}} {
    set at [dict create]
    set x $start
    set previous {}
    foreach entry $entries {
        set kind [lindex $entry 0]
        set name [lindex $entry 1]
        if {$previous ne ""} {
            set pkind [lindex $previous 0]
            if {$kind eq "g" && $pkind eq "c"} {
                set x [expr {$x + [lindex $previous 5]}]
            } elseif {$kind eq "c" && $pkind eq "g"} {
                set x [expr {$x + [lindex $entry 4]}]
            } elseif {$kind eq "z" && $pkind eq "c"} {
                set width [lindex $entry 2]
                if {[dict exists $slots $name]} { set width [dict get $slots $name] }
                set x [expr {$x + $width / 2.0}]
            } elseif {$kind eq "c" && $pkind eq "z"} {
                set width [lindex $previous 2]
                if {[dict exists $slots [lindex $previous 1]]} { set width [dict get $slots [lindex $previous 1]] }
                set x [expr {$x + $width / 2.0}]
            } else {
                error "gums: floorplan entry [lindex $entry 1] cannot follow [lindex $previous 1]"
            }
        }
        dict set at $name [expr {round($x * 1000.0) / 1000.0}]
        set previous $entry
    }
    return $at
}

# Device of one row of a gate entry ("" where there is none)
proc gums::wddlff::row_device {entry type} {
    set dev [lindex $entry [expr {$type eq "p" ? 2 : 3}]]
    return [expr {$dev eq "-" ? "" : $dev}]
}

# ----------------------------------------------------------------------------
# Shapes of a floorplan, in its own coordinate
# ----------------------------------------------------------------------------
# A shape is {layer x0 y0 x1 y1} with layer one of Magic's types. A device
# is {name x}.

# Contacts, diffusion fill, gate poly and pads of a floorplan. WIDTH_OF
# turns a device name into its width.
proc gums::wddlff::plan_shapes {entries at width_of} {
    set shapes {}
    set devices {}
    set count [llength $entries]
    for {set i 0} {$i < $count} {incr i} {
        set entry [lindex $entries $i]
        lassign $entry kind name
        set x [dict get $at $name]
        if {$kind eq "g"} {
            lassign $entry - - pdev ndev pads
            foreach dev [list $pdev $ndev] {
                if {$dev ne "-"} { lappend devices [list $dev $x] }
            }
            lappend shapes {*}[gums::wddlff::gate_shapes $x $pdev $ndev $pads $width_of]
            continue
        }
        if {$kind ne "c"} continue
        lassign $entry - - pnet nnet left right
        set before [expr {$i > 0 ? [lindex $entries [expr {$i - 1}]] : {}}]
        set after  [expr {$i < $count - 1 ? [lindex $entries [expr {$i + 1}]] : {}}]
        foreach type {p n} net [list $pnet $nnet] {
            set lw 0
            set rw 0
            if {[lindex $before 0] eq "g" && [gums::wddlff::row_device $before $type] ne ""} {
                set lw [{*}$width_of [gums::wddlff::row_device $before $type]]
            }
            if {[lindex $after 0] eq "g" && [gums::wddlff::row_device $after $type] ne ""} {
                set rw [{*}$width_of [gums::wddlff::row_device $after $type]]
            }
            if {$lw == 0 && $rw == 0} {
                if {$net ne "-"} { error "gums: contact $name has a $type net '$net' but no device beside it" }
                continue
            }
            if {$net eq "-"} {
                if {$lw == 0 || $rw == 0} { error "gums: contact $name leaves a $type device without a contact" }
                lappend shapes {*}[gums::wddlff::fill_shapes $type $x $left $right $lw $rw]
            } else {
                lappend shapes {*}[gums::contact_shapes $type $x $left $right $lw $rw $net]
            }
        }
    }
    return [list $shapes $devices]
}

# Diffusion between two series devices that share a node without a contact
proc gums::wddlff::fill_shapes {type x left right lw rw} {
    set layer [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    lassign [gums::row_extent $type $lw] a0 a1
    lassign [gums::row_extent $type $rw] b0 b1
    return [list \
        [list $layer [expr {$x - $left + 0.075}] $a0 $x $a1] \
        [list $layer $x $b0 [expr {$x + $right - 0.075}] $b1]]
}

# Top of an n contact's li1 and bottom of a p contact's li1 for a device
proc gums::wddlff::contact_edge {type width} {
    lassign [gums::row_extent $type $width] y0 y1
    return [expr {$type eq "n" ? $y1 + 0.02 : $y0 - 0.02}]
}

# Gate poly and poly contacts of a gate column
proc gums::wddlff::gate_shapes {x pdev ndev pads width_of} {
    set shapes {}
    set pw [expr {$pdev eq "-" ? 0 : [{*}$width_of $pdev]}]
    set nw [expr {$ndev eq "-" ? 0 : [{*}$width_of $ndev]}]
    if {[llength $pads] == 1} {
        set pads [list p [lindex $pads 0] n [lindex $pads 0] shared 1]
    }
    foreach type {p n} w [list $pw $nw] dev [list $pdev $ndev] {
        if {$w == 0} continue
        if {![dict exists $pads $type]} {
            error "gums: gate at $x has no pad for its $type device $dev"
        }
        set l [dict get $pads $type]
        if {![gums::pad_room $l $type $w]} {
            error "gums: $dev ($w um) leaves no room for a poly contact in lane $l"
        }
    }
    if {[dict exists $pads shared] && $pw > 0 && $nw > 0} {
        lassign [gums::row_extent n $nw] - ntop
        lassign [gums::row_extent p $pw] pbottom -
        lappend shapes [list poly [expr {$x - 0.075}] $ntop [expr {$x + 0.075}] $pbottom]
        lappend shapes {*}[gums::pad_shapes $x $gums::lane([dict get $pads p])]
        return $shapes
    }
    set drawn {}
    foreach type {p n} w [list $pw $nw] {
        if {$w == 0} continue
        set l [dict get $pads $type]
        set y $gums::lane($l)
        lassign [gums::row_extent $type $w] y0 y1
        if {$type eq "n"} {
            lappend shapes [list poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y]
        } else {
            lappend shapes [list poly [expr {$x - 0.075}] $y [expr {$x + 0.075}] $y0]
        }
        if {$l ni $drawn} {
            lappend shapes {*}[gums::pad_shapes $x $y]
            lappend drawn $l
        }
    }
    return $shapes
}

# ----------------------------------------------------------------------------
# Wiring primitives, in the floorplan's own coordinate
# ----------------------------------------------------------------------------
# A y value is a number, a lane (L C H) or a row (R0 to R5).

proc gums::wddlff::y_of {value} {
    variable row
    if {[info exists gums::lane($value)]} { return $gums::lane($value) }
    if {[info exists row($value)]} { return $row($value) }
    return $value
}

# Vertical li1 from y0 to y1 (levels are taken at their centre, and the
# wire reaches 0.085 um past a level so that it covers the lane or cut)
proc gums::wddlff::li_v {x y0 y1} {
    set a [gums::wddlff::y_of $y0]
    set b [gums::wddlff::y_of $y1]
    if {![string is double -strict $y0]} { set a [expr {$a + ($a < [gums::wddlff::y_of $y1] ? -0.085 : 0.085)}] }
    if {![string is double -strict $y1]} { set b [expr {$b + ($b < [gums::wddlff::y_of $y0] ? -0.085 : 0.085)}] }
    return [list [list locali [expr {$x - 0.085}] [expr {min($a, $b)}] [expr {$x + 0.085}] [expr {max($a, $b)}]]]
}

# li1 along a lane from x0 to x1, 0.085 um past both
proc gums::wddlff::li_h {l x0 x1} {
    set y [gums::wddlff::y_of $l]
    return [list [list locali [expr {min($x0, $x1) - 0.085}] [expr {$y - 0.085}] \
                             [expr {max($x0, $x1) + 0.085}] [expr {$y + 0.085}]]]
}

# mcon on a row at x, with li1 under it and a met1 pad of 0.29 by 0.23 um.
# The pad is long in x, so pads on neighbouring rows need 0.43 um between
# their centres; met1.5 allows no shorter pad.
proc gums::wddlff::via {x r} {
    set y [gums::wddlff::y_of $r]
    return [list \
        [list mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]] \
        [list locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]] \
        [list metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]]]
}

# met1 along a row, 0.14 um wide, from x0 to x1 (the via pads cover the ends)
proc gums::wddlff::m1 {r x0 x1} {
    set y [gums::wddlff::y_of $r]
    return [list [list metal1 [expr {min($x0, $x1)}] [expr {$y - 0.07}] [expr {max($x0, $x1)}] [expr {$y + 0.07}]]]
}

# li1 from the VPWR rail down to Y0, filling the space between the li1
# stripes of columns a and b less the li1 spacing on both sides. The space
# must leave the li1 width.
proc gums::wddlff::shield {a b y0} {
    set x0 [expr {min($a, $b) + 0.085 + 0.17}]
    set x1 [expr {max($a, $b) - 0.085 - 0.17}]
    if {$x1 - $x0 < 0.17 - 1e-9} {
        error "gums: no room for a li1 shield between [format %.3f $a] and [format %.3f $b]"
    }
    set top [dict get [gums::rule rail VPWR li1] bottom]
    return [list [list locali $x0 $y0 $x1 [expr {$top + 0.01}]]]
}

# A full stripe from the n contact to the p contact of column x
proc gums::wddlff::stripe {x nw pw} {
    return [gums::wddlff::li_v $x [gums::wddlff::contact_edge n $nw] [gums::wddlff::contact_edge p $pw]]
}

# ----------------------------------------------------------------------------
# Half
# ----------------------------------------------------------------------------

proc gums::wddlff::width_of {cell suffix dev} {
    return [dict get [gums::device $cell $dev$suffix] w]
}

# Floorplan of a half: {entries at}, with the break zD given
proc gums::wddlff::half_plan {slots} {
    variable half
    variable half_start
    set entries [gums::wddlff::parse $half]
    return [list $entries [gums::wddlff::positions $entries $half_start $slots]]
}

# The wiring of one rail. Every net is named here.
proc gums::wddlff::half_wiring {cell at} {
    foreach {name x} $at { set $name $x }
    set w [list gums::wddlff::width_of $cell _t]
    set n042 [gums::wddlff::contact_edge n 0.42]
    set p042 [gums::wddlff::contact_edge p 0.42]
    set s {}

    # sb on R0, from the reset device to the output stage
    lappend s {*}[gums::wddlff::via $A0 R0]
    lappend s {*}[gums::wddlff::li_v $gA3 R0 L] {*}[gums::wddlff::via $gA3 R0]
    lappend s {*}[gums::wddlff::li_v $A5 0.425 $p042] {*}[gums::wddlff::via $A5 R0]
    lappend s {*}[gums::wddlff::via $A6 R0]
    lappend s {*}[gums::wddlff::li_v $gE1 R0 L] {*}[gums::wddlff::via $gE1 R0]
    lappend s {*}[gums::wddlff::li_v $gE2 R0 L] {*}[gums::wddlff::via $gE2 R0]
    lappend s {*}[gums::wddlff::m1 R0 $A0 $gE2]

    # s on R2, from the inverter to the keeper gate
    lappend s {*}[gums::wddlff::stripe $A3 0.42 0.42] {*}[gums::wddlff::via $A3 R2]
    lappend s {*}[gums::wddlff::li_v $gA5 L R2] {*}[gums::wddlff::via $gA5 R2]
    lappend s {*}[gums::wddlff::m1 R2 $A3 $gA5]

    # x on R2, from its inverter back to the load device
    lappend s {*}[gums::wddlff::stripe $B7 [{*}$w MN_x] [{*}$w MP_x]] {*}[gums::wddlff::via $B7 R2]
    lappend s {*}[gums::wddlff::li_v $gA6 R2 C] {*}[gums::wddlff::via $gA6 R2]
    lappend s {*}[gums::wddlff::m1 R2 $gA6 $B7]

    # Clock nets from the column: P0B on R4, CKD1 on R3, CKD3 on R1, CK on R5
    lappend s {*}[gums::wddlff::li_v $gA4 C R4] {*}[gums::wddlff::via $gA4 R4]
    lappend s {*}[gums::wddlff::m1 R4 0 $gA4]
    lappend s {*}[gums::wddlff::li_v $gA1 C R3] {*}[gums::wddlff::via $gA1 R3]
    lappend s {*}[gums::wddlff::li_v $gB2 C R3] {*}[gums::wddlff::via $gB2 R3]
    lappend s {*}[gums::wddlff::m1 R3 0 $gB2]
    lappend s {*}[gums::wddlff::li_v $gC0 R1 L] {*}[gums::wddlff::via $gC0 R1]
    lappend s {*}[gums::wddlff::m1 R1 0 $gC0]
    lappend s {*}[gums::wddlff::li_v $gB1 C R5] {*}[gums::wddlff::via $gB1 R5]
    lappend s {*}[gums::wddlff::li_v $gC1 L R5] {*}[gums::wddlff::via $gC1 R5]
    lappend s {*}[gums::wddlff::li_v $gD1 H R5] {*}[gums::wddlff::via $gD1 R5]
    lappend s {*}[gums::wddlff::m1 R5 0 $gD1]

    # Reset gates: RS on lane L and RSB on lane H to the column edge
    lappend s {*}[gums::wddlff::li_h L 0 $gA2]
    lappend s {*}[gums::wddlff::li_h H 0 $gA0]

    # m: clear device and pass device, across the keeper gate on lane C,
    # and on R3 to the NAND gate
    lappend s {*}[gums::wddlff::li_v $C0 $n042 R3] {*}[gums::wddlff::li_v $C1 C $p042]
    lappend s {*}[gums::wddlff::li_h C $C0 $C1]
    lappend s {*}[gums::wddlff::via $C0 R3]
    lappend s {*}[gums::wddlff::li_v $gB3 C R3] {*}[gums::wddlff::via $gB3 R3]
    lappend s {*}[gums::wddlff::m1 R3 $gB3 $C0]

    # xb: NAND outputs and the keeper gate on R4, inverter gate on lane L
    lappend s {*}[gums::wddlff::li_v $B3 R4 $p042] {*}[gums::wddlff::via $B3 R4]
    lappend s {*}[gums::wddlff::stripe $B5 0.42 0.42] {*}[gums::wddlff::via $B5 R4]
    lappend s {*}[gums::wddlff::li_v $gC0 H R4] {*}[gums::wddlff::via $gC0 R4]
    lappend s {*}[gums::wddlff::m1 R4 $B3 $gC0]
    lappend s {*}[gums::wddlff::li_h L $B5 $gB4]

    # DATA: the pass device's contact reaches down over R2 and R3 (pin); R4
    # lies too near the CK pad of the pass device's gate
    set data [gums::wddlff::li_v $C2 R2 $p042]
    lappend s {*}$data

    # A VPWR shield in li1 between DATA and cq, from the rail down to 0.17 um
    # past the end of the DATA wire, at the li1 spacing from both: the data
    # input faces a supply and not the rail's own output clock
    lappend s {*}[gums::wddlff::shield $C2 $D1 [expr {[lindex $data 0 2] - 0.17}]]

    # cq and CKQ, the rail's own output clock
    lappend s {*}[gums::wddlff::stripe $D1 [{*}$w MN_cq1] [{*}$w MP_cq1]]
    lappend s {*}[gums::wddlff::li_h C $D1 $gD2]
    lappend s {*}[gums::wddlff::stripe $D3 [{*}$w MN_cq2] [{*}$w MP_cq2]] {*}[gums::wddlff::via $D3 R3]
    lappend s {*}[gums::wddlff::li_h L $D3 $gE0]
    lappend s {*}[gums::wddlff::li_v $gE3 L R3] {*}[gums::wddlff::via $gE3 R3]
    lappend s {*}[gums::wddlff::m1 R3 $D3 $gE3]

    # o, and OUT from the pfet to the nfets across the sb gate on lane C
    lappend s {*}[gums::wddlff::stripe $E1 [{*}$w MN_or] [{*}$w MP_q2]]
    lappend s {*}[gums::wddlff::li_v $E2 C [gums::wddlff::contact_edge p [{*}$w MP_q1]]]
    lappend s {*}[gums::wddlff::li_h C $E2 $E3]
    lappend s {*}[gums::wddlff::li_v $E3 $n042 C]
    return $s
}

# Pin pieces of a half in u: DATA and OUT
proc gums::wddlff::half_pins {at} {
    set p042 [gums::wddlff::contact_edge p 0.42]
    set C2 [dict get $at C2]
    set E3 [dict get $at E3]
    return [list \
        DATA [list [expr {$C2 - 0.085}] 1.105 [expr {$C2 + 0.085}] $p042] \
        OUT  [list [expr {$E3 - 0.085}] 0.765 [expr {$E3 + 0.085}] 1.275]]
}

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

proc gums::wddlff::column_plan {slots {start ""}} {
    variable column_start
    if {$start eq ""} { set start $column_start }
    set entries [gums::wddlff::parse [gums::wddlff::column_entries]]
    return [list $entries [gums::wddlff::positions $entries $start $slots]]
}

proc gums::wddlff::column_width {at} {
    variable column_end
    variable chain_back
    return [expr {[dict get $at [gums::wddlff::unit_output [lindex $chain_back end]]] + $column_end}]
}

proc gums::wddlff::column_wiring {cell at cw} {
    variable chain_front
    variable chain_back
    foreach {name x} $at { set $name $x }
    set w [list gums::wddlff::width_of $cell ""]
    set s {}

    # Reset ties at both edges. Left (true rail): RS from RST, RSB to VGND.
    # Right (false rail): RS to VGND, RSB from RST.
    set ta 0.30
    set tb 0.64
    lappend s {*}[gums::wddlff::li_h L 0 $ta] {*}[gums::wddlff::li_v $ta R0 L] {*}[gums::wddlff::via $ta R0]
    lappend s {*}[gums::wddlff::li_h H 0 $tb] {*}[gums::wddlff::li_v $tb 0 H]
    set ra [expr {$cw - $ta}]
    set rb [expr {$cw - $tb}]
    lappend s {*}[gums::wddlff::li_h L $ra $cw] {*}[gums::wddlff::li_v $ra 0 L]
    lappend s {*}[gums::wddlff::li_h H $rb $cw] {*}[gums::wddlff::li_v $rb R0 H] {*}[gums::wddlff::via $rb R0]

    # RST on R0: inverter output, NOR gate, both ties
    lappend s {*}[gums::wddlff::stripe $K0 [{*}$w MN_rst] [{*}$w MP_rst]] {*}[gums::wddlff::via $K0 R0]
    lappend s {*}[gums::wddlff::li_v $gK3 R0 L] {*}[gums::wddlff::via $gK3 R0]
    lappend s {*}[gums::wddlff::m1 R0 $ta $rb]

    # CKB: NOR pfet on lane H to the nfet contact, lane C to the CK inverter
    lappend s {*}[gums::wddlff::li_h H $K2 $K3]
    lappend s {*}[gums::wddlff::li_v $K3 [gums::wddlff::contact_edge n [{*}$w MN_ckbc]] H]
    lappend s {*}[gums::wddlff::li_h C $K3 $gK4]

    # CKB crosses the CK output to the second CK inverter on R2
    lappend s {*}[gums::wddlff::li_v $gK4 R2 C] {*}[gums::wddlff::via $gK4 R2]
    lappend s {*}[gums::wddlff::li_v $gK5 R2 C] {*}[gums::wddlff::via $gK5 R2]
    lappend s {*}[gums::wddlff::m1 R2 $gK4 $gK5]

    # CK on R5, which also feeds the first chain stage: the lanes past the
    # second inverter are taken by its pad and the wide supply contact
    lappend s {*}[gums::wddlff::stripe $K5 [{*}$w MN_ck] [{*}$w MP_ck]] {*}[gums::wddlff::via $K5 R5]
    lappend s {*}[gums::wddlff::li_v $gS1 H R5] {*}[gums::wddlff::via $gS1 R5]
    lappend s {*}[gums::wddlff::li_v $gN0 H R5] {*}[gums::wddlff::via $gN0 R5]
    lappend s {*}[gums::wddlff::li_v $gN3 H R5] {*}[gums::wddlff::via $gN3 R5]
    lappend s {*}[gums::wddlff::m1 R5 0 $cw]

    lappend s {*}[gums::wddlff::chain_wiring $cell $at $chain_front ""]

    # CKD1B on R2 to the NAND and the CKD1 inverter
    set S5b $S5o
    lappend s {*}[gums::wddlff::via $S5b R2]
    lappend s {*}[gums::wddlff::li_v $gN1 C R2] {*}[gums::wddlff::via $gN1 R2]
    lappend s {*}[gums::wddlff::li_v $gN2 C R2] {*}[gums::wddlff::via $gN2 R2]
    lappend s {*}[gums::wddlff::li_v $gD1 L R2] {*}[gums::wddlff::via $gD1 R2]
    lappend s {*}[gums::wddlff::m1 R2 $S5b $gD1]

    # P0B: nfet contact and pfet contact joined on lane C, out on R4
    lappend s {*}[gums::wddlff::li_v $N0 [gums::wddlff::contact_edge n [{*}$w MN_p0a]] C]
    lappend s {*}[gums::wddlff::li_v $N1 C [gums::wddlff::contact_edge p [{*}$w MP_p0a]]]
    lappend s {*}[gums::wddlff::li_h C $N0 $N1]
    lappend s {*}[gums::wddlff::via $N1 R4]
    lappend s {*}[gums::wddlff::li_v $N4 [gums::wddlff::contact_edge n [{*}$w MN_p0c]] R4] {*}[gums::wddlff::via $N4 R4]
    lappend s {*}[gums::wddlff::m1 R4 0 $cw]

    # CKD1 on R3
    lappend s {*}[gums::wddlff::stripe $D1o [{*}$w MN_d1] [{*}$w MP_d1]] {*}[gums::wddlff::via $D1o R3]
    lappend s {*}[gums::wddlff::m1 R3 0 $cw]

    lappend s {*}[gums::wddlff::chain_wiring $cell $at $chain_back D1o]

    # CKD3 on R1
    lappend s {*}[gums::wddlff::via [dict get $at [gums::wddlff::unit_output [lindex $chain_back end]]] R1]
    lappend s {*}[gums::wddlff::m1 R1 0 $cw]
    return $s
}

# Links and output stripes of chain units. PREVIOUS is the contact that
# drives the first unit ("" where its input comes otherwise). A single stage
# takes its input on lane C across its supply contact; the first gate of a
# pair takes it on R2 across the pair's first output, and the second gate
# takes that output on lane H.
proc gums::wddlff::chain_wiring {cell at units previous} {
    set w [list gums::wddlff::width_of $cell ""]
    set table [gums::wddlff::stage_table]
    set s {}
    foreach unit $units {
        if {[llength $unit] == 1} {
            set stage [lindex $unit 0]
            lassign [dict get $table $stage] pdev ndev
            if {$previous ne ""} {
                lappend s {*}[gums::wddlff::li_h C [dict get $at $previous] [dict get $at g$stage]]
            }
            lappend s {*}[gums::wddlff::stripe [dict get $at ${stage}b] [{*}$w $ndev] [{*}$w $pdev]]
        } else {
            lassign $unit first last
            set from [dict get $at $previous]
            set gate [dict get $at g$first]
            lappend s {*}[gums::wddlff::via $from R2]
            lappend s {*}[gums::wddlff::li_v $gate L R2] {*}[gums::wddlff::via $gate R2]
            lappend s {*}[gums::wddlff::m1 R2 $from $gate]
            foreach stage $unit {
                lassign [dict get $table $stage] pdev ndev
                lappend s {*}[gums::wddlff::stripe [dict get $at ${stage}o] [{*}$w $ndev] [{*}$w $pdev]]
            }
            lappend s {*}[gums::wddlff::li_h H [dict get $at ${first}o] [dict get $at g$last]]
        }
        set previous [gums::wddlff::unit_output $unit]
    }
    return $s
}

# Pin pieces of the column: a li1 strip on R2 that holds two access points
proc gums::wddlff::column_pins {at} {
    set gK0 [dict get $at gK0]
    set gK2 [dict get $at gK2]
    return [list \
        RESET_B [list [list [expr {$gK0 - 0.165}] 1.105 [expr {$gK0 + 0.545}] 1.275]] \
        CLK     [list [list [expr {$gK2 - 0.545}] 1.105 [expr {$gK2 + 0.165}] 1.275] \
                      [list [expr {$gK2 - 0.165}] 0.885 [expr {$gK2 + 0.165}] 1.275]]]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

# Slot widths that put every pin on the li1 x grid. zD in the half sets the
# distance from D to Q; the start of the column sets where CLK and RESET_B
# sit against D, and the last break of the column its width, so that both
# halves' pins land on the grid.
proc gums::wddlff::align {} {
    variable edge_margin
    variable column_start
    variable align_slot
    set site [gums::rule site_width]
    for {set i 0} {$i < 93} {incr i} {
        set zD [expr {0.56 + 0.005 * $i}]
        lassign [gums::wddlff::half_plan [list zD $zD]] hentries hat
        set d [expr {round(([dict get $hat E3] - [dict get $hat C2]) * 1000)}]
        if {$d % 460 == 0} break
    }
    if {$d % 460 != 0} { error "gums: no zD puts D and Q on the same x grid" }
    set c2 [expr {round([dict get $hat C2] * 1000)}]
    set last [expr {[dict get $hat E4] + 0.145 + $edge_margin}]
    for {set k 0} {$k < 93} {incr k} {
        set start [expr {$column_start + 0.005 * $k}]
        lassign [gums::wddlff::column_plan {} $start] centries cat
        if {(round([dict get $cat gK0] * 1000) + $c2) % 460 == 0} break
    }
    for {set j 0} {$j < 93} {incr j} {
        set zS [expr {0.56 + 0.005 * $j}]
        lassign [gums::wddlff::column_plan [list $align_slot $zS] $start] centries cat
        set cw [gums::wddlff::column_width $cat]
        set sites [expr {int(ceil(($cw + 2 * $last) / $site - 1e-9))}]
        foreach n [list $sites [expr {$sites + 1}]] {
            set width [expr {$n * $site}]
            set x0 [expr {($width - $cw) / 2.0}]
            set ok 1
            foreach x [list [expr {$x0 + [dict get $cat gK0]}] [expr {$x0 + [dict get $cat gK2]}] \
                           [expr {$x0 + $cw + [dict get $hat C2]}] [expr {$x0 - [dict get $hat C2]}]] {
                set nm [expr {round($x * 1000)}]
                if {($nm - 230) % 460 != 0} { set ok 0 }
            }
            if {$ok} {
                return [list zD $zD slot $zS start $start width $width x0 $x0 cw $cw]
            }
        }
    }
    error "gums: no column slot puts CLK, RESET_B and D on the li1 x grid"
}

proc gums::wddlff::build {cell} {
    set plan [gums::wddlff::align]
    dict with plan {}
    lassign [gums::wddlff::half_plan [list zD $zD]] hentries hat
    variable align_slot
    variable tap_slots
    lassign [gums::wddlff::column_plan [list $align_slot $slot] $start] centries cat

    # Shapes in the plans' own coordinates
    lassign [gums::wddlff::plan_shapes $hentries $hat [list gums::wddlff::width_of $cell _t]] hshapes hdevices
    lappend hshapes {*}[gums::wddlff::half_wiring $cell $hat]
    lassign [gums::wddlff::plan_shapes $centries $cat [list gums::wddlff::width_of $cell ""]] cshapes cdevices
    lappend cshapes {*}[gums::wddlff::column_wiring $cell $cat $cw]

    # Devices
    set left  [expr {$x0}]
    set right [expr {$x0 + $cw}]
    foreach side {t f} {
        foreach device $hdevices {
            lassign $device dev u
            set x [expr {$side eq "t" ? $left - $u : $right + $u}]
            set d [gums::device $cell ${dev}_$side]
            gums::place_device [dict get $d type] ${dev}_$side [dict get $d w] $x
        }
    }
    foreach device $cdevices {
        lassign $device dev v
        set d [gums::device $cell $dev]
        gums::place_device [dict get $d type] $dev [dict get $d w] [expr {$x0 + $v}]
    }
    select top cell
    expand
    flatten -nolabels $cell
    load $cell
    select clear
    gums::clear {ndiffc pdiffc locali metal1 mcon} -1 -1 [expr {$width + 1}] 4

    foreach shape $hshapes {
        lassign $shape layer a y0 b y1
        gums::rect $layer [expr {$left - $b}] $y0 [expr {$left - $a}] $y1
        gums::rect $layer [expr {$right + $a}] $y0 [expr {$right + $b}] $y1
    }
    foreach shape $cshapes {
        lassign $shape layer a y0 b y1
        gums::rect $layer [expr {$x0 + $a}] $y0 [expr {$x0 + $b}] $y1
    }

    set taps [lmap name $tap_slots { expr {$x0 + [dict get $cat $name]} }]
    foreach x $taps { gums::tap $x }
    gums::template $width $taps
    gums::wddlff::place_pins $hat $cat $left $right $x0 $width
    return $width
}

proc gums::wddlff::place_pins {hat cat left right x0 width} {
    set pins [gums::wddlff::half_pins $hat]
    set column [gums::wddlff::column_pins $cat]
    set index 1
    foreach port {CLK D D_N RESET_B} {
        switch -- $port {
            CLK - RESET_B {
                set rects [lmap r [dict get $column $port] {
                    lassign $r a y0 b y1
                    list [expr {$x0 + $a}] $y0 [expr {$x0 + $b}] $y1
                }]
            }
            D   { lassign [dict get $pins DATA] a y0 b y1
                  set rects [list [list [expr {$left - $b}] $y0 [expr {$left - $a}] $y1]] }
            D_N { lassign [dict get $pins DATA] a y0 b y1
                  set rects [list [list [expr {$right + $a}] $y0 [expr {$right + $b}] $y1]] }
        }
        foreach r $rects { gums::rect locali {*}$r }
        gums::port_label $port locali {*}[lindex $rects 0] $index signal input
        incr index
    }
    set ground [gums::rule rail VGND met1]
    set power  [gums::rule rail VPWR met1]
    # The taps tie the wells to the rails, so there is no VNB or VPB port
    gums::port_label VGND metal1 0 [dict get $ground bottom] $width [dict get $ground top] 5 ground inout
    gums::port_label VPWR metal1 0 [dict get $power bottom] $width [dict get $power top] 6 power inout
    lassign [dict get $pins OUT] a y0 b y1
    gums::port_label Q locali [expr {$left - $b}] $y0 [expr {$left - $a}] $y1 7 signal output
    gums::port_label Q_N locali [expr {$right + $a}] $y0 [expr {$right + $b}] $y1 8 signal output
}
