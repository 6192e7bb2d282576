# ----------------------------------------------------------------------------
# checks.tcl    Timing checks of a reset flop at the reference point
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gums spice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gums liberty.tcl]

namespace eval checks {
    # Reference point, ns and fF
    variable clock_slew   0.05
    variable pin_slew     0.05
    variable pulse_slew   0.05
    variable fast_slew    0.01
    variable load_ff      0.5

    # Search
    variable step_ps      2.0
    variable resolution   0.0001
    variable trial_limit  24
    variable job_limit    4
    variable first_window 10.0
    variable attempts     3

    variable corners {
        tt_025C_1v80 {process tt temp 25  vdd 1.80}
        ss_100C_1v60 {process ss temp 100 vdd 1.60}
    }

    variable port_nodes {
        CLK     clk
        D       d
        RESET_B reset_b
        VGND    vgnd
        VNB     vgnd
        VPB     vpwr
        VPWR    vpwr
    }
    variable inputs {CLK D RESET_B}

    # Liberty entry of each figure: constrained pin, related pin, timing
    # type and table
    variable liberty_entries {
        setup_rise_ps  {D       CLK     setup_rising    rise_constraint}
        setup_fall_ps  {D       CLK     setup_rising    fall_constraint}
        hold_rise_ps   {D       CLK     hold_rising     rise_constraint}
        hold_fall_ps   {D       CLK     hold_rising     fall_constraint}
        recovery_ps    {RESET_B CLK     recovery_rising rise_constraint}
        removal_ps     {RESET_B CLK     removal_rising  rise_constraint}
        clk_high_ps    {CLK     CLK     min_pulse_width rise_constraint}
        clk_low_ps     {CLK     CLK     min_pulse_width fall_constraint}
        reset_b_low_ps {RESET_B RESET_B min_pulse_width fall_constraint}
    }

    # Lines ngspice prints in a session besides measurement results. Any
    # other line voids the command, so that a warning is never read as a
    # result. The kit's ss models give some nfets a negative Eta0, which
    # ngspice reports on the first run and which is let through.
    variable quiet_lines {
        {^\s*$}
        {^Note: No compatibility mode selected!$}
        {^Circuit: }
        {^Reset re-loads circuit }
        {^Doing analysis at TEMP}
        {^Using (KLU|SPARSE [0-9.]+) as Direct Linear Solver$}
        {^\s*Reference value\s*:}
        {^No\. of Data Rows\s*:}
        {^Reducing trtol to 1 for xspice 'A' devices$}
        {^ngspice-[0-9.]+ done$}
        {^Checking parameters for BSIM 4\.5 model }
        {^Warning: Eta0 = -[0-9.e+-]+ is negative\.$}
    }

    variable sessions
    array set sessions {}
    variable session_count 0
    variable run
    array set run {}
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Full swing time of a straight ramp whose 20 % to 80 % time is the slew.
proc checks::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# A wave is an initial level and a list of edges {t50 level slew}, in ns.
proc checks::add_edge {waves pin t50 level slew} {
    lassign [dict get $waves $pin] initial edges
    lappend edges [list $t50 $level $slew]
    dict set waves $pin [list $initial $edges]
    return $waves
}

proc checks::last_level {waves pin} {
    lassign [dict get $waves $pin] initial edges
    if {[llength $edges] == 0} {
        return $initial
    }
    return [lindex $edges end 1]
}

# PWL points in seconds and volts. An edge that does not change the level,
# or starts before the one ahead of it has ended, is refused.
proc checks::pwl {vdd wave} {
    lassign $wave initial edges
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set free 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t50 next slew
        if {$next == $level} {
            error "edge at $t50 ns does not change the level"
        }
        set half [expr {[checks::ramp $slew] / 2.0}]
        set start [expr {$t50 - $half}]
        if {$start <= $free || $start <= 0} {
            error "edge at $t50 ns overlaps the one before it"
        }
        lappend points [format %.12g [expr {$start * 1e-9}]] [expr {$level * $vdd}]
        lappend points [format %.12g [expr {($t50 + $half) * 1e-9}]] [expr {$next * $vdd}]
        set level $next
        set free [expr {$t50 + $half}]
    }
    lappend points 1 [expr {$level * $vdd}]
    return $points
}

# ----------------------------------------------------------------------------
# Prepared states
# ----------------------------------------------------------------------------

