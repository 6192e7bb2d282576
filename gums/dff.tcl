# ----------------------------------------------------------------------------
# dff.tcl    Floorplan and wiring of the single-rail flops
# ----------------------------------------------------------------------------
# The wiring below is written for the family and is not derived from the
# device table, so that LVS compares two independent descriptions.

namespace eval gums::dff {
    # Columns from left to right. c: contact column (p net, n net),
    # g: gate column (p device, n device), z: empty slot between chains.
    variable columns {
        c A0 p2    x
        g a0 MP_mf  MN_mi
        c A1 M     n1
        g a1 MP_di  MN_di
        c A2 p1    M
        g a2 MP_mi  MN_mf
        c A3 VPWR  n2
        g a3 MP_mfb MN_mfb
        c A4 p2    x
        z Z0 -     -
        c A5 M     x
        g a4 MP_mr  MN_mr
        c A6 VPWR  VGND
        g a5 MP_mb  MN_mb
        c A7 MB    MB
        z Z1 -     -
        c K0 CKB   CKB
        g k0 MP_ckb MN_ckb
        c K1 VPWR  VGND
        g k1 MP_ck  MN_ck
        c K2 CK    CK
        z Z2 -     -
        c B0 MB    MB
        g t  MP_st  MN_st
        c B1 S     S
        g f  MP_sf  MN_sf
        c B2 p3    n5
        g g  MP_sfb MN_sfb
        c B3 VPWR  VGND
        g r  MP_sr  MN_sr
        c N1 SB    n4
        g s  MP_ss  MN_ss
        c N2 VPWR  SB
        z Z3 -     -
        c O0 VPWR  VGND
        g o  MP_q:1/2 MN_q
        c O1 Q     Q
        g o2 MP_q:2/2 -
        c O2 VPWR  -
    }

    # Gate contacts: column, lane, and for split gates the side (n or p)
    variable pads {
        a0 L both   a1 C both   a2 H both   a3 C both   a4 H both   a5 L both
        k0 C both   k1 C both
        t  L n      t  H p      f  L n      f  H p
        g  C both   r  H both   s  L both   o  O both
    }

    # Gates joined by a poly bar in a lane instead of a contact of their own:
    # the second finger of the output pfet
    variable bars {o o2 O}

    # Contact columns with li1 in the channel, which need the wide half pitch
    variable wide {A1 A2 A5 A7 K0 K1 K2 B0 B1 B3 N1 N2 O1}

    # Slot widths, contact to contact, of the empty slots; see align
    variable start 0.280
    variable slots {Z0 0.560 Z1 0.560 Z2 0.560 Z3 0.560}
}

# ----------------------------------------------------------------------------
# Column positions
# ----------------------------------------------------------------------------

proc gums::dff::positions {start slots} {
    variable columns
    variable wide
    set x $start
    set previous ""
    set where [dict create]
    foreach {kind name pside nside} $columns {
        if {$previous ne ""} {
            if {$kind eq "z"} {
                set x [expr {$x + [dict get $slots $name] / 2.0}]
            } elseif {$previous eq "z"} {
                set x [expr {$x + $last_slot / 2.0}]
            } else {
                set contact [expr {$kind eq "c" ? $name : $previous_name}]
                set x [expr {$x + ($contact in $wide ? $gums::half_wide : $gums::half_narrow)}]
            }
        }
        if {$kind eq "z"} { set last_slot [dict get $slots $name] }
        dict set where $name $x
        set previous $kind
        set previous_name $name
    }
    return $where
}

