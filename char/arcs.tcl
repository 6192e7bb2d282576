# ----------------------------------------------------------------------------
# arcs.tcl    Delay, slew and energy of the output arcs
# ----------------------------------------------------------------------------

namespace eval char {}

# Runs a trial whose measured events follow the prepared edges, and repeats
# it with a doubled slot while an output has not settled at the end of an
# event window. build is a command prefix called with the context; it
# returns waves, stop, measures and checks, a list of {name level} pairs of
# levels that must be settled.
proc char::settled_trial {ctx load build} {
    set vdd [dict get $ctx vdd]
    for {set attempt 0} {$attempt < [char::grid retries]} {incr attempt} {
        set plan [{*}$build $ctx]
        set values [char::run_trial [dict get $ctx id] [dict get $plan waves] \
            [char::loads_of $ctx $load] [dict get $plan stop] [dict get $plan measures]]
        set done 1
        foreach check [dict get $plan checks] {
            lassign $check name level
            if {![char::settled $vdd [dict get $values $name] $level]} {
                set done 0
            }
        }
        if {$done} {
            return [dict merge $plan [dict create values $values]]
        }
        set ctx [dict replace $ctx slot [expr {2 * [dict get $ctx slot]}]]
    }
    error "an output does not settle within [dict get $ctx slot] ns"
}

# ----------------------------------------------------------------------------
# Clock to output
# ----------------------------------------------------------------------------

# Two captures in one run, the bit 1 and then the bit 0. Each event is
# measured from the start of the clock ramp to the start of the next edge.
proc char::clock_plan {slew ctx} {
    set slot  [dict get $ctx slot]
    set clock [char::role $ctx clock]
    set data  [char::role $ctx data]
    set half  [expr {[char::ramp $slew] / 2.0}]
    set fast  [char::grid fast_slew]

    set prepared [char::prepare $ctx 0 0 1]
    set waves [dict get $prepared waves]
    set rise1 [expr {[dict get $prepared ready] + $half}]
    set fall  [expr {$rise1 + 2 * $half + $slot}]
    set data_fall [expr {$fall + $half + $slot}]
    set rise2 [expr {$data_fall + $slot + $half}]
    set stop  [expr {$rise2 + $half + $slot}]
    set waves [char::add_edge $waves $clock $rise1 1 $slew]
    set waves [char::add_edge $waves $clock $fall 0 $slew]
    set waves [char::add_edge $waves $data $data_fall 0 $fast]
    set waves [char::add_edge $waves $clock $rise2 1 $slew]

    set events [list \
        [dict create stored 1 from [expr {$rise1 - $half}] to [expr {$fall - $half}]] \
        [dict create stored 0 from [expr {$rise2 - $half}] to $stop]]
    return [char::event_measures $ctx $clock 1 $events $waves $stop]
}

# Measurements of a list of events, each an edge of `input` to `in_level`
# that stores a bit: delay and slew of every output, supply energy over
# the event's window, and the output levels at its end.
proc char::event_measures {ctx input in_level events waves stop} {
    set vdd [dict get $ctx vdd]
    set measures {}
    set checks {}
    set index 0
    foreach event $events {
        set from [dict get $event from]
        set to   [dict get $event to]
        lappend measures [list e$index [char::measure_integral i(vvpwr) $from $to]]
        set pins 0
        dict for {pin level} [char::output_levels $ctx [dict get $event stored]] {
            set tag ${index}_$pins
            lappend measures [list d$tag [char::measure_delay $vdd $input $in_level $pin $level $from]]
            lappend measures [list s$tag [char::measure_slew $vdd $pin $level $from]]
            lappend measures [list v$tag [char::measure_level $pin $to]]
            lappend checks [list v$tag $level]
            incr pins
        }
        incr index
    }
    return [dict create waves $waves stop $stop measures $measures checks $checks events $events]
}

# Delay, slew and energy of each event in ns and pJ. Energy is what VPWR
# delivers over the window, leakage not yet taken off.
proc char::event_results {ctx plan} {
    set vdd [dict get $ctx vdd]
    set values [dict get $plan values]
    set result {}
    set index 0
    foreach event [dict get $plan events] {
        set outputs {}
        set pins 0
        dict for {pin level} [char::output_levels $ctx [dict get $event stored]] {
            set tag ${index}_$pins
            dict set outputs $pin [dict create level $level \
                delay [expr {[dict get $values d$tag] * 1e9}] \
                slew [expr {[dict get $values s$tag] * 1e9}]]
            incr pins
        }
        set energy [expr {-$vdd * [dict get $values e$index] * 1e12}]
        set window [expr {[dict get $event to] - [dict get $event from]}]
        lappend result [dict create outputs $outputs energy $energy window $window]
        incr index
    }
    return $result
}