# Waves that take the flop from a reset at t = 0 to a stored bit with the
# given CLK and D levels, each step one settling time after the one before.
# With hold set, RESET_B stays low, which only a stored 0 allows. Returns
# the waves and the time from which a trial's own edges may start.
proc checks::prepare {slot stored clock data {hold 0}} {
    variable fast_slew
    if {$hold && $stored} {
        error "a held reset cannot store 1"
    }

    # D starts at its final level when no clock edge comes first, so that
    # floating stack nodes begin at their DC levels.
    if {!$stored && (!$clock || $hold)} {
        set initial $data
    } else {
        set initial $stored
    }
    set waves [dict create CLK {0 {}} D [list $initial {}] RESET_B {0 {}}]

    set now 0.1
    if {!$hold} {
        set waves [checks::add_edge $waves RESET_B $now 1 $fast_slew]
    }
    if {$stored} {
        set now [expr {$now + $slot}]
        set waves [checks::add_edge $waves CLK $now 1 $fast_slew]
        if {!$clock} {
            set now [expr {$now + $slot}]
            set waves [checks::add_edge $waves CLK $now 0 $fast_slew]
        }
    }
    if {$clock && [checks::last_level $waves CLK] == 0} {
        set now [expr {$now + $slot}]
        set waves [checks::add_edge $waves CLK $now 1 $fast_slew]
    }
    if {[checks::last_level $waves D] != $data} {
        set now [expr {$now + $slot}]
        set waves [checks::add_edge $waves D $now $data $fast_slew]
    }
    return [dict create waves $waves ready [expr {$now + $slot}]]
}

# ----------------------------------------------------------------------------
# Trial plans
# ----------------------------------------------------------------------------

# A trial of setup, hold, recovery or removal. value (ns) runs from the
# constrained edge to the CLK edge for setup and recovery, and from the CLK
# edge to the constrained edge for hold and removal. level is the level D
# moves to; RESET_B always rises.
proc checks::check_plan {kind level slot value} {
    variable clock_slew
    variable pin_slew
    set half_clock [expr {[checks::ramp $clock_slew] / 2.0}]
    set half_pin   [expr {[checks::ramp $pin_slew] / 2.0}]

    switch -- $kind {
        setup {
            set pin D
            set prepared [checks::prepare $slot [expr {!$level}] 0 [expr {!$level}]]
            set lead $value
            set expected $level
            set before [expr {!$level}]
        }
        hold {
            set pin D
            set prepared [checks::prepare $slot $level 0 [expr {!$level}]]
            set lead [expr {-$value}]
            set expected [expr {!$level}]
            set before $level
        }
        recovery - removal {
            if {$level != 1} {
                error "RESET_B is released by a rising edge only"
            }
            set pin RESET_B
            set prepared [checks::prepare $slot 0 0 1 1]
            set lead [expr {$kind eq "recovery" ? $value : -$value}]
            set expected [expr {$kind eq "recovery" ? 1 : 0}]
            set before 0
        }
        default {
            error "unknown check '$kind'"
        }
    }
    set clock_edge [expr {[dict get $prepared ready] + max($half_clock, $lead + $half_pin)}]
    set pin_edge [expr {$clock_edge - $lead}]
    set waves [dict get $prepared waves]
    set waves [checks::add_edge $waves CLK $clock_edge 1 $clock_slew]
    set waves [checks::add_edge $waves $pin $pin_edge $level $pin_slew]
    set from [expr {min($clock_edge - $half_clock, $pin_edge - $half_pin)}]
    set stop [expr {max($clock_edge + $half_clock, $pin_edge + $half_pin) + 2 * $slot}]

    # Q must hold its band throughout only when the bit does not change
    set band [expr {$expected == $before}]
    return [dict create waves $waves from $from stop $stop expected $expected band $band]
}

