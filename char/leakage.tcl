# ----------------------------------------------------------------------------
# leakage.tcl    Static power of each reachable state
# ----------------------------------------------------------------------------

namespace eval char {}

# Every state of inputs and stored bit that the cell can hold: with an
# asynchronous pin asserted the bit is the one it forces. Both pins
# asserted at once is left out. Each state is a dict of pin levels, with
# the bit under the key stored.
proc char::leakage_states {ctx} {
    set family [dict get $ctx family]
    set asyncs [char::asynchronous $family]
    set async_pins {}
    foreach {role pin} $asyncs {
        lappend async_pins $pin
    }
    set count [llength $async_pins]
    set states {}
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set levels {}
        set asserted {}
        set index 0
        foreach {role pin} $asyncs {
            set level [expr {($mask >> $index) & 1}]
            dict set levels $pin $level
            if {!$level} {
                lappend asserted $role
            }
            incr index
        }
        if {[llength $asserted] > 1} {
            continue
        }
        if {[llength $asserted] == 1} {
            set bits [expr {$asserted eq "clear" ? 0 : 1}]
        } else {
            set bits {0 1}
        }
        foreach clock {0 1} {
            foreach data {0 1} {
                foreach bit $bits {
                    lappend states [dict merge $levels [dict create \
                        [char::role $ctx clock] $clock [char::role $ctx data] $data \
                        stored $bit keep [lindex $asserted 0]]]
                }
            }
        }
    }
    return $states
}

# The state's condition in Liberty syntax, inputs in port order and then
# the true outputs.
proc char::when {ctx state} {
    set terms {}
    foreach pin [char::inputs [dict get $ctx family]] {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    foreach {pin sense} [char::role $ctx outputs] {
        if {$sense eq "true"} {
            lappend terms [expr {[dict get $state stored] ? $pin : "!$pin"}]
        }
    }
    return [join $terms &]
}

# Power (nW) drawn from every source, averaged over the last tenth of a run
# long enough for the leakage currents of the inner nodes to settle. The
# gmin of the session must already be small.
proc char::leakage_point {ctx state} {
    set vdd    [dict get $ctx vdd]
    set stop   [expr {[char::grid leak_settle] * 1e9}]
    set stored [dict get $state stored]
    set keep   [dict get $state keep]
    set clock  [dict get $state [char::role $ctx clock]]
    set data   [dict get $state [char::role $ctx data]]
    set prepared [char::prepare $ctx $stored $clock $data $keep]
    set waves [dict get $prepared waves]

    set terms [list "$vdd*(-i(vvpwr))"]
    foreach pin [char::inputs [dict get $ctx family]] {
        set source [char::source_name $pin]
        lappend terms "[char::node_of $pin]*(-i($source))"
    }
    set measures [list [list power "avg leakage from=[format %.9gn [expr {0.9 * $stop}]] to=[format %.9gn $stop]"]]
    set index 0
    dict for {pin level} [char::output_levels $ctx $stored] {
        lappend measures [list v$index [char::measure_level $pin $stop]]
        incr index
    }
    set values [char::run_trial [dict get $ctx id] $waves [char::loads_of $ctx [dict get $ctx load]] \
        $stop $measures [list leakage [join $terms +]]]
    set index 0
    dict for {pin level} [char::output_levels $ctx $stored] {
        if {[char::logic $vdd [dict get $values v$index]] != $level} {
            error "$pin does not hold $level in state [char::when $ctx $state]"
        }
        incr index
    }
    return [expr {[dict get $values power] * 1e9}]
}