proc char::clock_point {ctx slew load} {
    set ctx [char::at_load $ctx $load]
    set plan [char::settled_trial $ctx $load [list char::clock_plan $slew]]
    return [char::event_results $ctx $plan]
}

# ----------------------------------------------------------------------------
# Asynchronous pin to output
# ----------------------------------------------------------------------------

# The stored bit opposite to the one the pin forces, with clock and data at
# the side levels; then the pin is asserted.
proc char::async_plan {role slew clock data ctx} {
    set pin    [char::role $ctx $role]
    set forced [expr {$role eq "clear" ? 0 : 1}]
    set half   [expr {[char::ramp $slew] / 2.0}]
    set slot   [dict get $ctx slot]

    set prepared [char::prepare $ctx [expr {!$forced}] $clock $data]
    set waves [dict get $prepared waves]
    set t50  [expr {[dict get $prepared ready] + $half}]
    set stop [expr {$t50 + $half + $slot}]
    set waves [char::add_edge $waves $pin $t50 0 $slew]
    set events [list [dict create stored $forced from [expr {$t50 - $half}] to $stop]]
    return [char::event_measures $ctx $pin 0 $events $waves $stop]
}

proc char::async_point {ctx role slew load clock data} {
    set ctx [char::at_load $ctx $load]
    set plan [char::settled_trial $ctx $load [list char::async_plan $role $slew $clock $data]]
    return [lindex [char::event_results $ctx $plan] 0]
}

# ----------------------------------------------------------------------------
# Input pins
# ----------------------------------------------------------------------------

# A rise and a fall of one input that leave every output where it is:
# charge through the pin's source and supply energy of each edge.
proc char::pin_plan {pin stored clock data slew ctx} {
    set half [expr {[char::ramp $slew] / 2.0}]
    set slot [dict get $ctx slot]

    set prepared [char::prepare $ctx $stored $clock $data]
    set waves [dict get $prepared waves]
    set level [char::last_level $waves $pin]
    set first [expr {[dict get $prepared ready] + $half}]
    set second [expr {$first + 2 * $half + $slot}]
    set stop [expr {$second + $half + $slot}]
    set waves [char::add_edge $waves $pin $first [expr {!$level}] $slew]
    set waves [char::add_edge $waves $pin $second $level $slew]

    set windows [list [expr {$first - $half}] [expr {$second - $half}] \
                      [expr {$second - $half}] $stop]
    set measures {}
    set checks {}
    foreach {from to} $windows index {0 1} {
        lappend measures [list q$index [char::measure_integral i([char::source_name $pin]) $from $to]]
        lappend measures [list e$index [char::measure_integral i(vvpwr) $from $to]]
        set pins 0
        dict for {output out_level} [char::output_levels $ctx $stored] {
            lappend measures [list v${index}_$pins [char::measure_peak max $output $from $to]]
            lappend measures [list w${index}_$pins [char::measure_peak min $output $from $to]]
            incr pins
        }
    }
    return [dict create waves $waves stop $stop measures $measures checks $checks \
        first [expr {!$level}] windows $windows]
}

# Charge over swing (pF) and energy (pJ) of the first and second edge, by
# the direction of each edge.
proc char::pin_point {ctx pin stored clock data slew} {
    set vdd [dict get $ctx vdd]
    set load [expr {[char::grid reference_load] * [char::drive [dict get $ctx cell]]}]
    set ctx [char::at_load $ctx $load]
    set plan [char::settled_trial $ctx $load [list char::pin_plan $pin $stored $clock $data $slew]]
    set values [dict get $plan values]

    # Every output must hold its level through both edges
    foreach index {0 1} {
        set pins 0
        dict for {output out_level} [char::output_levels $ctx $stored] {
            foreach peak [list v${index}_$pins w${index}_$pins] {
                if {[char::logic $vdd [dict get $values $peak]] != $out_level} {
                    error "$output leaves its level while $pin switches"
                }
            }
            incr pins
        }
    }
    set result {}
    set level [dict get $plan first]
    foreach index {0 1} {from to} [dict get $plan windows] {
        set charge [expr {-[dict get $values q$index]}]
        if {!$level} {
            set charge [expr {-$charge}]
        }
        dict set result [char::direction $level] [dict create \
            capacitance [expr {$charge / $vdd * 1e12}] \
            energy [expr {-$vdd * [dict get $values e$index] * 1e12}] \
            window [expr {$to - $from}]]
        set level [expr {!$level}]
    }
    return $result
}
