# ----------------------------------------------------------------------------
# scenario.tcl    Trials of a flop built from its pin roles
# ----------------------------------------------------------------------------

namespace eval char {
    variable slots
    array set slots {}
}

# ----------------------------------------------------------------------------
# Context
# ----------------------------------------------------------------------------

# The settling time slot (ns) and the output load (pF) are set for each
# load by char::at_load.
proc char::context {id} {
    set family [char::session $id family]
    return [dict create id $id family $family \
        vdd [dict get [char::session $id corner] vdd] \
        cell [char::session $id cell] slot 2.0 load 0.0]
}

proc char::role {ctx role} {
    return [dict get [dict get $ctx family] $role]
}

# Level of each output for a stored bit.
proc char::output_levels {ctx stored} {
    set result {}
    foreach {pin sense} [char::role $ctx outputs] {
        dict set result $pin [expr {$sense eq "true" ? $stored : !$stored}]
    }
    return $result
}

proc char::loads_of {ctx load} {
    set result {}
    foreach {pin sense} [char::role $ctx outputs] {
        dict set result $pin $load
    }
    return $result
}

# ----------------------------------------------------------------------------
# State preparation
# ----------------------------------------------------------------------------

# Waveforms that bring the cell from an asynchronous reset or set at t = 0
# to a stored bit with the given clock and data levels. keep names an
# asynchronous role (clear or preset) that stays asserted. Returns the
# waveforms and the time from which the trial's own edges may start.
proc char::prepare {ctx stored clock data {keep ""}} {
    set clock_pin [char::role $ctx clock]
    set data_pin  [char::role $ctx data]
    set clear     [char::role $ctx clear]
    set preset    [char::role $ctx preset]
    set slot      [dict get $ctx slot]
    set fast      [char::grid fast_slew]

    if {$keep ne ""} {
        set use $keep
    } elseif {$stored == 0 && $clear ne ""} {
        set use clear
    } elseif {$stored == 1 && $preset ne ""} {
        set use preset
    } elseif {$clear ne ""} {
        set use clear
    } else {
        set use preset
    }
    set forced [expr {$use eq "clear" ? 0 : 1}]
    if {$keep ne "" && $forced != $stored} {
        error "a held $keep cannot store $stored"
    }

    # Data holds its final level from the start where no clock edge comes
    # first, so that floating stack nodes begin at their DC levels.
    if {$forced == $stored && (!$clock || $keep ne "")} {
        set initial $data
    } else {
        set initial $stored
    }
    set waves [dict create $clock_pin [char::wave 0] $data_pin [char::wave $initial]]
    foreach {role pin} [char::asynchronous [dict get $ctx family]] {
        dict set waves $pin [char::wave [expr {$role eq $use ? 0 : 1}]]
    }

    set now 0.1
    if {$keep eq ""} {
        set waves [char::add_edge $waves [char::role $ctx $use] $now 1 $fast]
    }
    if {$forced != $stored} {
        set now [expr {$now + $slot}]
        set waves [char::add_edge $waves $clock_pin $now 1 $fast]
        if {!$clock} {
            set now [expr {$now + $slot}]
            set waves [char::add_edge $waves $clock_pin $now 0 $fast]
        }
    }
    if {$clock && [char::last_level $waves $clock_pin] == 0} {
        set now [expr {$now + $slot}]
        set waves [char::add_edge $waves $clock_pin $now 1 $fast]
    }
    if {[char::last_level $waves $data_pin] != $data} {
        set now [expr {$now + $slot}]
        set waves [char::add_edge $waves $data_pin $now $data $fast]
    }
    return [dict create waves $waves ready [expr {$now + $slot}]]
}

# ----------------------------------------------------------------------------
# Settled levels
# ----------------------------------------------------------------------------

# A level is read as a logic value within 10 % of a rail; between the bands
# it is neither (-1).
proc char::logic {vdd value} {
    if {$value <= 0.1 * $vdd} {
        return 0
    }
    if {$value >= 0.9 * $vdd} {
        return 1
    }
    return -1
}

# Whether a level has reached its rail to within 2 %, as the window of an
# energy or delay measurement needs.
proc char::settled {vdd value level} {
    if {$level} {
        return [expr {$value >= 0.98 * $vdd}]
    }
    return [expr {$value <= 0.02 * $vdd}]
}

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

# The context for one load: the slot is 2.5 times the time a captured 1
# takes to reach 90 % of the swing after a fast clock edge, found once a
# session and load with a generous first window.
proc char::at_load {ctx load} {
    variable slots
    set key [list [dict get $ctx id] $load]
    if {![info exists slots($key)]} {
        set slots($key) [char::calibrate $ctx $load]
    }
    return [dict replace $ctx load $load slot $slots($key)]
}

proc char::calibrate {ctx load} {
    set vdd   [dict get $ctx vdd]
    set slew  [char::grid fast_slew]
    set clock_pin [char::role $ctx clock]
    set ctx [dict replace $ctx slot 10.0 load $load]
    for {set attempt 0} {$attempt < [char::grid retries]} {incr attempt} {
        set prepared [char::prepare $ctx 0 0 1]
        set waves [dict get $prepared waves]
        set t50 [expr {[dict get $prepared ready] + [char::ramp $slew] / 2.0}]
        set waves [char::add_edge $waves $clock_pin $t50 1 $slew]
        set stop [expr {$t50 + [dict get $ctx slot]}]
        set measures {}
        set index 0
        dict for {pin level} [char::output_levels $ctx 1] {
            set threshold [expr {$level ? 0.9 * $vdd : 0.1 * $vdd}]
            lappend measures [list settle$index "when [char::node_of $pin]=$threshold td=[format %.9gn $t50]"]
            lappend measures [list final$index [char::measure_level $pin $stop]]
            incr index
        }
        set values [char::run_trial [dict get $ctx id] $waves [char::loads_of $ctx $load] $stop $measures]
        set worst 0.0
        set done 1
        set index 0
        dict for {pin level} [char::output_levels $ctx 1] {
            if {![char::settled $vdd [dict get $values final$index] $level]} {
                set done 0
            }
            set worst [expr {max($worst, [dict get $values settle$index] * 1e9 - $t50)}]
            incr index
        }
        if {$done} {
            return [expr {ceil(max(0.3, 2.5 * $worst) * 10.0) / 10.0}]
        }
        set ctx [dict replace $ctx slot [expr {2 * [dict get $ctx slot]}]]
    }
    error "the output does not settle within [dict get $ctx slot] ns at [format %g $load] pF"
}
