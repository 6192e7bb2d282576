# ----------------------------------------------------------------------------
# constraint.tcl    Setup, hold, recovery, removal and pulse width trials
# ----------------------------------------------------------------------------

namespace eval char {}

# ----------------------------------------------------------------------------
# Timing checks against the rising clock
# ----------------------------------------------------------------------------

# One trial of a check. kind is setup, hold, recovery or removal; level is
# the level the constrained pin moves to; value (ns) is the time from the
# constrained edge to the clock edge (setup, recovery) or from the clock
# edge to the constrained edge (hold, removal), at 50 % crossings.
proc char::check_plan {kind level clock_slew pin_slew value ctx} {
    set slot      [dict get $ctx slot]
    set clock_pin [char::role $ctx clock]
    set half_clock [expr {[char::ramp $clock_slew] / 2.0}]
    set half_pin   [expr {[char::ramp $pin_slew] / 2.0}]

    switch -- $kind {
        setup {
            set pin [char::role $ctx data]
            set prepared [char::prepare $ctx [expr {!$level}] 0 [expr {!$level}]]
            set lead $value
        }
        hold {
            set pin [char::role $ctx data]
            set prepared [char::prepare $ctx $level 0 [expr {!$level}]]
            set lead [expr {-$value}]
        }
        recovery - removal {
            set role [dict get $ctx async_role]
            set pin [char::role $ctx $role]
            set forced [expr {$role eq "clear" ? 0 : 1}]
            set prepared [char::prepare $ctx $forced 0 [expr {!$forced}] $role]
            set lead [expr {$kind eq "recovery" ? $value : -$value}]
        }
        default {
            error "unknown check '$kind'"
        }
    }
    set waves [dict get $prepared waves]
    set ready [dict get $prepared ready]
    set clock_edge [expr {$ready + max($half_clock, $lead + $half_pin)}]
    set pin_edge [expr {$clock_edge - $lead}]
    set waves [char::add_edge $waves $clock_pin $clock_edge 1 $clock_slew]
    set waves [char::add_edge $waves $pin $pin_edge $level $pin_slew]
    set stop [expr {max($clock_edge + $half_clock, $pin_edge + $half_pin) + 2 * $slot}]
    set from [expr {min($clock_edge - $half_clock, $pin_edge - $half_pin)}]
    return [char::outcome_measures $ctx $waves $from $stop]
}

# Final level and both peaks of every output between from and stop.
proc char::outcome_measures {ctx waves from stop} {
    set measures {}
    set index 0
    foreach {pin sense} [char::role $ctx outputs] {
        lappend measures [list v$index [char::measure_level $pin $stop]]
        lappend measures [list h$index [char::measure_peak max $pin $from $stop]]
        lappend measures [list l$index [char::measure_peak min $pin $from $stop]]
        incr index
    }
    return [dict create waves $waves stop $stop measures $measures checks {}]
}

# The bit the outputs show at the end, or -1 when an output ends between
# the bands or the outputs disagree. When `before` is given (the bit stored
# before the trial) an output that keeps its level but leaves its band on
# the way counts as -1 too.
proc char::outcome {ctx values {before -1}} {
    set vdd [dict get $ctx vdd]
    set bits {}
    set index 0
    foreach {pin sense} [char::role $ctx outputs] {
        set level [char::logic $vdd [dict get $values v$index]]
        if {$level < 0} {
            return -1
        }
        set bit [expr {$sense eq "true" ? $level : !$level}]
        lappend bits $bit
        if {$before >= 0 && $bit == $before} {
            set high [dict get $values h$index]
            set low  [dict get $values l$index]
            if {($level == 0 && [char::logic $vdd $high] != 0)
                || ($level == 1 && [char::logic $vdd $low] != 1)} {
                return -1
            }
        }
        incr index
    }
    if {[llength [lsort -unique $bits]] != 1} {
        return -1
    }
    return [lindex $bits 0]
}

# Expected bit after the clock edge, and the bit before it.
proc char::check_bits {ctx kind level} {
    switch -- $kind {
        setup    { return [list $level [expr {!$level}]] }
        hold     { return [list [expr {!$level}] $level] }
        recovery - removal {
            set forced [expr {[dict get $ctx async_role] eq "clear" ? 0 : 1}]
            if {$kind eq "recovery"} {
                return [list [expr {!$forced}] $forced]
            }
            return [list $forced $forced]
        }
    }
}

# 1 when the cell works at this value: the outputs show the expected bit at
# the end of the window, and an output that must keep its level never
# leaves its band on the way.
proc char::check_trial {ctx kind level clock_slew pin_slew value} {
    set plan [char::check_plan $kind $level $clock_slew $pin_slew $value $ctx]
    set values [char::run_trial [dict get $ctx id] [dict get $plan waves] \
        [char::loads_of $ctx [dict get $ctx load]] [dict get $plan stop] [dict get $plan measures]]
    lassign [char::check_bits $ctx $kind $level] expected before
    set bit [char::outcome $ctx $values [expr {$expected == $before ? $before : -1}]]
    return [expr {$bit == $expected}]
}

# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

# A pulse of `pin` away from its resting level and back, of width value ns
# at the 50 % crossings. For the clock, bit is the data level and the pulse
# is high (level 1) or low (level 0); for an asynchronous pin the pulse is
# low with clock and data at the side levels.
proc char::pulse_plan {pin level bit clock data slew value ctx} {
    set slot [dict get $ctx slot]
    set half [expr {[char::ramp $slew] / 2.0}]
    set clock_pin [char::role $ctx clock]
    if {$pin eq $clock_pin} {
        set prepared [char::prepare $ctx [expr {!$bit}] [expr {!$level}] $bit]
    } else {
        set prepared [char::prepare $ctx $bit $clock $data]
    }
    set waves [dict get $prepared waves]
    set first [expr {[dict get $prepared ready] + $half}]
    set second [expr {$first + $value}]
    set waves [char::add_edge $waves $pin $first $level $slew]
    set waves [char::add_edge $waves $pin $second [expr {!$level}] $slew]
    set stop [expr {$second + $half + 2 * $slot}]
    return [char::outcome_measures $ctx $waves [expr {$first - $half}] $stop]
}

# 1 when the pulse does its work: a clock pulse leaves the data bit stored,
# an asynchronous pulse the bit it forces. A pulse no wider than its ramp
# never reaches the far rail and fails.
proc char::pulse_trial {ctx pin level bit clock data slew value} {
    if {$value <= [char::ramp $slew] + 1e-6} {
        return 0
    }
    set plan [char::pulse_plan $pin $level $bit $clock $data $slew $value $ctx]
    set values [char::run_trial [dict get $ctx id] [dict get $plan waves] \
        [char::loads_of $ctx [dict get $ctx load]] [dict get $plan stop] [dict get $plan measures]]
    set clock_pin [char::role $ctx clock]
    if {$pin eq $clock_pin} {
        set expected $bit
    } else {
        set expected [expr {[dict get $ctx async_role] eq "clear" ? 0 : 1}]
    }
    return [expr {[char::outcome $ctx $values] == $expected}]
}