# A pulse of pin away from its resting level and back, value ns wide at
# the 50 % crossings. A CLK pulse (level 1 high, 0 low) must store the D
# level bit; a RESET_B low pulse, with CLK and D at clock and data, must
# clear the stored 1.
proc checks::pulse_plan {pin level bit clock data slot value} {
    variable pulse_slew
    set half [expr {[checks::ramp $pulse_slew] / 2.0}]
    switch -- $pin {
        CLK {
            set prepared [checks::prepare $slot [expr {!$bit}] [expr {!$level}] $bit]
            set expected $bit
        }
        RESET_B {
            if {$level != 0 || $bit != 1} {
                error "RESET_B pulses are low and clear a stored 1"
            }
            set prepared [checks::prepare $slot 1 $clock $data]
            set expected 0
        }
        default {
            error "no pulse of pin '$pin'"
        }
    }
    set first [expr {[dict get $prepared ready] + $half}]
    set second [expr {$first + $value}]
    set waves [dict get $prepared waves]
    set waves [checks::add_edge $waves $pin $first $level $pulse_slew]
    set waves [checks::add_edge $waves $pin $second [expr {!$level}] $pulse_slew]
    set stop [expr {$second + $half + 2 * $slot}]
    return [dict create waves $waves from [expr {$first - $half}] stop $stop \
                expected $expected band 0]
}

# ----------------------------------------------------------------------------
# Outcome
# ----------------------------------------------------------------------------

# 0 or 1 within 10 % of a rail, -1 between the bands.
proc checks::logic {vdd volts} {
    if {$volts <= 0.1 * $vdd} {
        return 0
    }
    if {$volts >= 0.9 * $vdd} {
        return 1
    }
    return -1
}

