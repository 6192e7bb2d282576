# ----------------------------------------------------------------------------
# trial.tcl    Input waveforms and one transient run
# ----------------------------------------------------------------------------

namespace eval char {}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Full swing time of a straight ramp whose 20 % to 80 % time is the slew.
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# A waveform is its initial level (0 or 1) and a list of edges, each
# {t50 level slew} in ns, the time being that of the 50 % crossing.
proc char::wave {initial} {
    return [list $initial {}]
}

proc char::add_edge {waves pin t50 level slew} {
    lassign [dict get $waves $pin] initial edges
    lappend edges [list $t50 $level $slew]
    dict set waves $pin [list $initial $edges]
    return $waves
}

# The level a pin holds after its last edge.
proc char::last_level {waves pin} {
    lassign [dict get $waves $pin] initial edges
    if {[llength $edges] == 0} {
        return $initial
    }
    return [lindex $edges end 1]
}

# PWL points in seconds and volts. Edges that overlap or touch, or do not
# change the level, are refused.
proc char::pwl {vdd wave} {
    lassign $wave initial edges
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set free 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t50 next slew
        if {$next == $level} {
            error "edge at $t50 ns does not change the level"
        }
        set half [expr {[char::ramp $slew] / 2.0}]
        set start [expr {$t50 - $half}]
        if {$start <= $free + 1e-6 || $start <= 0} {
            error "edge at $t50 ns overlaps the one before it"
        }
        lappend points [format %.9g [expr {$start * 1e-9}]] [expr {$level * $vdd}]
        lappend points [format %.9g [expr {($t50 + $half) * 1e-9}]] [expr {$next * $vdd}]
        set level $next
        set free [expr {$t50 + $half}]
    }
    lappend points 1 [expr {$level * $vdd}]
    return $points
}

# ----------------------------------------------------------------------------
# One transient
# ----------------------------------------------------------------------------

# Runs a transient of stop ns with the given waveforms and loads (pF) and
# returns the values of the measurements, a list of {name text} where text
# follows "meas tran NAME". vectors are {name expression} pairs computed
# after the run, for the measurements to read.
proc char::run_trial {id waves loads stop measures {vectors {}}} {
    set vdd [dict get [char::session $id corner] vdd]

    # Every input is set, so that nothing is left from the run before
    foreach pin [char::inputs [char::session $id family]] {
        if {![dict exists $waves $pin]} {
            error "the trial sets no waveform on $pin"
        }
    }
    set lines {}
    dict for {pin wave} $waves {
        lappend lines "alter @[char::source_name $pin]\[pwl\] = \[ [char::pwl $vdd $wave] \]"
    }
    dict for {pin load} $loads {
        lappend lines "alter [char::load_name $pin] = [format %.9g [expr {$load * 1e-12}]]"
    }
    # The run goes 10 ps past the stop, so that a level read at the stop
    # lies inside it.
    set step [expr {$stop / 200.0}]
    set limit [char::session $id max_step]
    if {$limit eq ""} {
        set limit [expr {$step * 10}]
    } else {
        set step [expr {min($step, $limit)}]
    }
    lappend lines "destroy all"
    lappend lines [format "tran %.6gn %.9gn 0 %.6gn" $step [expr {$stop + 0.01}] $limit]
    foreach {name expression} $vectors {
        lappend lines "let $name = $expression"
    }
    set names {}
    foreach measure $measures {
        lassign $measure name text
        lappend lines "meas tran $name $text"
        lappend names $name
    }
    set output [char::command $id [join $lines \n]]
    return [char::parse_measures $output $names]
}

# ----------------------------------------------------------------------------
# Measurement texts
# ----------------------------------------------------------------------------

proc char::node_of {pin} {
    return "v([char::node $pin])"
}

proc char::direction {level} {
    return [expr {$level ? "rise" : "fall"}]
}

# Delay from the 50 % crossing of an input edge to that of an output edge,
# both the first after `from` ns.
proc char::measure_delay {vdd input in_level output out_level from} {
    set half [expr {$vdd / 2.0}]
    set td [format %.9gn $from]
    return "trig [char::node_of $input] val=$half [char::direction $in_level]=1 td=$td\
            targ [char::node_of $output] val=$half [char::direction $out_level]=1 td=$td"
}

# Output slew from 20 % to 80 % of the swing, in the edge's own direction.
proc char::measure_slew {vdd output level from} {
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set td [format %.9gn $from]
    set dir [char::direction $level]
    if {$level} {
        return "trig [char::node_of $output] val=$low $dir=1 td=$td targ [char::node_of $output] val=$high $dir=1 td=$td"
    }
    return "trig [char::node_of $output] val=$high $dir=1 td=$td targ [char::node_of $output] val=$low $dir=1 td=$td"
}

proc char::measure_level {pin at} {
    return "find [char::node_of $pin] at=[format %.9gn $at]"
}

proc char::measure_integral {vector from to} {
    return "integ $vector from=[format %.9gn $from] to=[format %.9gn $to]"
}

proc char::measure_peak {kind pin from to} {
    return "$kind [char::node_of $pin] from=[format %.9gn $from] to=[format %.9gn $to]"
}
