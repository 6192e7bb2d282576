# ----------------------------------------------------------------------------
# floorplan.tcl    Column count and width estimate of a device table
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {rules sizing netlist lef} {
    source [file join $root gums $part.tcl]
}

namespace eval floorplan {
    # The kit cell whose packing the estimate assumes
    variable kit_cell  sky130_fd_sc_hd__dfrtp_1
    variable site      0.46

    # Free span between two tap cells of a row: tapcell -distance 14 of
    # the sky130hd platform puts them 27.6 um apart, less one tap cell.
    variable max_sites 59

    # An nfet and a pfet of different gates share a gate column only when
    # both poly contacts fit in the channel between them. The rows reach
    # from 0.145 to 2.575 um, the furthest edges at which a 0.42 um finger
    # still holds a signal contact clear of the rail's li1. A poly contact
    # keeps 0.19 um from n diffusion (licon.14) and 0.235 um from p
    # diffusion (psdm), and two of them, 0.27 um of poly each, need 0.48 um
    # between centres: the two fingers may be 1.355 um wide together.
    variable row_low    0.145
    variable row_high   2.575
    variable keep_n     0.19
    variable keep_p     0.235
    variable licon      0.17
    variable pad_pitch  0.48
    variable min_width  0.42

    # Horizontal routing over a clock column that sits between the two rail
    # halves: the met1 tracks between the rails, and at most one li1 lane,
    # because every stage of the column takes its output across the channel.
    variable track_offset 0.17
    variable track_pitch  0.34
    variable met1_width   0.14
    variable met1_space   0.14
    variable li1_lanes    1
    variable supplies     {VPWR VGND VPB VNB}
}

proc floorplan::stack_limit {} {
    variable row_low
    variable row_high
    variable keep_n
    variable keep_p
    variable licon
    variable pad_pitch
    return [expr {$row_high - $row_low - $keep_n - $keep_p - $licon - $pad_pitch}]
}

# ----------------------------------------------------------------------------
# Kit cell
# ----------------------------------------------------------------------------

proc floorplan::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    return [read [set handle [open $path r]]][close $handle]
}

# Devices of CELL in a kit SPICE netlist, as dicts of name, type, gate and
# width in um. special_nfet_01v8 counts as an nfet.
proc floorplan::kit_devices {text cell} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "no subcircuit $cell"
    }
    set devices {}
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\.ends} $line]} {
            return $devices
        }
        if {![regexp -nocase {^X} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s.*\mw=([0-9.e+-]+)u\M} \
                  $line -> name gate model width]} {
            error "unreadable device line of $cell: $line"
        }
        switch -glob -- $model {
            *nfet_01v8      { set type n }
            *pfet_01v8_hvt  { set type p }
            default         { error "device of $cell has an unknown model $model" }
        }
        lappend devices [dict create name $name type $type g $gate w [expr {$width * 1e-6}]]
    }
    error "subcircuit $cell has no .ends"
}

# Packing of the kit cell: its widest nfet and pfet, taken as the row's
# widest finger, and its width over its gate columns.
proc floorplan::kit_packing {spice lef cell} {
    set width [lindex [gums::lef_size $lef $cell] 0]
    set devices [floorplan::kit_devices [floorplan::read_text $spice] $cell]
    foreach type {n p} {
        if {[llength [floorplan::widths $devices $type]] == 0} {
            error "$cell has no ${type}fet"
        }
    }
    set widest_n [tcl::mathfunc::max {*}[floorplan::widths $devices n]]
    set widest_p [tcl::mathfunc::max {*}[floorplan::widths $devices p]]
    set columns [floorplan::columns $devices $widest_n $widest_p]
    return [dict create widest_n $widest_n widest_p $widest_p \
                pitch [expr {$width / $columns}] kit_width $width kit_columns $columns]
}

proc floorplan::widths {devices type} {
    set widths {}
    foreach device $devices {
        if {[dict get $device type] eq $type} { lappend widths [dict get $device w] }
    }
    return $widths
}

# ----------------------------------------------------------------------------
# Count and estimate
# ----------------------------------------------------------------------------

