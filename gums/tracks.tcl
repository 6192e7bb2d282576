# ----------------------------------------------------------------------------
# tracks.tcl    Routing track grid and snapping
# ----------------------------------------------------------------------------

namespace eval gums {
    # Offset and pitch in um, from the kit's sky130_fd_sc_hd tracks.info
    variable track_grid
    array set track_grid {
        li1,x   {0.23 0.46}
        li1,y   {0.17 0.34}
        met1,x  {0.17 0.34}
        met1,y  {0.17 0.34}
    }
}

# ----------------------------------------------------------------------------
# Conversion to nanometres
# ----------------------------------------------------------------------------

# Decimal only: Tcl would read 010 as octal 8 and 0x10 as 16.
proc gums::track_number {what value} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "gums: $what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# snap_down and snap_up round the value to the nearest nanometre first, so a
# value within half a nanometre of a track counts as on it.
proc gums::to_nm {what value} {
    return [expr {round([gums::track_number $what $value] * 1000.0)}]
}

# Offset and pitch are refused off the nanometre grid rather than rounded,
# because a rounded grid would put pins beside the kit's tracks.
proc gums::grid_nm {offset pitch} {
    set result {}
    foreach what {offset pitch} value [list $offset $pitch] {
        set scaled [expr {[gums::track_number "track $what" $value] * 1000.0}]
        set nm [expr {round($scaled)}]
        if {abs($scaled - $nm) > 1e-6} {
            error "gums: track $what $value um is not on the 1 nm grid"
        }
        lappend result $nm
    }
    if {[lindex $result 1] <= 0} {
        error "gums: track pitch $pitch um is not positive"
    }
    return $result
}

proc gums::from_nm {nm} {
    set sign [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    return $sign[string trimright [string trimright $text 0] .]
}

# ----------------------------------------------------------------------------
# Snapping
# ----------------------------------------------------------------------------

# Index of the track at or below a value; Tcl integer division floors, so
# negative values land on the right track.
proc gums::track_below {value_nm offset_nm pitch_nm} {
    return [expr {($value_nm - $offset_nm) / $pitch_nm}]
}

# The nearer track is picked on the unrounded value, and a midpoint goes up.
# A value within 5e-7 nm of a midpoint counts as the midpoint, because a
# computed midpoint such as 0.1 + 0.36 lands just below it in floating point.
proc gums::snap {value offset pitch} {
    lassign [gums::grid_nm $offset $pitch] offset_nm pitch_nm
    set value_nm [expr {[gums::track_number value $value] * 1000.0}]
    set index [expr {entier(floor(($value_nm - $offset_nm) / $pitch_nm))}]
    set rest [expr {$value_nm - $offset_nm - $index * $pitch_nm}]
    if {2.0 * $rest >= $pitch_nm - 1e-6} { incr index }
    return [gums::from_nm [expr {$offset_nm + $index * $pitch_nm}]]
}

# A value within 1e-6 nm of a track counts as on it, for the same reason.
proc gums::snap_down {value offset pitch} {
    lassign [gums::grid_nm $offset $pitch] offset_nm pitch_nm
    set value_nm [expr {[gums::track_number value $value] * 1000.0}]
    set index [expr {entier(floor(($value_nm - $offset_nm + 1e-6) / $pitch_nm))}]
    return [gums::from_nm [expr {$offset_nm + $index * $pitch_nm}]]
}

proc gums::snap_up {value offset pitch} {
    lassign [gums::grid_nm $offset $pitch] offset_nm pitch_nm
    set value_nm [expr {[gums::track_number value $value] * 1000.0}]
    set index [expr {entier(ceil(($value_nm - $offset_nm - 1e-6) / $pitch_nm))}]
    return [gums::from_nm [expr {$offset_nm + $index * $pitch_nm}]]
}

# The distance is measured on the unrounded value, so 0.2311 is off the
# 0.23 track even though it rounds onto it.
proc gums::on_track {value offset pitch} {
    set nearest [gums::to_nm track [gums::snap $value $offset $pitch]]
    set scaled [expr {[gums::track_number value $value] * 1000.0}]
    return [expr {abs($scaled - $nearest) <= 1.0 + 1e-6}]
}

# ----------------------------------------------------------------------------
# Track coordinates
# ----------------------------------------------------------------------------

proc gums::track {layer axis index} {
    variable track_grid
    if {![info exists track_grid($layer,$axis)]} {
        error "gums: no $axis tracks for layer '$layer'"
    }
    if {![regexp {^[-+]?(0|[1-9][0-9]*)$} $index]} {
        error "gums: track index '$index' is not an integer"
    }
    lassign [gums::grid_nm {*}$track_grid($layer,$axis)] offset_nm pitch_nm
    return [gums::from_nm [expr {$offset_nm + $index * $pitch_nm}]]
}

proc gums::track_x {index {layer li1}} {
    return [gums::track $layer x $index]
}

proc gums::track_y {index {layer li1}} {
    return [gums::track $layer y $index]
}
