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

cleanupTests
