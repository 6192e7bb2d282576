#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl    Test runner, one tclsh per suite
# ----------------------------------------------------------------------------

set runner [file normalize [info script]]

# ----------------------------------------------------------------------------
# Child side
# ----------------------------------------------------------------------------

# The runner starts itself again as "all.tcl -child SUITE". The verbosity is
# set before the suite is sourced, so that every result is a line of its own.
proc run_child {suite} {
    package require tcltest
    tcltest::configure -verbose {start pass skip error body}

    set ::argv0 $suite
    set ::argv  {}
    set ::argc  0
    if {[catch {uplevel #0 [list source -encoding utf-8 $suite]} message]} {
        puts stderr "suite error: $message"
        puts stderr $::errorInfo
        exit 3
    }
    exit 0
}

if {[lindex $argv 0] eq "-child"} {
    run_child [lindex $argv 1]
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set tests_dir  [file dirname $runner]
set root       [file dirname $tests_dir]
set misses     ""
set timeout    1800
set suites     {}
set problems   0
set passed     0
set failed     0

proc problem {text} {
    puts $text
    incr ::problems
}

proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::problems > 0}]
}

set usage "usage: tclsh tests/all.tcl ?-dir TESTS? ?-misses FILE? ?-timeout SECONDS? ?SUITE.test ...?"
while {[llength $argv] > 0} {
    set option [lindex $argv 0]
    if {$option eq "--"} {
        set argv [lrange $argv 1 end]
        break
    }
    if {![string match -* $option]} {
        break
    }
    if {$option ni {-dir -misses -timeout} || [llength $argv] < 2} {
        problem $usage
        finish
    }
    set value [lindex $argv 1]
    switch -- $option {
        -dir     { set tests_dir [file normalize $value] }
        -misses  { set misses [file normalize $value] }
        -timeout { set timeout $value }
    }
    set argv [lrange $argv 2 end]
}
# Decimal only: Tcl would read 010 as octal 8 and 0x10 as 16.
if {![regexp {^[1-9][0-9]*$} $timeout]} {
    problem "timeout '$timeout' is not a whole number of seconds"
    finish
}
if {$misses eq ""} {
    set misses [file join $tests_dir misses.txt]
}

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

# listed: NAME -> reason
set listed [dict create]
if {![file readable $misses]} {
    problem "no misses file $misses"
} else {
    set channel [open $misses r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([^\s:]+)::(\S+)\s+(\S.*)$} $line -> suite_name test_name reason]} {
            problem "[file tail $misses]:$number: not 'SUITE::TEST  reason': $line"
            continue
        }
        set name ${suite_name}::$test_name
        if {[dict exists $listed $name]} {
            problem "[file tail $misses]:$number: $name is listed twice"
            continue
        }
        dict set listed $name $reason
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------------

if {[llength $argv] == 0} {
    set suites [lsort [glob -nocomplain -type f -directory $tests_dir *.test]]
} else {
    foreach argument $argv {
        set found ""
        foreach candidate [list $argument [file join $tests_dir $argument] \
                               [file join $tests_dir $argument.test]] {
            if {[file isfile $candidate]} {
                set found [file normalize $candidate]
                break
            }
        }
        if {$found eq ""} {
            problem "no suite $argument"
        } else {
            lappend suites $found
        }
    }
}
if {[llength $suites] == 0 && [llength $argv] == 0} {
    problem "no suites in $tests_dir"
}

# ----------------------------------------------------------------------------
# One suite in a child tclsh
# ----------------------------------------------------------------------------

proc collect {channel key} {
    upvar #0 capture capture
    while {[gets $channel line] >= 0} {
        dict lappend capture $key $line
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        dict incr capture open -1
    }
}

# Returns a dict: out (lines), err (lines), status (exit code, or a word for
# a killed or timed-out child), seconds.
proc run_suite {suite} {
    global runner timeout capture

    lassign [chan pipe] err_read err_write
    set command [list [info nameofexecutable] $runner -child $suite \
                     < /dev/null 2>@ $err_write]
    set out_read [open |$command r]
    close $err_write
    set child [pid $out_read]

    set capture [dict create out {} err {} open 2 timed_out 0]
    set start [clock milliseconds]
    foreach {channel key} [list $out_read out $err_read err] {
        fconfigure $channel -blocking 0 -translation auto
        fileevent $channel readable [list collect $channel $key]
    }

    set timer [after [expr {$timeout * 1000}] {
        dict set capture timed_out 1
        dict set capture open 0
    }]
    while {[dict get $capture open] > 0} {
        vwait capture
    }
    after cancel $timer

    # A child past its time is killed by its own pid. Grandchildren that it
    # started (magic, ngspice) can hold the pipes open, so they are not read.
    if {[dict get $capture timed_out]} {
        catch {exec kill -KILL {*}$child}
        catch {close $err_read}
        catch {close $out_read}
        set status timeout
    } else {
        close $err_read
        fconfigure $out_read -blocking 1
        set status 0
        if {[catch {close $out_read} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS { set status [lindex $code 2] }
                CHILDKILLED { set status "killed by [lindex $code 2]" }
                default     { set status "lost ($message)" }
            }
        }
    }

    return [dict create out [dict get $capture out] err [dict get $capture err] \
                status $status \
                seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ----------------------------------------------------------------------------
# Reading tcltest output
# ----------------------------------------------------------------------------

# Test names are single words, as in misses.txt. The first line of a failure
# report also ends in FAILED but carries the description, so only the last
# line of the report matches.
proc read_results {lines} {
    set results [dict create passed {} failed {} skipped {} started {} \
                     blocks {} summary {}]
    set block_start -1
    set index 0
    foreach line $lines {
        if {[regexp {^---- (\S+) start$} $line -> name]} {
            dict lappend results started $name
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict lappend results passed $name
            set block_start -1
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name reason]} {
            dict lappend results skipped $name $reason
            set block_start -1
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            if {$block_start < 0} {
                set block_start $index
            }
            dict lappend results failed $name
            dict set results blocks $name [lrange $lines $block_start $index]
            set block_start -1
        } elseif {[string match "==== *" $line] && $block_start < 0} {
            set block_start $index
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                       $line -> total pass skip fail]} {
            dict set results summary [list $total $pass $skip $fail]
        }
        incr index
    }
    return $results
}