# Fingers of devices of WIDTHS drawn at most WIDEST wide each.
proc floorplan::fingers {widths widest} {
    if {$widest <= 0} {
        error "widest finger $widest um is not positive"
    }
    set count 0
    foreach width $widths {
        incr count [llength [floorplan::fold [dict create name - g - type - w $width] $widest]]
    }
    return $count
}

# Fingers {name gate width type} of one device, each at most WIDEST wide
# and no narrower than the model's minimum
proc floorplan::fold {device widest} {
    variable min_width
    set w [dict get $device w]
    if {![string is double -strict $w] || $w <= 0} {
        error "device width '$w' is not a positive number"
    }
    set count [expr {int(ceil($w / $widest - 1e-9))}]
    if {$w / $count < $min_width - 1e-9} {
        set count [expr {max(1, int(floor($w / $min_width + 1e-9)))}]
    }
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend fingers [list [dict get $device name] [dict get $device g] \
                             [expr {$w / $count}] [dict get $device type]]
    }
    return $fingers
}

# An nfet and a pfet finger share a gate column
proc floorplan::stacks {n p} {
    expr {[lindex $n 1] eq [lindex $p 1] ||
          [lindex $n 2] + [lindex $p 2] <= [floorplan::stack_limit] + 1e-9}
}

# Largest number of nfet fingers that each share a column with a pfet
# finger of their own, by augmenting paths
proc floorplan::matching {nfingers pfingers} {
    set partner [dict create]
    set count 0
    for {set i 0} {$i < [llength $nfingers]} {incr i} {
        set seen [dict create]
        if {[floorplan::augment $i $nfingers $pfingers partner seen]} { incr count }
    }
    return $count
}

proc floorplan::augment {i nfingers pfingers partnerName seenName} {
    upvar $partnerName partner $seenName seen
    for {set j 0} {$j < [llength $pfingers]} {incr j} {
        if {[dict exists $seen $j]} continue
        if {![floorplan::stacks [lindex $nfingers $i] [lindex $pfingers $j]]} continue
        dict set seen $j 1
        if {![dict exists $partner $j] ||
            [floorplan::augment [dict get $partner $j] $nfingers $pfingers partner seen]} {
            dict set partner $j $i
            return 1
        }
    }
    return 0
}

# Gate columns of DEVICES with the pfets folded at P_WIDEST
proc floorplan::column_count {devices n_widest p_widest} {
    set nfingers {}
    set pfingers {}
    foreach device $devices {
        switch -- [dict get $device type] {
            n       { lappend nfingers {*}[floorplan::fold $device $n_widest] }
            p       { lappend pfingers {*}[floorplan::fold $device $p_widest] }
            default { error "device [dict get $device name] has an unknown type '[dict get $device type]'" }
        }
    }
    return [expr {[llength $nfingers] + [llength $pfingers] - [floorplan::matching $nfingers $pfingers]}]
}

# The pfets are folded at the row's widest finger, or where that gives
# more columns, at the widest finger that stacks over a minimum nfet.
proc floorplan::columns {devices n_widest p_widest} {
    variable min_width
    set best [floorplan::column_count $devices $n_widest $p_widest]
    set narrow [expr {[floorplan::stack_limit] - $min_width}]
    if {$narrow < $p_widest} {
        set best [expr {min($best, [floorplan::column_count $devices $n_widest $narrow])}]
    }
    return $best
}

# Estimate of a list of device dicts (name, type, g, w) at PACKING.
proc floorplan::estimate {devices packing} {
    variable site
    set widths [dict create n {} p {}]
    foreach device $devices {
        set type [dict get $device type]
        if {$type ni {n p}} {
            error "device [dict get $device name] has an unknown type '$type'"
        }
        dict lappend widths $type [dict get $device w]
    }
    set n [floorplan::fingers [dict get $widths n] [dict get $packing widest_n]]
    set p [floorplan::fingers [dict get $widths p] [dict get $packing widest_p]]
    set columns [floorplan::columns $devices [dict get $packing widest_n] [dict get $packing widest_p]]
    set width [expr {$columns * [dict get $packing pitch]}]
    set crossing [floorplan::crossings $devices]
    return [dict create devices [llength $devices] \
                nfets [llength [dict get $widths n]] pfets [llength [dict get $widths p]] \
                n_fingers $n p_fingers $p columns $columns width_um $width \
                sites [expr {int(ceil($width / $site - 1e-9))}] \
                crossings [llength $crossing] crossing_nets $crossing \
                tracks [floorplan::tracks]]
}