# 1 when Q ends at the expected bit and, where the plan asks for it, stayed
# in that bit's band from the first trial edge on.
proc checks::passes {vdd plan values} {
    set expected [dict get $plan expected]
    if {[checks::logic $vdd [dict get $values final]] != $expected} {
        return 0
    }
    if {[dict get $plan band]} {
        set far [dict get $values [expr {$expected ? "low" : "high"}]]
        if {[checks::logic $vdd $far] != $expected} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Least passing value of trial, a command prefix that takes a value in ns
# and returns 1 for a pass. The cell must fail at low and pass at high;
# the bracket is then halved until it is no wider than resolution, and its
# passing end is returned. More than limit trials is an error.
proc checks::bisect {trial low high resolution limit} {
    if {!($low < $high) || !($resolution > 0)} {
        error "bisection from $low to $high by $resolution is not a search"
    }
    set count 0
    if {[checks::attempt $trial $low count $limit]} {
        error "the trial passes at the failing end, [format %.4f $low] ns, so the ends\
               do not bracket a change"
    }
    if {![checks::attempt $trial $high count $limit]} {
        error "the trial fails at the passing end, [format %.4f $high] ns, so the ends\
               do not bracket a change"
    }
    set fail $low
    set pass $high
    while {$pass - $fail > $resolution * (1 + 1e-9)} {
        set middle [expr {($pass + $fail) / 2.0}]
        if {[checks::attempt $trial $middle count $limit]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return $pass
}

proc checks::attempt {trial value count_name limit} {
    upvar 1 $count_name count
    if {$count >= $limit} {
        error "the bisection does not converge in $limit trials (at [format %.4f $value] ns)"
    }
    incr count
    set result [{*}$trial $value]
    if {$result ni {0 1}} {
        error "the trial at [format %.4f $value] ns returned '$result'"
    }
    return $result
}

proc checks::greatest {values} {
    if {[llength $values] == 0} {
        error "greatest of no values"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {![measure::finite $value]} {
            error "greatest of '$values': '$value' is not a number"
        }
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# ngspice sessions
# ----------------------------------------------------------------------------

# Deck of a session: the models, the cell with its supplies, one PWL source
# on every input and the load on Q. Each trial rewrites the sources.
proc checks::deck {cell netlist models corner} {
    variable port_nodes
    variable inputs
    variable load_ff

    set ports [gums::subckt_ports $netlist $cell]
    set wanted [lsort [concat [dict keys $port_nodes] Q]]
    if {[lsort [string toupper $ports]] ne $wanted} {
        error "$cell has ports '$ports', not those of a reset flop ([join $wanted { }])"
    }
    set lines [list "* $cell at [dict get $corner name], timing check session"]
    lappend lines ".lib $models [dict get $corner process]"
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option seed=1"
    lappend lines "vvpwr vpwr 0 [dict get $corner vdd]"
    lappend lines "vvgnd vgnd 0 0"
    foreach pin $inputs {
        set node [dict get $port_nodes $pin]
        lappend lines "v$node $node 0 pwl(0 0 1 0)"
    }
    lappend lines [measure::instance dut $cell $netlist $port_nodes {Q}]
    lappend lines [format "cq q_dut 0 %gf" $load_ff]
    lappend lines ".option noinit klu method=gear"
    lappend lines .control "set num_threads=1" .endc .end
    return [join $lines \n]\n
}

# Starts ngspice in pipe mode on deck in folder. ngspice reads commands
# through readline even from a pipe: a wide screen keeps long lines free of
# cursor movements, and HOME keeps its command history in the folder.
proc checks::open_session {folder deck} {
    variable sessions
    variable session_count
    measure::run_folder $folder
    set folder [file normalize $folder]
    set channel [open |[list sh -c {cd "$1" && HOME="$1" TERM=dumb COLUMNS=100000 exec ngspice -p "$2" 2>&1} \
                            sh $folder [file normalize $deck]] r+]
    fconfigure $channel -blocking 0 -buffering line -translation lf
    set id session[incr session_count]
    set sessions($id) [dict create channel $channel marker 0 lines {} sent {} \
                           waiter "" log [open [file join $folder session.log] w]]
    fileevent $channel readable [list checks::session_read $id]
    return $id
}

proc checks::session_read {id} {
    variable sessions
    if {![info exists sessions($id)]} {
        return
    }
    set channel [dict get $sessions($id) channel]
    set log [dict get $sessions($id) log]
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {$line eq "@@end[dict get $sessions($id) marker]"} {
            checks::wake $id [list ok [dict get $sessions($id) lines]]
            dict set sessions($id) lines {}
            continue
        }
        dict lappend sessions($id) lines $line
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        checks::wake $id [list ended [dict get $sessions($id) lines]]
    }
}

proc checks::wake {id reply} {
    variable sessions
    set waiter [dict get $sessions($id) waiter]
    dict set sessions($id) waiter ""
    if {$waiter ne ""} {
        after 0 [list $waiter $reply]
    }
}

# Sends a block of commands from inside a coroutine and returns what
# ngspice printed, less its prompts, echoes and the lines it always prints.
# An error or unknown line, or the end of the process, is an error.
proc checks::command {id text} {
    variable sessions
    set channel [dict get $sessions($id) channel]
    set marker [expr {[dict get $sessions($id) marker] + 1}]
    dict set sessions($id) marker $marker
    dict set sessions($id) waiter [info coroutine]
    set sent [split $text \n]
    lappend sent "echo @@end$marker"
    puts [dict get $sessions($id) log] "> [join $sent "\n> "]"
    if {[catch {
        foreach line $sent {
            puts $channel $line
        }
        flush $channel
    } message]} {
        dict set sessions($id) waiter ""
        error "ngspice does not take commands: $message"
    }
    lassign [yield] state lines
    return [checks::screen $state $lines $sent]
}

# The measurement lines of a command's output. state is ok when ngspice
# printed the end marker and ended otherwise.
proc checks::screen {state lines sent} {
    variable quiet_lines
    set result {}
    set problems {}
    foreach line $lines {
        foreach piece [split $line \r] {
            regsub {^(ngspice \d+ -> )+} $piece {} piece
            if {$piece in $sent} {
                continue
            }
            set known 0
            foreach pattern $quiet_lines {
                if {[regexp $pattern $piece]} {
                    set known 1
                    break
                }
            }
            if {$known} {
                continue
            }
            if {[regexp {^\w+\s+=\s+\S+} $piece] && ![checks::fatal $piece]} {
                lappend result $piece
                continue
            }
            lappend problems [string trim $piece]
        }
    }
    if {$state ne "ok"} {
        lappend problems "ngspice ended before the command finished"
    }
    if {[llength $problems] > 0} {
        error "ngspice: [join [lrange $problems 0 4] { | }]"
    }
    return [join $result \n]
}

proc checks::fatal {line} {
    foreach pattern $measure::fatal {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

proc checks::close_session {id} {
    variable sessions
    if {![info exists sessions($id)]} {
        return
    }
    set channel [dict get $sessions($id) channel]
    catch {fileevent $channel readable {}}
    catch {puts $channel quit; flush $channel}
    catch {fconfigure $channel -blocking 1}
    catch {read $channel}
    catch {close $channel}
    catch {close [dict get $sessions($id) log]}
    unset sessions($id)
}

# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

# Commands of one transient with the plan's waves, the measurements named
# in measures ({name text} pairs after "meas tran NAME").
proc checks::trial_text {vdd waves stop step_ps measures} {
    variable port_nodes
    variable inputs
    set lines {"destroy all" reset}
    foreach pin $inputs {
        if {![dict exists $waves $pin]} {
            error "the trial sets no wave on $pin"
        }
        set source v[dict get $port_nodes $pin]
        lappend lines "alter @$source\[pwl\] = \[ [checks::pwl $vdd [dict get $waves $pin]] \]"
    }
    # The run goes 10 ps past the stop, so that a level read at the stop
    # lies inside it.
    lappend lines [format "tran %gp %.12gn 0 %gp" $step_ps [expr {$stop + 0.01}] $step_ps]
    foreach {name text} $measures {
        lappend lines "meas tran $name $text"
    }
    return [join $lines \n]
}

# Runs a plan and returns the final level and both peaks of Q, in volts.
proc checks::run_plan {id vdd plan step_ps} {
    set from [format %.12gn [dict get $plan from]]
    set stop [format %.12gn [dict get $plan stop]]
    set measures [list final "find v(q_dut) at=$stop" \
                      high "max v(q_dut) from=$from to=$stop" \
                      low "min v(q_dut) from=$from to=$stop"]
    checks::stop_if_failed
    set text [checks::trial_text $vdd [dict get $plan waves] [dict get $plan stop] $step_ps $measures]
    return [measure::values [checks::command $id $text] {final high low}]
}

proc checks::check_trial {id vdd step_ps slot kind level value} {
    set plan [checks::check_plan $kind $level $slot $value]
    return [checks::passes $vdd $plan [checks::run_plan $id $vdd $plan $step_ps]]
}

# A pulse no wider than its ramp never reaches the far rail, and fails
# without a run.
proc checks::pulse_trial {id vdd step_ps slot pin level bit clock data value} {
    variable pulse_slew
    if {$value <= [checks::ramp $pulse_slew]} {
        return 0
    }
    set plan [checks::pulse_plan $pin $level $bit $clock $data $slot $value]
    return [checks::passes $vdd $plan [checks::run_plan $id $vdd $plan $step_ps]]
}

# The settling time (ns): 2.5 times the time from a fast CLK edge at its 50
# % crossing to Q reaching 90 % of the swing when it captures a 1, rounded
# up to 0.1 ns and at least 0.3 ns. The window doubles while Q has not
# reached 98 % of the swing at its end. Returns {slot rise_time}.
proc checks::settle {id vdd step_ps} {
    variable fast_slew
    variable first_window
    variable attempts
    set window $first_window
    for {set attempt 0} {$attempt < $attempts} {incr attempt} {
        set prepared [checks::prepare $window 0 0 1]
        set t50 [expr {[dict get $prepared ready] + [checks::ramp $fast_slew] / 2.0}]
        set waves [checks::add_edge [dict get $prepared waves] CLK $t50 1 $fast_slew]
        set stop [expr {$t50 + $window}]
        set measures [list q90 "when v(q_dut)=[expr {0.9 * $vdd}] rise=1 td=[format %.12gn $t50]" \
                          final "find v(q_dut) at=[format %.12gn $stop]"]
        checks::stop_if_failed
        set text [checks::trial_text $vdd $waves $stop $step_ps $measures]
        set values [measure::values [checks::command $id $text] {q90 final}]
        if {[dict get $values final] >= 0.98 * $vdd} {
            set rise [expr {[dict get $values q90] * 1e9 - $t50}]
            if {$rise <= 0} {
                error "Q reaches 90 % before the CLK edge"
            }
            return [list [expr {ceil(max(0.3, 2.5 * $rise) * 10.0) / 10.0}] $rise]
        }
        set window [expr {2 * $window}]
    }
    error "Q does not settle within [expr {$window / 2}] ns of the CLK edge"
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

# Every bisection of a cell: name, trial kind and arguments. CLK pulses are
# tried with D at 1 and 0, RESET_B pulses with each CLK and D level.
proc checks::jobs {} {
    set jobs {}
    foreach {name kind level} {
        setup_rise_ps    setup    1
        setup_fall_ps    setup    0
        hold_rise_ps     hold     1
        hold_fall_ps     hold     0
        recovery_ps      recovery 1
        removal_ps       removal  1
    } {
        lappend jobs [list $name check [list $kind $level]]
    }
    foreach {name level bit} {
        clk_high_d1_ps 1 1
        clk_high_d0_ps 1 0
        clk_low_d1_ps  0 1
        clk_low_d0_ps  0 0
    } {
        lappend jobs [list $name pulse [list CLK $level $bit 0 0]]
    }
    foreach {name clock data} {
        reset_b_low_clk1_d1_ps 1 1
        reset_b_low_clk1_d0_ps 1 0
        reset_b_low_clk0_d1_ps 0 1
        reset_b_low_clk0_d0_ps 0 0
    } {
        lappend jobs [list $name pulse [list RESET_B 0 1 $clock $data]]
    }
    return $jobs
}

# The jobs with the longest windows first, so that the sessions finish
# close together.
proc checks::queue {} {
    set costs {}
    foreach job [checks::jobs] {
        lassign $job name type arguments
        set plan [checks::${type}_plan {*}$arguments 1.0 0.3]
        lappend costs [list $job [dict get $plan stop]]
    }
    return [lmap entry [lsort -real -decreasing -index 1 $costs] {lindex $entry 0}]
}

proc checks::run_job {id vdd step_ps slot job} {
    variable resolution
    variable trial_limit
    variable pulse_slew
    lassign $job name type arguments
    if {$type eq "check"} {
        set trial [list checks::check_trial $id $vdd $step_ps $slot {*}$arguments]
        set low [expr {-$slot}]
    } else {
        set trial [list checks::pulse_trial $id $vdd $step_ps $slot {*}$arguments]
        set low [expr {[checks::ramp $pulse_slew] + 0.001}]
    }
    set high [expr {($type eq "check" ? 1 : 2) * $slot}]
    return [checks::bisect $trial $low $high $resolution $trial_limit]
}

proc checks::stop_if_failed {} {
    variable run
    if {$run(failure) ne ""} {
        error "stopped after a failure elsewhere"
    }
}

# One session: the first calibrates the settling time while the others
# load their models, then every session takes jobs until none is left.
proc checks::worker {index folder deck vdd step_ps} {
    variable run
    set id ""
    set job ""
    try {
        set id [checks::open_session [file join $folder session$index] $deck]
        checks::command $id ""
        if {$index == 1} {
            set run(settle) [checks::settle $id $vdd $step_ps]
            foreach waiter $run(waiting) {
                after 0 $waiter
            }
            set run(waiting) {}
        } else {
            while {$run(settle) eq "" && $run(failure) eq ""} {
                lappend run(waiting) [info coroutine]
                yield
            }
        }
        set slot [lindex $run(settle) 0]
        while {$run(failure) eq "" && [llength $run(queue)] > 0} {
            set job [lindex $run(queue) 0]
            set run(queue) [lrange $run(queue) 1 end]
            dict set run(results) [lindex $job 0] [checks::run_job $id $vdd $step_ps $slot $job]
        }
    } on error message {
        if {$run(failure) eq ""} {
            set where [expr {$job eq "" ? "session $index" : [lindex $job 0]}]
            set run(failure) "$where: $message"
            foreach waiter $run(waiting) {
                after 0 $waiter
            }
            set run(waiting) {}
        }
    } finally {
        if {$id ne ""} {
            checks::close_session $id
        }
        incr run(active) -1
    }
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

proc checks::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict merge [dict get $corners $name] [dict create name $name]]
}

# Every figure of a cell at a corner, in ps, in run folders under folder:
# the settling time (settle_ps) and the time Q takes to reach 90 %
# (q90_ps), each check and pulse sequence, and the greatest pulse width of
# each pin.
proc checks::measure {netlist cell corner_name models folder {step_ps ""} {jobs ""}} {
    variable run
    variable job_limit
    if {$step_ps eq ""} {
        set step_ps $checks::step_ps
    }
    if {$jobs eq ""} {
        set jobs $job_limit
    }
    if {![measure::finite $step_ps] || $step_ps <= 0} {
        error "time step '$step_ps' ps is not a positive number"
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > $job_limit} {
        error "job count '$jobs' is not from 1 to $job_limit"
    }
    set corner [checks::corner $corner_name]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    if {![file isfile $models]} {
        error "no model library $models"
    }
    set deck [measure::write_deck $folder session.sp \
                  [checks::deck $cell [file normalize $netlist] [file normalize $models] $corner]]

    array unset run
    array set run [list queue [checks::queue] results {} settle "" failure "" waiting {} \
                       active $jobs]
    for {set index 1} {$index <= $jobs} {incr index} {
        coroutine ::checks::session_worker$index checks::worker $index $folder $deck \
            [dict get $corner vdd] $step_ps
    }
    while {$run(active) > 0} {
        vwait checks::run(active)
    }
    if {$run(failure) ne ""} {
        error $run(failure)
    }

    lassign $run(settle) slot rise
    set figures [dict create settle_ps [expr {$slot * 1e3}] q90_ps [expr {$rise * 1e3}]]
    foreach job [checks::jobs] {
        set name [lindex $job 0]
        dict set figures $name [expr {[dict get $run(results) $name] * 1e3}]
    }
    foreach {name pattern} {clk_high_ps clk_high_d? clk_low_ps clk_low_d? reset_b_low_ps reset_b_low_clk*} {
        set values {}
        foreach key [dict keys $figures ${pattern}_ps] {
            lappend values [dict get $figures $key]
        }
        dict set figures $name [checks::greatest $values]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Liberty comparison
# ----------------------------------------------------------------------------

# The Liberty entry of a figure at the reference point, in ps.
proc checks::liberty_value {library cell figure} {
    variable liberty_entries
    variable clock_slew
    variable pin_slew
    if {![dict exists $liberty_entries $figure]} {
        error "no Liberty entry for $figure"
    }
    lassign [dict get $liberty_entries $figure] pin related type table
    gums::liberty_check_units $library
    set group [gums::liberty_pin [gums::liberty_cell $library $cell] $pin]
    set timing [gums::liberty_timing $group $related $type]
    set entry [gums::liberty_entry [gums::liberty_table $library $timing $table] \
                   [dict create related_pin_transition $clock_slew \
                        constrained_pin_transition $pin_slew]]
    return [expr {$entry * 1e3}]
}

proc checks::tolerance {simulated} {
    return [expr {max(0.05 * abs($simulated), 2.0)}]
}

# A comparison row: simulated, liberty, tolerance (ps) and pass or fail.
proc checks::compare {simulated liberty} {
    foreach value [list $simulated $liberty] {
        if {![measure::finite $value]} {
            error "comparison of '$simulated' and '$liberty': not a number"
        }
    }
    set tolerance [checks::tolerance $simulated]
    set verdict [expr {abs($simulated - $liberty) <= $tolerance ? "pass" : "fail"}]
    return [list $simulated $liberty $tolerance $verdict]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# tclsh benches/checks.tcl ?options? NETLIST CELL CORNER
proc checks::main {arguments} {
    global env
    variable liberty_entries
    set usage "usage: tclsh benches/checks.tcl ?-models FILE? ?-step PS? ?-jobs N?\
               ?-dir FOLDER? ?-liberty FILE? NETLIST CELL CORNER"
    set options [dict create -models "" -step "" -jobs "" -dir "" -liberty ""]
    while {[llength $arguments] > 0 && [string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {![dict exists $options $option] || [llength $arguments] < 2} {
            error $usage
        }
        dict set options $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 3} {
        error $usage
    }
    lassign $arguments netlist cell corner

    set models [dict get $options -models]
    if {$models eq ""} {
        if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set and no -models is given"
        }
        set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    set library ""
    if {[dict get $options -liberty] ne ""} {
        set library [gums::liberty_read [dict get $options -liberty]]
    }

    # Run folders go to a temporary folder unless one is given; it is kept
    # after a failure for its logs.
    set folder [dict get $options -dir]
    set scratch 0
    if {$folder eq ""} {
        set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
        set folder [file join $base gums_checks_[pid]]
        file delete -force $folder
        set scratch 1
    }
    if {[catch {
        checks::measure $netlist $cell $corner $models $folder \
            [dict get $options -step] [dict get $options -jobs]
    } figures]} {
        error "$cell at $corner: $figures (logs in $folder)"
    }
    if {$scratch} {
        file delete -force $folder
    }

    dict for {name value} $figures {
        puts [measure::figure $name $value 2]
    }
    if {$library eq ""} {
        return 0
    }
    set failures 0
    dict for {name -} $liberty_entries {
        lassign [checks::compare [dict get $figures $name] \
                     [checks::liberty_value $library $cell $name]] simulated liberty tolerance verdict
        puts [format "compare %-15s simulated %9.2f liberty %9.2f tolerance %6.2f %s" \
                  $name $simulated $liberty $tolerance $verdict]
        if {$verdict ne "pass"} {
            incr failures
        }
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {checks::main $argv} result]} {
        puts stderr "checks: $result"
        exit 1
    }
    if {$result > 0} {
        puts stderr "checks: $result checks disagree with the Liberty"
        exit 2
    }
    exit 0
}