# ----------------------------------------------------------------------------
# Run and judge
# ----------------------------------------------------------------------------

cd $root

set seen_tests  [dict create]
set crashed     {}
set suite_names {}

foreach suite $suites {
    set suite_name [file rootname [file tail $suite]]
    lappend suite_names $suite_name
    set run     [run_suite $suite]
    set results [read_results [dict get $run out]]
    set status  [dict get $run status]

    set pass_names [dict get $results passed]
    set fail_names [dict get $results failed]
    set skips      [dict get $results skipped]
    set summary    [dict get $results summary]

    foreach name [concat $pass_names $fail_names [dict keys $skips]] {
        if {[dict exists $seen_tests ${suite_name}::$name]} {
            problem "duplicate: ${suite_name}::$name appears twice"
        }
        dict set seen_tests ${suite_name}::$name 1
    }

    # Crash checks
    set crash {}
    if {$status eq "timeout"} {
        lappend crash "killed after $timeout s"
    } elseif {$status eq "3"} {
        lappend crash "stopped on a Tcl error"
    } elseif {![string is integer -strict $status]} {
        lappend crash $status
    } elseif {$status != 0 && !($status == 1 && [llength $fail_names] > 0)} {
        lappend crash "exit code $status"
    }
    if {[llength $summary] == 0} {
        lappend crash "printed no tcltest summary"
    } else {
        lassign $summary total pass skip fail
        if {$pass != [llength $pass_names] || $fail != [llength $fail_names]
            || $skip != [dict size $skips] || $total != $pass + $skip + $fail} {
            lappend crash "summary '$summary' disagrees with the result lines;\
                           does the suite set -verbose itself?"
        } elseif {$total == 0} {
            lappend crash "has no tests"
        }
    }
    foreach name [dict get $results started] {
        if {$name ni $pass_names && $name ni $fail_names} {
            lappend crash "$name started and never ended"
        }
    }

    puts [format "suite %s: %d of %d tests passed in %.1f s" [file tail $suite] \
              [llength $pass_names] \
              [expr {[llength $pass_names] + [llength $fail_names] + [dict size $skips]}] \
              [dict get $run seconds]]

    # Results
    foreach name $pass_names {
        incr passed
        if {[dict exists $listed ${suite_name}::$name]} {
            problem "stale miss: ${suite_name}::$name passes, remove it from [file tail $misses]"
        }
    }
    foreach name $fail_names {
        incr failed
        set full ${suite_name}::$name
        if {[dict exists $listed $full]} {
            puts "miss: $full ([dict get $listed $full])"
        } else {
            problem "FAIL: $full"
            foreach line [dict get $results blocks $name] {
                puts "    $line"
            }
        }
    }
    dict for {name reason} $skips {
        incr failed
        problem "skipped: ${suite_name}::$name ($reason)"
    }
    if {[llength $crash] > 0} {
        incr failed
        lappend crashed $suite_name
        problem "crash: [file tail $suite] [join $crash {, }]"
        foreach line [lrange [dict get $run err] end-19 end] {
            puts "    $line"
        }
    }
}

# ----------------------------------------------------------------------------
# Listed misses that no suite has
# ----------------------------------------------------------------------------

# A miss of a suite that was left out of this run is not judged. One of a
# suite that crashed is already a failure.
dict for {name reason} $listed {
    regexp {^([^:]+)::(.*)$} $name -> suite_name test_name
    if {$suite_name in $crashed || [dict exists $seen_tests $name]} {
        continue
    }
    if {$suite_name in $suite_names} {
        problem "unknown miss: $suite_name.test has no test $test_name"
    } elseif {![file isfile [file join $tests_dir $suite_name.test]]} {
        problem "unknown miss: no suite $suite_name.test for $name"
    }
}

finish