# ----------------------------------------------------------------------------
# Clock column between the rail halves
# ----------------------------------------------------------------------------

# Nets that join devices of the true half (names ending in _t) to devices of
# the false half (_f), and so cross a column placed between them
proc floorplan::crossings {devices} {
    variable supplies
    set sides [dict create]
    foreach device $devices {
        set name [dict get $device name]
        if {[string match *_t $name]} {
            set side t
        } elseif {[string match *_f $name]} {
            set side f
        } else {
            continue
        }
        foreach terminal {d g s} {
            if {![dict exists $device $terminal]} continue
            set net [dict get $device $terminal]
            if {$net in $supplies} continue
            dict set sides $net $side 1
        }
    }
    set nets {}
    dict for {net seen} $sides {
        if {[dict exists $seen t] && [dict exists $seen f]} { lappend nets $net }
    }
    return [lsort $nets]
}

# met1 tracks between the rails, and the li1 lanes
proc floorplan::tracks {} {
    variable track_offset
    variable track_pitch
    variable met1_width
    variable met1_space
    variable li1_lanes
    set low  [expr {[dict get [gums::rule rail VGND met1] top] + $met1_space + $met1_width / 2.0}]
    set high [expr {[dict get [gums::rule rail VPWR met1] bottom] - $met1_space - $met1_width / 2.0}]
    set count 0
    for {set k 0} {$k < 20} {incr k} {
        set y [expr {$track_offset + $k * $track_pitch}]
        if {$y >= $low - 1e-9 && $y <= $high + 1e-9} { incr count }
    }
    return [expr {$count + $li1_lanes}]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc floorplan::main {arguments} {
    variable kit_cell
    global env

    set usage "usage: tclsh scripts/floorplan.tcl CELL ?CIRCUIT?"
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error $usage
    }
    lassign $arguments cell circuit
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set packing [floorplan::kit_packing \
        [file join $library spice sky130_fd_sc_hd.spice] \
        [file join $library lef sky130_fd_sc_hd.lef] $kit_cell]
    set figures [floorplan::estimate [gums::netlist $cell $circuit] $packing]

    puts [format "# packing of %s: %.3f um a column (%.2f um, %d columns),\
                  widest nfet %.2f um, widest pfet %.2f um" $kit_cell \
              [dict get $packing pitch] [dict get $packing kit_width] \
              [dict get $packing kit_columns] [dict get $packing widest_n] \
              [dict get $packing widest_p]]
    foreach name {devices nfets pfets n_fingers p_fingers columns} {
        puts "$name = [dict get $figures $name]"
    }
    puts [format "width_um = %.2f" [dict get $figures width_um]]
    puts "sites = [dict get $figures sites]"
    puts "crossings = [dict get $figures crossings]"
    puts "tracks = [dict get $figures tracks]"
    if {[dict get $figures crossings] > 0} {
        puts "# nets across a clock column between the halves: [dict get $figures crossing_nets]"
    }
    floorplan::check $figures
}

proc floorplan::check {figures} {
    variable max_sites
    set problems {}
    if {[dict get $figures sites] > $max_sites} {
        lappend problems [format "the estimate of %.2f um, %d sites, is wider than %d sites" \
                              [dict get $figures width_um] [dict get $figures sites] $max_sites]
    }
    if {[dict get $figures crossings] > [dict get $figures tracks]} {
        lappend problems [format "%d nets cross a clock column between the halves, which has %d tracks" \
                              [dict get $figures crossings] [dict get $figures tracks]]
    }
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {floorplan::main $argv} message]} {
        puts stderr "floorplan: $message"
        exit 1
    }
    exit 0
}
