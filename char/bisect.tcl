# ----------------------------------------------------------------------------
# bisect.tcl    Least passing value of a monotonic trial
# ----------------------------------------------------------------------------

namespace eval char {}

# trial is a command prefix called with a value (ns) that returns 1 when the
# cell passes; larger values pass. The search walks from guess in steps that
# double until the answer is bracketed, then halves the bracket until it is
# no wider than resolution, and returns its passing end. More than limit
# trials is an error.
proc char::bisect {trial guess step resolution limit} {
    set count 0
    set tolerance [expr {$resolution * 1e-6}]

    set first [char::bisect_try $trial $guess count $limit]
    if {$first} {
        set pass $guess
        set fail [expr {$guess - $step}]
        while {[char::bisect_try $trial $fail count $limit]} {
            set pass $fail
            set step [expr {2 * $step}]
            set fail [expr {$fail - $step}]
        }
    } else {
        set fail $guess
        set pass [expr {$guess + $step}]
        while {![char::bisect_try $trial $pass count $limit]} {
            set fail $pass
            set step [expr {2 * $step}]
            set pass [expr {$pass + $step}]
        }
    }

    while {$pass - $fail > $resolution + $tolerance} {
        set middle [expr {($pass + $fail) / 2.0}]
        if {[char::bisect_try $trial $middle count $limit]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return [list $pass $count]
}

proc char::bisect_try {trial value count_name limit} {
    upvar 1 $count_name count
    if {$count >= $limit} {
        error "bisection does not converge in $limit trials (at [format %.4f $value] ns)"
    }
    incr count
    set result [{*}$trial $value]
    if {$result ni {0 1}} {
        error "trial at [format %.4f $value] ns returned '$result'"
    }
    return $result
}
