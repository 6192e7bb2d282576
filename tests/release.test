# ----------------------------------------------------------------------------
# release.test    gums_dffr_1 model against the cell around RESET_B release
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root gums spice.tcl]

if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set pdk     $env(PDK_ROOT)
set cases   [file join $root tests cases release]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_release_[pid]]
file delete -force $scratch
file mkdir $scratch

set cell    gums_dffr_1
set netlist [file join $root build extracted $cell.spice]
set model   [file join $root verilog $cell.v]
set workers 4

# Corners
set corners {
    tt_025C_1v80 {process tt  vdd 1.8  temp 25}
    ss_100C_1v60 {process ss  vdd 1.6  temp 100}
}

# Timeline in ns. The judged CLK edge reaches its pin at edge_ns. Q is read
# over the last settle_ns of the run, and before the edge over before_ns.
set edge_ns   5.0
set stop_ns   11.0
set settle_ns 1.0
set before_ns {4.5 4.9}

# Buffer input ramps are 50 ps from 20 to 80 %, 83.33 ps from rail to rail.
set ramp_ns [expr {0.05 / 0.6}]

# A probed edge lands at most aim_ps from its aim, or the case is void.
set aim_ps 3.0

set port_nodes {
    CLK     clk
    D       d
    RESET_B rb
    VGND    0
    VNB     0
    VPB     vpwr
    VPWR    vpwr
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Name, corner, kind and the aim of the probed edge from the judged CLK edge
# in ps. A release case moves RESET_B with D at 1. A D case releases RESET_B
# 2 ns before its first CLK edge and moves D from the complement of the
# stored value.
set plans {
    release-1.1 tt_025C_1v80 release  100
    release-1.2 tt_025C_1v80 release  200
    release-1.3 tt_025C_1v80 release -400
    release-1.4 tt_025C_1v80 release  -40
    release-1.5 tt_025C_1v80 release  -20
    release-1.6 tt_025C_1v80 release  600
    release-1.7 tt_025C_1v80 d_rise   -10
    release-1.8 tt_025C_1v80 d_fall   -10
    release-1.9 tt_025C_1v80 d_rise    10
    release-2.1 ss_100C_1v60 release  175
    release-2.2 ss_100C_1v60 release  350
    release-2.3 ss_100C_1v60 release -600
    release-2.4 ss_100C_1v60 release  -60
    release-2.5 ss_100C_1v60 release  -30
    release-2.6 ss_100C_1v60 release  900
    release-2.7 ss_100C_1v60 d_rise   -10
    release-2.8 ss_100C_1v60 d_fall   -10
    release-2.9 ss_100C_1v60 d_rise    10
    release-2.10 ss_100C_1v60 release -150
    release-2.11 ss_100C_1v60 d_rise  -100
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    return [read [set handle [open $path r]]][close $handle]
}

# Events of a case as a dict: initial levels, events {signal direction ns},
# the final level of D, and the signal and direction of the probed edge.
# The stored value before the judged edge is the complement of the final D.
proc sequence {kind offset_ps} {
    global edge_ns
    set probe [expr {$edge_ns + $offset_ps / 1000.0}]
    switch -- $kind {
        release {
            return [dict create initial {clk 0 d 1 rb 0} final_d 1 probe {rb rise} \
                        events [list [list clk rise $edge_ns] [list rb rise $probe]]]
        }
        d_rise {
            return [dict create initial {clk 0 d 0 rb 0} final_d 1 probe {d rise} \
                        events [list [list rb rise [expr {$edge_ns - 2.0}]] \
                                    [list clk rise $edge_ns] [list d rise $probe]]]
        }
        d_fall {
            return [dict create initial {clk 0 d 1 rb 0} final_d 0 probe {d fall} \
                        events [list [list rb rise [expr {$edge_ns - 4.0}]] \
                                    [list clk rise [expr {$edge_ns - 2.0}]] \
                                    [list clk fall [expr {$edge_ns - 1.0}]] \
                                    [list clk rise $edge_ns] [list d fall $probe]]]
        }
    }
    error "no case kind $kind"
}

# Buffer delays are read from this sequence, with each edge on its own.
set calibration [dict create initial {clk 0 d 0 rb 0} \
    events {{rb rise 1.0} {d rise 2.0} {clk rise 3.0} {clk fall 4.0} {d fall 5.0}}]

# The events in time order, each with its measurement name (clk_rise2 is
# the second rising CLK at the pin).
proc named_events {events} {
    set count [dict create]
    set result {}
    foreach event [lsort -real -index 2 $events] {
        lassign $event signal direction time
        dict incr count "$signal $direction"
        lappend result [list ${signal}_$direction[dict get $count "$signal $direction"] \
                            $signal $direction $time]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# PWL source of the buffer input of SIGNAL. Each pin crossing at time T is
# aimed for by an input ramp centred on T less the buffer delay.
proc source_line {signal level events delays vdd} {
    global ramp_ns
    set points [list 0 [expr {$level * $vdd}]]
    set last 0.0
    foreach event $events {
        lassign $event name event_signal direction time
        if {$event_signal ne $signal} continue
        set next [expr {$direction eq "rise" ? 1 : 0}]
        if {$next == $level} {
            error "$signal $direction at $time ns does not change its level"
        }
        set delay [expr {[dict exists $delays "$signal $direction"] ? [dict get $delays "$signal $direction"] : 0.0}]
        set start [expr {$time - $delay - $ramp_ns / 2.0}]
        if {$start <= $last} {
            error "$signal $direction at $time ns overlaps the edge before it"
        }
        set last [expr {$start + $ramp_ns}]
        lappend points $start [expr {$level * $vdd}] $last [expr {$next * $vdd}]
        set level $next
    }
    return [format "V%-4s %-6s 0 pwl(%s)" $signal ${signal}_in \
                [join [lmap {time volts} $points {format "%.6fn %g" $time $volts}]]]
}

# Deck of SEQUENCE at CORNER. DELAYS holds the buffer delay of each
# {signal direction} in ns; JUDGE adds the Q measurements.
proc deck {corner sequence delays stop judge} {
    global corners pdk netlist cell port_nodes cases settle_ns before_ns
    if {![dict exists $corners $corner]} {
        error "no corner $corner"
    }
    set values [dict get $corners $corner]
    set vdd [dict get $values vdd]
    set half [expr {$vdd / 2.0}]
    set events [named_events [dict get $sequence events]]

    set sources {}
    foreach signal {clk d rb} {
        lappend sources [source_line $signal [dict get $sequence initial $signal] $events $delays $vdd]
    }

    set measures {}
    foreach event $events {
        lassign $event name signal direction
        regexp {(\d+)$} $name -> number
        lappend measures "meas tran $name when v($signal)=$half $direction=$number"
    }
    if {$judge} {
        lassign $before_ns from to
        foreach kind {min max} {
            lappend measures "meas tran q_before_$kind $kind v(q_dut) from=${from}n to=${to}n"
            lappend measures "meas tran q_end_$kind $kind v(q_dut) from=[expr {$stop - $settle_ns}]n to=${stop}n"
        }
    }

    set text [read_file [file join $cases release.sp]]
    set split [string first \n $text]
    set header "* Generated by tests/release.test from tests/cases/release/release.sp"
    set text "[string range $text 0 $split]$header[string range $text $split end]"
    return [string map [list @PDK_ROOT@ $pdk @NETLIST@ $netlist \
                            @PROCESS@ [dict get $values process] @VDD@ $vdd \
                            @TEMP@ [dict get $values temp] @STOP@ $stop \
                            @SOURCES@ [join $sources \n] @MEASURES@ [join $measures \n] \
                            @INSTANCE@ [measure::instance dut $cell $netlist $port_nodes Q]] $text]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs each job {key text folder} as a deck in a folder of its own, at most
# WORKERS at once, and returns key -> {0 log} or {1 message}. Every run is
# waited for, so that none is left behind when one fails.
proc run_decks {jobs workers} {
    set queue $jobs
    set running {}
    set result [dict create]
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < $workers} {
            lassign [lindex $queue 0] key text folder
            set queue [lrange $queue 1 end]
            if {[catch {measure::start_ngspice [measure::write_deck $folder deck.sp $text] $folder} handle]} {
                dict set result $key [list 1 $handle]
            } else {
                lappend running [list $key $handle]
            }
        }
        if {[llength $running] == 0} continue
        lassign [lindex $running 0] key handle
        set running [lrange $running 1 end]
        dict set result $key [list [catch {measure::finish_ngspice $handle} log] $log]
    }
    return $result
}

# Pin crossing times in ns of the named events, from a log
proc crossings {log events} {
    set names [lmap event $events {lindex $event 0}]
    set times [dict create]
    dict for {name value} [measure::values $log $names] {
        dict set times $name [expr {$value * 1e9}]
    }
    return $times
}

# Delay of each {signal direction} from its input midpoint to its pin, in ns
proc buffer_delays {log sequence} {
    set events [named_events [dict get $sequence events]]
    set times [crossings $log $events]
    set delays [dict create]
    foreach event $events {
        lassign $event name signal direction time
        set delay [expr {[dict get $times $name] - $time}]
        if {$delay <= 0 || $delay > 1.0} {
            error "buffer delay of $signal $direction is [format %.1f [expr {$delay * 1000}]] ps"
        }
        dict set delays "$signal $direction" $delay
    }
    return $delays
}

# Level of Q over a window from its minimum and maximum, judged at 10 % of
# the rail from either side
proc cell_level {name minimum maximum vdd} {
    set low  [measure::level ${name}_min $minimum $vdd]
    set high [measure::level ${name}_max $maximum $vdd]
    if {$low != $high} {
        error "$name moves from $minimum V to $maximum V"
    }
    return $low
}

# ----------------------------------------------------------------------------
# Verilog model
# ----------------------------------------------------------------------------

# Testbench that applies TIMES {signal direction ns} to the model from the
# INITIAL levels and prints Q at STOP ns
proc testbench {initial times stop} {
    set ports {clk CLK d D rb RESET_B}
    set lines [list "`timescale 1ns / 1fs" "" "module release_tb;"]
    foreach signal {clk d rb} {
        lappend lines "    reg  [dict get $ports $signal];"
    }
    lappend lines "    wire Q;" "" \
        "    gums_dffr_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));" "" \
        "    initial begin"
    foreach signal {clk d rb} {
        lappend lines [format "        %-7s = 1'b%d;" [dict get $ports $signal] [dict get $initial $signal]]
    }
    lappend lines "    end"
    foreach time $times {
        lassign $time signal direction ns
        lappend lines [format "    initial #%.6f %s = 1'b%d;" $ns [dict get $ports $signal] \
                           [expr {$direction eq "rise"}]]
    }
    lappend lines "" "    initial begin" [format "        #%.6f \$display(\"Q=%%b\", Q);" $stop] \
        "        \$finish;" "    end" "endmodule"
    return [join $lines \n]\n
}

proc model_q {folder model initial times stop} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    if {![file isfile $model]} {
        error "no model $model"
    }
    file mkdir $folder
    set bench [write_file [file join $folder release_tb.v] [testbench $initial $times $stop]]
    set binary [file join $folder release_tb.vvp]
    if {[catch {exec iverilog -g2012 -gspecify -o $binary $bench $model 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        error "vvp: $output"
    }
    return [printed_q $output]
}

proc printed_q {output} {
    set found [regexp -all -inline -line {^Q=(\S*)$} $output]
    if {[llength $found] != 2} {
        error "the testbench printed [expr {[llength $found] / 2}] Q lines"
    }
    set value [string tolower [lindex $found 1]]
    if {$value ni {0 1 x z}} {
        error "the testbench printed Q=$value"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Timing checks of the model
# ----------------------------------------------------------------------------

proc verilog_number {word} {
    if {![regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word]} {
        error "'$word' is not a number"
    }
    return [expr {double($word)}]
}

# Edge and signal of a check event, without its condition
proc check_event {text} {
    if {![regexp {^\s*(?:(posedge|negedge)\s+)?([A-Za-z_]\w*)\s*(?:&&&.*)?$} $text -> edge signal]} {
        error "'[string trim $text]' is not a timing check event"
    }
    return [list $edge $signal]
}

# The $recrem and $setuphold limits of a model, in ns, as windows
# {before after}: a checked edge at t violates against a clock edge at c
# exactly when c - before < t < c + after. Returns a dict with the keys
# recrem (posedge RESET_B against posedge CLK), rise and fall (posedge and
# negedge D against posedge CLK); a check of D without an edge goes to both.
proc model_checks {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text

    if {![regexp {`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/} $text -> size unit]} {
        error "the model has no `timescale"
    }
    set scale [expr {$size * [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $unit]}]

    set checks [dict create recrem {} rise {} fall {}]
    set statements [regexp -all -inline {\$(recrem|setuphold)\s*\(([^;]*)\)\s*;} $text]
    if {[llength $statements] / 3 != [regexp -all {\$(recrem|setuphold)\M} $text]} {
        error "a \$recrem or \$setuphold check does not parse"
    }
    foreach {statement kind arguments} $statements {
        set words [lmap word [split $arguments ,] {string trim $word}]
        if {[llength $words] < 4} {
            error "\$$kind ($arguments) has fewer than four arguments"
        }
        lassign [check_event [lindex $words 0]] reference_edge reference
        lassign [check_event [lindex $words 1]] data_edge data
        if {[catch {
            set before [expr {[verilog_number [lindex $words 2]] * $scale}]
            set after  [expr {[verilog_number [lindex $words 3]] * $scale}]
        } message]} {
            error "\$$kind ($arguments): $message"
        }
        if {$kind eq "recrem"} {
            if {$reference_edge eq "posedge" && $reference eq "RESET_B"
                && $data_edge eq "posedge" && $data eq "CLK"} {
                dict lappend checks recrem [list $before $after]
            }
        } elseif {$reference_edge eq "posedge" && $reference eq "CLK" && $data eq "D"} {
            set keys [dict get {posedge rise negedge fall "" {rise fall}} $data_edge]
            foreach key $keys {
                dict lappend checks $key [list $before $after]
            }
        }
    }
    return $checks
}

# Windows that apply to an edge of SIGNAL in DIRECTION; none fails.
proc windows_of {checks signal direction} {
    switch -- "$signal $direction" {
        "rb rise" { set key recrem; set check "\$recrem (posedge RESET_B, posedge CLK)" }
        "d rise"  { set key rise;   set check "\$setuphold (posedge CLK, posedge D)" }
        "d fall"  { set key fall;   set check "\$setuphold (posedge CLK, negedge D)" }
        default   { return {} }
    }
    set windows [dict get $checks $key]
    if {[llength $windows] == 0} {
        error "the model has no $check check"
    }
    return $windows
}

# Violations of the checks by EVENTS {signal direction ns} against each
# rising CLK in CLOCKS (ns), as a list of readable lines
proc violations {checks clocks events} {
    set found {}
    foreach event $events {
        lassign $event signal direction time
        foreach window [windows_of $checks $signal $direction] {
            lassign $window before after
            foreach clock $clocks {
                if {$clock - $before < $time && $time < $clock + $after} {
                    lappend found [format "%s %s at %+.1f ps from CLK at %.4f ns, in %s" \
                                       [dict get {clk CLK d D rb RESET_B} $signal] $direction \
                                       [expr {($time - $clock) * 1000}] $clock [window_text $window]]
                }
            }
        }
    }
    return $found
}

proc window_text {window} {
    lassign $window before after
    return [format "(%+.1f, %+.1f) ps" [expr {-$before * 1000}] [expr {$after * 1000}]]
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

# A sequence that the checks flag passes whatever Q is; otherwise the
# model must store what the cell stores.
proc judge {cell_q model_q found detail} {
    set text "cell Q $cell_q, model Q $model_q, $detail"
    if {[llength $found] > 0} {
        return "pass: $text; flagged: [join $found {; }]"
    }
    if {$cell_q eq $model_q} {
        return "pass: $text; no check flags it"
    }
    return "FAIL: $text; no check flags it"
}

# Pin crossings of a case run: measured {signal direction ns} of every
# event, the rising CLK edges, the judged edge and the probed edge in ns,
# and the landed offset of the probed edge in ps.
proc landing {log sequence} {
    set events [named_events [dict get $sequence events]]
    set times [crossings $log $events]
    set result [dict create measured {} clocks {}]
    foreach event $events {
        lassign $event name signal direction
        set time [dict get $times $name]
        dict lappend result measured [list $signal $direction $time]
        if {"$signal $direction" eq "clk rise"} {
            dict lappend result clocks $time
            dict set result edge $time
        }
        if {"$signal $direction" eq [dict get $sequence probe]} {
            dict set result probe $time
        }
    }
    dict set result landed_ps [expr {([dict get $result probe] - [dict get $result edge]) * 1000}]
    return $result
}

# Verdict of one case from its run log
proc verdict {name corner kind offset log} {
    global corners model scratch stop_ns aim_ps
    set vdd [dict get $corners $corner vdd]
    set sequence [sequence $kind $offset]
    set pins [landing $log $sequence]
    dict with pins {}
    if {abs($landed_ps - $offset) > $aim_ps} {
        error [format "the probed edge landed at %+.1f ps, aimed at %+d ps" $landed_ps $offset]
    }

    # Cell
    set values [measure::values $log {q_before_min q_before_max q_end_min q_end_max}]
    set before [cell_level q_before [dict get $values q_before_min] [dict get $values q_before_max] $vdd]
    if {$before == [dict get $sequence final_d]} {
        error "Q before the CLK edge is $before, not the complement of D"
    }
    set cell_q [cell_level q_end [dict get $values q_end_min] [dict get $values q_end_max] $vdd]

    # Model and its checks
    set model_q [model_q [file join $scratch $name model] $model \
                     [dict get $sequence initial] $measured $stop_ns]
    set checks [model_checks [read_file $model]]
    set found [violations $checks $clocks $measured]
    lassign [dict get $sequence probe] signal direction
    set windows [join [lmap window [windows_of $checks $signal $direction] {window_text $window}] ", "]

    set pin [dict get {clk CLK d D rb RESET_B} $signal]
    set detail [format "%s %s at %.4f ns, %+.1f ps from CLK at %.4f ns, window %s" \
                    $pin $direction $probe $landed_ps $edge $windows]
    return [judge $cell_q $model_q $found $detail]
}

# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

# Buffer delays of each corner first, then every case, at most four
# ngspice runs at once. A case whose run or calibration fails keeps the
# message and fails its test.
set delays [dict create]
set jobs {}
foreach {corner values} $corners {
    if {[catch {deck $corner $calibration {} 6.0 0} text]} {
        dict set delays $corner [list 1 $text]
        continue
    }
    lappend jobs [list $corner $text [file join $scratch calibration_$corner]]
}
dict for {corner run} [run_decks $jobs $workers] {
    lassign $run code log
    if {!$code} {
        set code [catch {buffer_delays $log $calibration} log]
    }
    dict set delays $corner [list $code $log]
}

# The load on a pin changes with the state of the cell, so that a probed
# edge close to the CLK edge can land several ps off its aim. Such a case is
# run again with its input moved by the miss, up to passes times in all.
set passes   3
set outcomes [dict create]
set pending  [dict create]
foreach {name corner kind offset} $plans {
    lassign [dict get $delays $corner] code corner_delays
    if {$code} {
        dict set outcomes $name [list 1 "calibration at $corner: $corner_delays"]
    } else {
        dict set pending $name $corner_delays
    }
}
for {set pass 1} {$pass <= $passes && [dict size $pending] > 0} {incr pass} {
    set jobs {}
    foreach {name corner kind offset} $plans {
        if {![dict exists $pending $name]} continue
        if {[catch {deck $corner [sequence $kind $offset] [dict get $pending $name] $stop_ns 1} text]} {
            dict set outcomes $name [list 1 $text]
            dict unset pending $name
            continue
        }
        lappend jobs [list $name $text [file join $scratch $name pass$pass]]
    }
    set logs [run_decks $jobs $workers]
    foreach {name corner kind offset} $plans {
        if {![dict exists $logs $name]} continue
        lassign [dict get $logs $name] code log
        if {!$code} {
            set sequence [sequence $kind $offset]
            set code [catch {landing $log $sequence} pins]
            if {$code} {
                set log $pins
            } else {
                set miss [expr {[dict get $pins landed_ps] - $offset}]
                if {abs($miss) > $aim_ps && $pass < $passes} {
                    set probe [dict get $sequence probe]
                    dict set pending $name $probe \
                        [expr {[dict get $pending $name $probe] + $miss / 1000.0}]
                    continue
                }
                set code [catch {verdict $name $corner $kind $offset $log} log]
            }
        }
        dict set outcomes $name [list $code "$corner $kind [format %+d $offset] ps: $log"]
        dict unset pending $name
    }
}

proc outcome {name} {
    lassign [dict get $::outcomes $name] code text
    puts "$name $text"
    if {$code} {
        error $text
    }
    return $text
}

# ----------------------------------------------------------------------------
# Model against cell
# ----------------------------------------------------------------------------

test release-1.1 {tt: RESET_B released 100 ps after the CLK edge} -body {
    outcome release-1.1
} -match glob -result {* pass: *}

test release-1.2 {tt: RESET_B released 200 ps after the CLK edge} -body {
    outcome release-1.2
} -match glob -result {* pass: *}

test release-1.3 {tt: RESET_B released 400 ps before the CLK edge} -body {
    outcome release-1.3
} -match glob -result {* pass: *}

test release-1.4 {tt: RESET_B released 40 ps before the CLK edge} -body {
    outcome release-1.4
} -match glob -result {* pass: *}

test release-1.5 {tt: RESET_B released 20 ps before the CLK edge} -body {
    outcome release-1.5
} -match glob -result {* pass: *}

test release-1.6 {tt: RESET_B released 600 ps after the CLK edge} -body {
    outcome release-1.6
} -match glob -result {* pass: *}

test release-1.7 {tt: D rises 10 ps before the CLK edge over a stored 0} -body {
    outcome release-1.7
} -match glob -result {* pass: *}

test release-1.8 {tt: D falls 10 ps before the CLK edge over a stored 1} -body {
    outcome release-1.8
} -match glob -result {* pass: *}

test release-1.9 {tt: D rises 10 ps after the CLK edge over a stored 0} -body {
    outcome release-1.9
} -match glob -result {* pass: *}

test release-2.1 {ss: RESET_B released 175 ps after the CLK edge} -body {
    outcome release-2.1
} -match glob -result {* pass: *}

test release-2.2 {ss: RESET_B released 350 ps after the CLK edge} -body {
    outcome release-2.2
} -match glob -result {* pass: *}

test release-2.3 {ss: RESET_B released 600 ps before the CLK edge} -body {
    outcome release-2.3
} -match glob -result {* pass: *}

test release-2.4 {ss: RESET_B released 60 ps before the CLK edge} -body {
    outcome release-2.4
} -match glob -result {* pass: *}

test release-2.5 {ss: RESET_B released 30 ps before the CLK edge} -body {
    outcome release-2.5
} -match glob -result {* pass: *}

test release-2.6 {ss: RESET_B released 900 ps after the CLK edge} -body {
    outcome release-2.6
} -match glob -result {* pass: *}

test release-2.7 {ss: D rises 10 ps before the CLK edge over a stored 0} -body {
    outcome release-2.7
} -match glob -result {* pass: *}

test release-2.8 {ss: D falls 10 ps before the CLK edge over a stored 1} -body {
    outcome release-2.8
} -match glob -result {* pass: *}

test release-2.9 {ss: D rises 10 ps after the CLK edge over a stored 0} -body {
    outcome release-2.9
} -match glob -result {* pass: *}

# The model carries the checks of the typical corner, whose windows end
# 105 ps (recovery) and 72 ps (setup of a rising D) before the edge.
test release-2.10 {ss: RESET_B released 150 ps before the CLK edge} -body {
    outcome release-2.10
} -match glob -result {* pass: *}

test release-2.11 {ss: D rises 100 ps before the CLK edge over a stored 0} -body {
    outcome release-2.11
} -match glob -result {* pass: *}

# ----------------------------------------------------------------------------
# Timing check reader
# ----------------------------------------------------------------------------

# Windows of signs.v in ps: recrem -0.25 and 0.4 ns give (+250, +400),
# posedge D 0.05 and -0.02 ns give (-50, -20), negedge D -0.01 and 0.03 ns
# give (+10, +30). The commented checks are not read.
test release-3.1 {limits of both signs, with commented checks left out} -body {
    set checks [model_checks [read_file [file join $cases signs.v]]]
    lmap key {recrem rise fall} {window_text [lindex [dict get $checks $key] 0]}
} -result {{(+250.0, +400.0) ps} {(-50.0, -20.0) ps} {(+10.0, +30.0) ps}}

# picoseconds.v: 150 and 80 at 1 ps give (-150, +80); a check of D with no
# edge gives (-40, +25) to both edges.
test release-3.2 {limits in ps, both positive, and a check of either D edge} -body {
    set checks [model_checks [read_file [file join $cases picoseconds.v]]]
    lmap key {recrem rise fall} {window_text [lindex [dict get $checks $key] 0]}
} -result {{(-150.0, +80.0) ps} {(-40.0, +25.0) ps} {(-40.0, +25.0) ps}}

test release-3.3 {a model without a recovery and removal check fails a release} -body {
    set checks [model_checks [read_file [file join $cases no_recrem.v]]]
    violations $checks 5.0 {{rb rise 5.1}}
} -returnCodes error -match glob -result {*no $recrem*}

test release-3.4 {a model without a negedge D check fails a falling D} -body {
    set checks [model_checks [read_file [file join $cases no_recrem.v]]]
    violations $checks 5.0 {{d fall 4.99}}
} -returnCodes error -match glob -result {*no $setuphold (posedge CLK, negedge D)*}

test release-3.5 {a garbled limit fails} -body {
    model_checks [read_file [file join $cases garbled.v]]
} -returnCodes error -match glob -result {*'-0.31OOOOO' is not a number*}

test release-3.6 {a check cut short fails} -body {
    model_checks [read_file [file join $cases truncated.v]]
} -returnCodes error -match glob -result {*fewer than four arguments*}

test release-3.7 {a model without a time unit fails} -body {
    model_checks [read_file [file join $cases no_timescale.v]]
} -returnCodes error -match glob -result {*no `timescale*}

test release-3.8 {a missing model fails} -body {
    model_checks [read_file [file join $cases nokit.v]]
} -returnCodes error -match glob -result {no file *nokit.v}

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# signs.v with the CLK edge at 5 ns: a release violates between 5.250 and
# 5.400 ns, a rising D between 4.950 and 4.980 ns, a falling D between
# 5.010 and 5.030 ns. Each edge is tried 0.1 ps outside and inside.
test release-4.1 {release against a negative recovery and a positive removal} -body {
    set checks [model_checks [read_file [file join $cases signs.v]]]
    lmap time {5.2499 5.2501 5.3999 5.4001} {
        llength [violations $checks 5.0 [list [list rb rise $time]]]
    }
} -result {0 1 1 0}

test release-4.2 {rising D against a positive setup and a negative hold} -body {
    set checks [model_checks [read_file [file join $cases signs.v]]]
    lmap time {4.9499 4.9501 4.9799 4.9801} {
        llength [violations $checks 5.0 [list [list d rise $time]]]
    }
} -result {0 1 1 0}

test release-4.3 {falling D against a negative setup and a positive hold} -body {
    set checks [model_checks [read_file [file join $cases signs.v]]]
    lmap time {5.0099 5.0101 5.0299 5.0301} {
        llength [violations $checks 5.0 [list [list d fall $time]]]
    }
} -result {0 1 1 0}

# picoseconds.v with the CLK edge at 5 ns: a release violates between 4.850
# and 5.080 ns.
test release-4.4 {release against a positive recovery and removal} -body {
    set checks [model_checks [read_file [file join $cases picoseconds.v]]]
    lmap time {4.8499 4.8501 5.0799 5.0801} {
        llength [violations $checks 5.0 [list [list rb rise $time]]]
    }
} -result {0 1 1 0}

test release-4.5 {every rising CLK is checked} -body {
    set checks [model_checks [read_file [file join $cases picoseconds.v]]]
    llength [violations $checks {3.0 5.0} {{rb rise 3.05} {d fall 4.98}}]
} -result 2

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

test release-5.1 {a model that stores what the cell stores passes} -body {
    judge 1 1 {} "detail"
} -result {pass: cell Q 1, model Q 1, detail; no check flags it}

test release-5.2 {a model that keeps 0 where the cell stores 1 fails} -body {
    judge 1 0 {} "detail"
} -result {FAIL: cell Q 1, model Q 0, detail; no check flags it}

test release-5.3 {a flagged sequence passes whatever Q is} -body {
    judge 1 0 {{rb rise in the window}} "detail"
} -result {pass: cell Q 1, model Q 0, detail; flagged: rb rise in the window}

test release-5.4 {an unknown model Q that no check explains fails} -body {
    judge 1 x {} "detail"
} -match glob -result {FAIL: *}

# 10 % of 1.8 V is 0.18 V and 90 % is 1.62 V; 10 % of 1.6 V is 0.16 V.
test release-5.5 {levels just inside the bands} -body {
    list [cell_level q 0.0 0.1799 1.8] [cell_level q 1.6201 1.8 1.8]
} -result {0 1}

test release-5.6 {a Q between the bands fails} -body {
    cell_level q 0.9 0.9 1.8
} -returnCodes error -match glob -result {*neither level*}

test release-5.7 {a Q just past the low band at 1.6 V fails} -body {
    cell_level q 0.0 0.1601 1.6
} -returnCodes error -match glob -result {*neither level*}

test release-5.8 {a Q that moves from one band to the other fails} -body {
    cell_level q 0.01 1.79 1.8
} -returnCodes error -match glob -result {*moves*}

test release-5.9 {the testbench Q line is read once} -body {
    list [printed_q "VCD info\nQ=1\n"] [printed_q "Q=x"]
} -result {1 x}

test release-5.10 {a testbench without its Q line fails} -body {
    printed_q "release_tb.v:20: \$finish called at 11000000 (1fs)"
} -returnCodes error -match glob -result {*printed 0 Q lines*}

cleanupTests
file delete -force $scratch
