# ----------------------------------------------------------------------------
# runner.test    Exit codes and closing lines of tests/all.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set runner [file join $here all.tcl]
set cases  [file join $here cases runner]

# Runs the runner on the case folder and returns {exit_code closing_line output}.
# The closing line is empty unless exactly one line has that form and it is last.
proc run_cases {args} {
    global runner cases
    set code 0
    if {[catch {exec [info nameofexecutable] $runner -dir $cases {*}$args 2>@1} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -code error "runner did not run: $output"
        }
        set code [lindex $error_code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set lines [split [string trimright $output \n] \n]
    set closing [lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}]
    if {[llength $closing] == 1 && [lindex $lines end] eq [lindex $closing 0]} {
        set closing [lindex $closing 0]
    } else {
        set closing ""
    }
    return [list $code $closing $output]
}

proc says {output text} {
    expr {[string first $text $output] >= 0}
}

# The runner's own complaints: every line that is not a suite line, an
# indented report line or the closing line.
proc complaints {output} {
    set lines {}
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^(suite \S+: |    |\d+ passed, \d+ failed$)} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Runs the runner and returns {exit_code closing_line complaints}.
proc judged {args} {
    lassign [run_cases {*}$args] code closing output
    list $code $closing [complaints $output]
}

# ----------------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------------

test runner-1.1 {passing suite} -body {
    lrange [run_cases -misses $cases/none.txt good.test] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {listed miss is printed and passes the run} -body {
    lassign [run_cases -misses $cases/known.txt known.test] code closing output
    list $code $closing \
        [says $output "miss: known::known-1.2 (fails on purpose to show a listed miss)"]
} -result {0 {1 passed, 1 failed} 1}

test runner-1.3 {unlisted failure fails the run} -body {
    lassign [run_cases -misses $cases/none.txt known.test] code closing output
    list $code $closing [says $output "FAIL: known::known-1.2"] [says $output "miss:"]
} -result {1 {1 passed, 1 failed} 1 0}

test runner-1.4 {crashing suite fails, the next suite still runs} -body {
    lassign [run_cases -misses $cases/none.txt crash.test good.test] code closing output
    list $code $closing [says $output "crash: crash.test"]
} -result {1 {3 passed, 1 failed} 1}

test runner-1.5 {exit inside a test body is a crash} -body {
    lrange [run_cases -misses $cases/none.txt exits.test] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-1.6 {suite with no summary is a crash} -body {
    lrange [run_cases -misses $cases/none.txt nosummary.test] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-1.7 {skipped test fails the run} -body {
    lassign [run_cases -misses $cases/none.txt skip.test] code closing output
    list $code $closing [says $output "skipped: skip::skip-1.2"]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.8 {suite that silences tcltest is a crash} -body {
    lrange [run_cases -misses $cases/none.txt quiet.test] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-1.9 {suite past its time is killed, the next still runs} -body {
    lassign [run_cases -misses $cases/none.txt -timeout 2 hang.test good.test] code closing output
    list $code $closing [says $output "crash: hang.test killed after 2 s"]
} -result {1 {2 passed, 1 failed} 1}

test runner-1.10 {setup failure is a failure and can be listed} -body {
    lrange [run_cases -misses $cases/setup.txt setup.test] 0 1
} -result {0 {0 passed, 1 failed}}

test runner-1.11 {suite named that does not exist} -body {
    lrange [run_cases -misses $cases/none.txt good.test absent.test] 0 1
} -result {1 {2 passed, 0 failed}}

test runner-1.12 {folder with no suites} -body {
    lassign [run_cases -dir $cases/empty] code closing output
    list $code $closing [says $output "no suites in"]
} -result {1 {0 passed, 0 failed} 1}

test runner-1.13 {test name used twice} -body {
    judged -misses $cases/none.txt duplicate.test
} -result {1 {2 passed, 0 failed} {{duplicate: duplicate::duplicate-1.1 appears twice}}}

test runner-1.14 {exit status 2 after passing tests is a crash} -body {
    judged -misses $cases/none.txt status.test
} -result {1 {1 passed, 1 failed} {{crash: status.test exit code 2}}}

test runner-1.15 {exit status 1 without a failed test is a crash} -body {
    judged -misses $cases/none.txt statusone.test
} -result {1 {1 passed, 1 failed} {{crash: statusone.test exit code 1}}}

test runner-1.16 {suite without tests is a crash} -body {
    judged -misses $cases/none.txt notests.test
} -result {1 {0 passed, 1 failed} {{crash: notests.test has no tests}}}

test runner-1.17 {test that starts and never ends is a crash} -body {
    judged -misses $cases/none.txt unended.test
} -result {1 {1 passed, 1 failed} {{crash: unended.test unended-1.2 started and never ended}}}

# ----------------------------------------------------------------------------
# Misses file
# ----------------------------------------------------------------------------

test runner-2.1 {garbled misses lines fail the run} -body {
    lassign [run_cases -misses $cases/garbled.txt good.test] code closing output
    list $code $closing [says $output "garbled.txt:5:"] [says $output "garbled.txt:6:"]
} -result {1 {2 passed, 0 failed} 1 1}

test runner-2.2 {stale miss fails the run} -body {
    lassign [run_cases -misses $cases/stale.txt good.test] code closing output
    list $code $closing [says $output "stale miss: good::good-1.1"]
} -result {1 {2 passed, 0 failed} 1}

test runner-2.3 {miss of a test that the suite does not have} -body {
    lassign [run_cases -misses $cases/unknown.txt good.test] code closing output
    list $code $closing [says $output "unknown miss: good.test has no test good-9.9"]
} -result {1 {2 passed, 0 failed} 1}

test runner-2.4 {miss of a suite that does not exist} -body {
    lassign [run_cases -misses $cases/nosuite.txt good.test] code closing output
    list $code $closing [says $output "unknown miss: no suite absent.test"]
} -result {1 {2 passed, 0 failed} 1}

test runner-2.5 {miss of a suite left out of the run is not judged} -body {
    lrange [run_cases -misses $cases/known.txt good.test] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-2.6 {missing misses file fails the run} -body {
    lassign [run_cases -misses $cases/absent.txt good.test] code closing output
    list $code $closing [says $output "no misses file"]
} -result {1 {2 passed, 0 failed} 1}

test runner-2.7 {the project's own misses file reads cleanly} -body {
    set channel [open [file join $here misses.txt] r]
    set bad {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^[^\s:]+::\S+\s+\S} $line]} {
            lappend bad $line
        }
    }
    close $channel
    set bad
} -result {}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

test runner-3.1 {zero timeout} -body {
    judged -timeout 0 good.test
} -result {1 {0 passed, 0 failed} {{timeout '0' is not a whole number of seconds}}}

test runner-3.2 {negative timeout} -body {
    judged -timeout -1 good.test
} -result {1 {0 passed, 0 failed} {{timeout '-1' is not a whole number of seconds}}}

test runner-3.3 {garbled timeout} -body {
    judged -timeout abc good.test
} -result {1 {0 passed, 0 failed} {{timeout 'abc' is not a whole number of seconds}}}

test runner-3.4 {fractional timeout} -body {
    judged -timeout 1.5 good.test
} -result {1 {0 passed, 0 failed} {{timeout '1.5' is not a whole number of seconds}}}

test runner-3.5 {octal and hexadecimal timeouts} -body {
    list [judged -timeout 010 good.test] [judged -timeout 0x10 good.test]
} -result {{1 {0 passed, 0 failed} {{timeout '010' is not a whole number of seconds}}} {1 {0 passed, 0 failed} {{timeout '0x10' is not a whole number of seconds}}}}

test runner-3.6 {timeout without a value} -body {
    judged -timeout
} -result {1 {0 passed, 0 failed} {{usage: tclsh tests/all.tcl ?-dir TESTS? ?-misses FILE? ?-timeout SECONDS? ?SUITE.test ...?}}}

test runner-3.7 {one second is the shortest timeout} -body {
    judged -misses $cases/none.txt -timeout 1 good.test
} -result {0 {2 passed, 0 failed} {}}

cleanupTests