# The start and the empty slots are widened, each in turn, until the pin
# of the block after it can sit on a track.
proc gums::dff::align {start slots} {
    set order {start D Z1 CLK Z2 RESET_B Z3 Q}
    dict set slots start $start
    foreach {slot port} $order {
        set base [dict get $slots $slot]
        set found 0
        for {set step 0} {$step < 93} {incr step} {
            dict set slots $slot [expr {$base + 0.005 * $step}]
            set x [gums::dff::positions [dict get $slots start] $slots]
            lassign [dict get [gums::dff::pin_spots $x] $port] cx y0 y1 reach
            if {$reach eq "right"} {
                set cx [expr {$cx + 0.0825}]
                set reach 0.1675
            }
            if {![catch {gums::dff::pin_point $cx $reach $y0 $y1}]} {
                set found 1
                break
            }
        }
        if {!$found} { error "gums: no slot width puts $port on a track" }
    }
    return $slots
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc gums::dff::build {cell} {
    variable columns
    variable pads
    variable start
    variable slots

    set aligned [gums::dff::align $start $slots]
    set x [gums::dff::positions [dict get $aligned start] $aligned]
    set width [gums::dff::cell_width $x]

    # Devices, a finger each
    foreach {kind name pdev ndev} $columns {
        if {$kind ne "g"} continue
        foreach item [list $pdev $ndev] {
            if {$item eq "-"} continue
            lassign [gums::dff::part $cell $item] dev type w
            if {![gums::row_room $type $w]} {
                error "gums: $cell column $name: $dev ($w um) reaches past the template's implant edge"
            }
            gums::place_device $type ${dev}_$name $w [dict get $x $name]
        }
    }
    select top cell
    expand
    flatten -nolabels $cell
    load $cell
    select clear
    set bbox [list -1 -1 [expr {$width + 1}] 4]
    gums::clear {ndiffc pdiffc locali metal1 mcon} {*}$bbox

    # Diffusion and contacts
    gums::dff::contacts $cell $x

    # Gate poly and poly contacts
    gums::dff::gates $cell $x

    gums::template $width
    gums::dff::wire $x
    gums::dff::place_pins $x
    return $width
}

proc gums::dff::cell_width {x} {
    set site [gums::rule site_width]
    set right [expr {[dict get $x O2] + 0.335}]
    return [expr {ceil($right / $site - 1e-9) * $site}]
}

# Width of the device of one row in a gate column, 0 where there is none
proc gums::dff::row_width {cell columns_list index type} {
    if {$index < 0 || $index >= [llength $columns_list]} { return 0 }
    lassign [lindex $columns_list $index] kind name pdev ndev
    if {$kind ne "g"} { return 0 }
    set dev [expr {$type eq "p" ? $pdev : $ndev}]
    if {$dev eq "-"} { return 0 }
    return [lindex [gums::dff::part $cell $dev] 2]
}

# Device, type and finger width of a column's item: NAME, or NAME:I/K for
# finger I of K. The fingers are whole hundredths of a um, so that each
# device's centre stays on the 5 nm grid, and the first ones take the
# remainder.
proc gums::dff::part {cell item} {
    set index 1
    set fingers 1
    if {[regexp {^(.+):([1-9])/([1-9])$} $item -> item index fingers]} {}
    set device [gums::device $cell $item]
    set hundredths [expr {round([dict get $device w] * 100.0)}]
    set units [expr {$hundredths / $fingers + ($index <= $hundredths % $fingers ? 1 : 0)}]
    return [list $item [dict get $device type] [expr {$units / 100.0}]]
}

proc gums::dff::contacts {cell x} {
    variable columns
    set list {}
    foreach {kind name pside nside} $columns { lappend list [list $kind $name $pside $nside] }
    for {set i 0} {$i < [llength $list]} {incr i} {
        lassign [lindex $list $i] kind name pnet nnet
        if {$kind ne "c"} continue
        foreach type {p n} net [list $pnet $nnet] {
            set left  [gums::dff::row_width $cell $list [expr {$i - 1}] $type]
            set right [gums::dff::row_width $cell $list [expr {$i + 1}] $type]
            if {$left == 0 && $right == 0} continue
            set reach [expr {$name in $gums::dff::wide ? $gums::half_wide : $gums::half_narrow}]
            gums::diff_contact $type [dict get $x $name] $left $right $net $reach
        }
    }
}

proc gums::dff::gates {cell x} {
    variable columns
    variable pads
    variable bars
    foreach {kind name pdev ndev} $columns {
        if {$kind ne "g"} continue
        set gx [dict get $x $name]
        set pw [expr {$pdev eq "-" ? 0 : [lindex [gums::dff::part $cell $pdev] 2]}]
        set nw [expr {$ndev eq "-" ? 0 : [lindex [gums::dff::part $cell $ndev] 2]}]
        set split 0
        foreach {column lane side} $pads {
            if {$column eq $name && $side ne "both"} { set split 1 }
        }

        # A one-row gate that a bar joins to its neighbour
        foreach {first second lane} $bars {
            if {$name ne $second} continue
            if {$nw > 0} {
                gums::gate_poly $gx n $nw $gums::lane($lane)
            } else {
                gums::gate_poly $gx p $pw $gums::lane($lane)
            }
            set x0 [dict get $x $first]
            gums::rect poly [expr {min($x0, $gx) - 0.075}] [expr {$gums::lane($lane) - 0.075}] \
                [expr {max($x0, $gx) + 0.075}] [expr {$gums::lane($lane) + 0.075}]
            set split 1
        }
        if {!$split} {
            lassign [gums::row_extent n $nw] - ntop
            lassign [gums::row_extent p $pw] pbottom -
            gums::rect poly [expr {$gx - 0.075}] $ntop [expr {$gx + 0.075}] $pbottom
        }
        foreach {column lane side} $pads {
            if {$column ne $name} continue
            foreach type {n p} w [list $nw $pw] item [list $ndev $pdev] {
                if {$w == 0} continue
                set dev [lindex [split $item :] 0]
                if {![gums::pad_room $lane $type $w]} {
                    error "gums: $cell column $name: $dev ($w um) leaves no room for a poly contact in lane $lane"
                }
            }
            if {$split} {
                if {$side eq "n"} {
                    gums::gate_poly $gx n $nw $gums::lane($lane)
                } else {
                    gums::gate_poly $gx p $pw $gums::lane($lane)
                }
            }
            gums::poly_pad $gx $lane
        }
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc gums::dff::wire {x} {
    foreach name [dict keys $x] { set $name [dict get $x $name] }
    set nc 0.51
    set pc 2.21
    set lane_l_top [expr {$gums::lane(L) + 0.085}]
    set lane_l_bot [expr {$gums::lane(L) - 0.085}]
    set lane_c_top [expr {$gums::lane(C) + 0.085}]
    set lane_c_bot [expr {$gums::lane(C) - 0.085}]
    set lane_h_top [expr {$gums::lane(H) + 0.085}]
    set lane_h_bot [expr {$gums::lane(H) - 0.085}]

    # M: input and reset outputs to the inverter gate in lane L
    gums::li_vertical $A1 $lane_l_bot $pc
    gums::li_vertical $A2 $nc $lane_l_top
    gums::li_vertical $A5 $lane_l_bot $pc
    gums::li_lane L $A1 $a5

    # x, the foot of both stacks, and the p2 jumper over the VPWR contact
    gums::via $A0 MN
    gums::via $A4 MN
    gums::via $A5 MN
    gums::m1_track MN $A0 $A5 $gums::m1_narrow
    gums::via $A0 MP
    gums::via $A4 MP
    gums::m1_track MP $A0 $A4 $gums::m1_narrow

    # MB: feedback gate on MM, across the M wire of A5, and out on MN
    gums::li_vertical $A7 $nc $pc
    gums::via $a3 MM
    gums::via $A7 MM
    gums::m1_track MM $a3 $A7 $gums::m1_narrow
    gums::via $A7 MN
    gums::m1_track MN $A7 $B0 $gums::m1_narrow

    # RESET_B: master gate up to MP, along it to the slave NAND
    gums::li_vertical $a4 $lane_h_bot [expr {$pc + 0.085}]
    gums::via $a4 MP
    gums::m1_track MP $a4 $r
    gums::li_vertical $r $lane_h_bot [expr {$pc + 0.085}]
    gums::via $r MP

    # CK: master gate on MH, slave TG on ML, slave feedback on MH
    gums::via $a2 MH
    gums::m1_track MH $a2 $f
    gums::li_vertical $K2 $nc $pc
    gums::via $K2 MH
    gums::via $K2 ML
    gums::m1_track ML $K2 $t
    gums::via $t ML
    gums::via $f MH

    # CKB: master gate on ML, buffer gate in lane H, slave gates on MM
    gums::via $a0 ML
    gums::m1_track ML $a0 $K0
    gums::li_vertical $K0 $nc $pc
    gums::via $K0 ML
    gums::li_lane H $K0 $k1
    gums::li_vertical $k1 $lane_c_bot $lane_h_top
    gums::via $k1 MM
    gums::m1_track MM $k1 $f
    gums::li_vertical $t $lane_c_bot $lane_h_top
    gums::via $t MM
    gums::li_vertical $f $lane_l_bot $lane_c_top
    gums::via $f MM

    # MB, slave side
    gums::li_vertical $B0 $nc $pc
    gums::via $B0 MN

    # S: TG and feedback outputs to the NAND gate on MN
    gums::li_vertical $B1 $nc $pc
    gums::via $B1 MN
    gums::m1_track MN $B1 $s
    gums::li_vertical $s [expr {$nc - 0.085}] $lane_l_top
    gums::via $s MN

    # SB: NAND outputs in lane C to the feedback gate, and from the NAND's
    # nfet contact in lane O to the output gate, below the contacts of a
    # wide output pfet
    gums::li_vertical $N1 $lane_c_bot $pc
    gums::li_vertical $N2 $nc $lane_c_top
    gums::li_lane C $g $N2
    gums::li_lane O $N2 $o

    # Q
    gums::li_vertical $O1 $nc $pc
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Each pin label sits on a li1 track crossing (x 0.23 + 0.46i, y 0.17 + 0.34j)
# inside a widened piece of its net's li1.

proc gums::dff::pin_spots {x} {
    set nc 0.51
    return [list \
        CLK     [list [dict get $x k0] 0.765 1.435 0.165] \
        D       [list [dict get $x a1] 1.265 1.955 0.165] \
        RESET_B [list [dict get $x r]  1.665 1.955 0.165] \
        Q       [list [dict get $x O1] 1.100 1.700 right]]
}

proc gums::dff::place_pins {x} {
    set spots [gums::dff::pin_spots $x]
    set index 1
    foreach port {CLK D RESET_B} {
        lassign [dict get $spots $port] cx y0 y1 reach
        set x0 [expr {$cx - $reach}]
        set x1 [expr {$cx + $reach}]
        gums::rect locali $x0 $y0 $x1 $y1
        gums::dff::pin_point $cx $reach $y0 $y1
        gums::port_label $port locali $x0 $y0 $x1 $y1 $index signal input
        incr index
    }

    # Supplies and wells, in the kit's port order
    set height [gums::rule cell_height]
    set width [gums::dff::cell_width $x]
    set ground [gums::rule rail VGND met1]
    set power  [gums::rule rail VPWR met1]
    gums::port_label VGND metal1 0 [dict get $ground bottom] $width [dict get $ground top] 4 ground inout
    gums::port_label VNB pwell 0.145 -0.085 0.315 0.085 5 ground inout
    gums::port_label VPB nwell 0.145 [expr {$height - 0.085}] 0.315 [expr {$height + 0.085}] 6 power inout
    gums::port_label VPWR metal1 0 [dict get $power bottom] $width [dict get $power top] 7 power inout

    # Q widens to the right of its column
    lassign [dict get $spots Q] cx y0 y1
    set x0 [expr {$cx - 0.085}]
    set x1 [expr {$cx + 0.25}]
    gums::rect locali $x0 $y0 $x1 $y1
    gums::dff::pin_point [expr {$cx + 0.0825}] 0.1675 $y0 $y1
    gums::port_label Q locali $x0 $y0 $x1 $y1 8 signal output
}

# A track crossing whose 0.17 um label fits inside the li1 piece centred at
# cx with half width reach, between y0 and y1.
proc gums::dff::pin_point {cx reach y0 y1} {
    set px [gums::snap $cx 0.23 0.46]
    if {abs($px - $cx) > $reach - 0.085 + 1e-6} {
        error "gums: no li1 x track within reach of $cx"
    }
    for {set j 0} {$j < 8} {incr j} {
        set py [expr {0.17 + 0.34 * $j}]
        if {$py - 0.085 >= $y0 - 1e-6 && $py + 0.085 <= $y1 + 1e-6} {
            return [list $px $py]
        }
    }
    error "gums: no li1 y track between $y0 and $y1"
}
