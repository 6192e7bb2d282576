# ----------------------------------------------------------------------------
# floorplan.tcl    Finger count and width estimate of a device table
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizing netlist lef} {
    source [file join $root gums $part.tcl]
}

namespace eval floorplan {
    # The kit cell whose packing the estimate assumes
    variable kit_cell  sky130_fd_sc_hd__dfrtp_1
    variable site      0.46

    # Free span between two tap cells of a row: tapcell -distance 14 of
    # the sky130hd platform puts them 27.6 um apart, less one tap cell.
    variable max_sites 59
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

# Widths in um of the nfets and pfets of CELL in a kit SPICE netlist, as a
# dict of n and p. special_nfet_01v8 counts as an nfet.
proc floorplan::kit_devices {text cell} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "no subcircuit $cell"
    }
    set widths [dict create n {} p {}]
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\.ends} $line]} {
            return $widths
        }
        if {![regexp -nocase {^X} $line]} {
            continue
        }
        if {![regexp {\s(sky130_fd_pr__\S+)\s.*\mw=([0-9.e+-]+)u\M} $line -> model width]} {
            error "unreadable device line of $cell: $line"
        }
        switch -glob -- $model {
            *nfet_01v8      { dict lappend widths n [expr {$width * 1e-6}] }
            *pfet_01v8_hvt  { dict lappend widths p [expr {$width * 1e-6}] }
            default         { error "device of $cell has an unknown model $model" }
        }
    }
    error "subcircuit $cell has no .ends"
}

# Packing of the kit cell: its widest nfet and pfet, taken as the row's
# widest finger, and its width over its larger finger count.
proc floorplan::kit_packing {spice lef cell} {
    set width [lindex [gums::lef_size $lef $cell] 0]
    set devices [floorplan::kit_devices [floorplan::read_text $spice] $cell]
    foreach type {n p} {
        if {[llength [dict get $devices $type]] == 0} {
            error "$cell has no ${type}fet"
        }
    }
    set widest_n [tcl::mathfunc::max {*}[dict get $devices n]]
    set widest_p [tcl::mathfunc::max {*}[dict get $devices p]]
    set fingers [expr {max([floorplan::fingers [dict get $devices n] $widest_n],
                           [floorplan::fingers [dict get $devices p] $widest_p])}]
    return [dict create widest_n $widest_n widest_p $widest_p \
                pitch [expr {$width / $fingers}] kit_width $width kit_fingers $fingers]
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
        if {![string is double -strict $width] || $width <= 0} {
            error "device width '$width' is not a positive number"
        }
        incr count [expr {int(ceil($width / $widest - 1e-9))}]
    }
    return $count
}

# Estimate of a list of device dicts (type, w) at PACKING.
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
    set width [expr {max($n, $p) * [dict get $packing pitch]}]
    return [dict create devices [llength $devices] \
                nfets [llength [dict get $widths n]] pfets [llength [dict get $widths p]] \
                n_fingers $n p_fingers $p width_um $width \
                sites [expr {int(ceil($width / $site - 1e-9))}]]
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

    puts [format "# packing of %s: %.3f um a finger (%.2f um, %d fingers),\
                  widest nfet %.2f um, widest pfet %.2f um" $kit_cell \
              [dict get $packing pitch] [dict get $packing kit_width] \
              [dict get $packing kit_fingers] [dict get $packing widest_n] \
              [dict get $packing widest_p]]
    foreach name {devices nfets pfets n_fingers p_fingers} {
        puts "$name = [dict get $figures $name]"
    }
    puts [format "width_um = %.2f" [dict get $figures width_um]]
    puts "sites = [dict get $figures sites]"
    floorplan::check $figures
}

proc floorplan::check {figures} {
    variable max_sites
    if {[dict get $figures sites] > $max_sites} {
        error [format "the estimate of %.2f um, %d sites, is wider than %d sites" \
                   [dict get $figures width_um] [dict get $figures sites] $max_sites]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {floorplan::main $argv} message]} {
        puts stderr "floorplan: $message"
        exit 1
    }
    exit 0
}
