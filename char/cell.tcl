# ----------------------------------------------------------------------------
# cell.tcl    Characterisation of one cell at one corner
# ----------------------------------------------------------------------------

namespace eval char {}

# Runs body and puts what in front of the message of any error it raises.
proc char::at {what body} {
    if {[catch {uplevel 1 $body} result options]} {
        dict set options -errorinfo ""
        return -options $options "$what: $result"
    }
    return $result
}

proc char::lef_area {lef cell} {
    lassign [gums::lef_size $lef $cell] width height
    return [expr {$width * $height}]
}

proc char::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc char::greatest {values} {
    if {[llength $values] == 0} {
        error "greatest of no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Order of the points of a table so that each follows a neighbour.
proc char::snake {rows columns} {
    set order {}
    for {set row 0} {$row < $rows} {incr row} {
        set cells {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend cells [list $row $column]
        }
        if {$row % 2} {
            set cells [lreverse $cells]
        }
        lappend order {*}$cells
    }
    return $order
}

proc char::matrix {rows columns} {
    return [lrepeat $rows [lrepeat $columns 0.0]]
}

# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

# Returns a dict with every figure of the Liberty cell group. Times are in
# ns, capacitances in pF, energies in pJ and leakage in nW. With between
# set to yes the delay tables are also tried at the centre of every grid
# cell, and a miss is an error.
proc char::characterise {cell corner_name netlist lef folder {between no}} {
    set area [char::lef_area $lef $cell]
    set id [char::open_session $cell $corner_name $netlist $folder]
    try {
        set ctx [char::context $id]
        set result [dict create cell $cell corner $corner_name area $area \
            family [dict get $ctx family] slews [char::grid slews] \
            loads [char::loads $cell] constraint_slews [char::grid constraint]]
        set result [char::measure_arcs $ctx $result]
        set result [char::measure_pins $ctx $result]
        set result [char::measure_checks $ctx $result]
        set result [char::measure_pulses $ctx $result]
        set result [char::measure_leakage $ctx $result]
        set result [char::internal_power $ctx $result]
        if {$between eq "yes"} {
            set misses [char::check_between $ctx $result]
            if {[llength $misses] > 0} {
                error "interpolation misses ngspice by more than 5 % and 2 ps:\n  [join $misses "\n  "]"
            }
        }
    } finally {
        char::close_session $id
    }
    return $result
}

# ----------------------------------------------------------------------------
# Output arcs
# ----------------------------------------------------------------------------

proc char::measure_arcs {ctx result} {
    set slews [char::grid slews]
    set loads [char::loads [dict get $ctx cell]]
    set clock [char::role $ctx clock]
    set vdd   [dict get $ctx vdd]

    foreach slew $slews {
        foreach load $loads {
            set events [char::at "$clock to output, slew $slew ns, load $load pF" {
                char::clock_point $ctx $slew $load
            }]
            foreach event $events {
                dict for {pin figures} [dict get $event outputs] {
                    set dir [char::direction [dict get $figures level]]
                    dict lappend result arc,$clock,$pin,cell_$dir [dict get $figures delay]
                    dict lappend result arc,$clock,$pin,${dir}_transition [dict get $figures slew]
                }
                dict lappend result event,$clock,[char::direction [char::stored_of $ctx $event]] \
                    [list [dict get $event energy] [dict get $event window] \
                          [char::charged $event $load $vdd]]
            }
        }
    }

    foreach {role pin} [char::asynchronous [dict get $ctx family]] {
        set forced [expr {$role eq "clear" ? 0 : 1}]
        foreach slew $slews {
            foreach load $loads {
                set delays {}
                set energies {}
                foreach clock_level {0 1} {
                    foreach data_level {0 1} {
                        set event [char::at "$pin to output, slew $slew ns, load $load pF, $clock=$clock_level [char::role $ctx data]=$data_level" {
                            char::async_point $ctx $role $slew $load $clock_level $data_level
                        }]
                        dict for {output figures} [dict get $event outputs] {
                            set dir [char::direction [dict get $figures level]]
                            dict lappend delays $output,cell_$dir [dict get $figures delay]
                            dict lappend delays $output,${dir}_transition [dict get $figures slew]
                        }
                        lappend energies [list [dict get $event energy] [dict get $event window] \
                                              [char::charged $event $load $vdd]]
                    }
                }

                # The slowest side state, for delay and slew apart
                dict for {key values} $delays {
                    dict lappend result arc,$pin,$key [char::greatest $values]
                }
                dict lappend result event,$pin,[char::direction $forced] \
                    [list [char::mean [lmap e $energies {lindex $e 0}]] \
                          [lindex $energies 0 1] [lindex $energies 0 2]]
            }
        }
    }
    return $result
}

# Energy (pJ) that the supply puts into the loads of the outputs an event
# raises, C V^2 each.
proc char::charged {event load vdd} {
    set energy 0.0
    dict for {pin figures} [dict get $event outputs] {
        if {[dict get $figures level]} {
            set energy [expr {$energy + $load * $vdd * $vdd}]
        }
    }
    return $energy
}

# The bit an event of a clock run stored, read from its first output.
proc char::stored_of {ctx event} {
    lassign [char::role $ctx outputs] pin sense
    set level [dict get [dict get $event outputs] $pin level]
    return [expr {$sense eq "true" ? $level : !$level}]
}

# ----------------------------------------------------------------------------
# Input pins
# ----------------------------------------------------------------------------

# States of each input that leave the outputs alone: the clock with data
# equal to the bit, data with the clock at either level, an asynchronous
# pin with the bit it forces.
proc char::pin_states {ctx pin} {
    set family [dict get $ctx family]
    if {$pin eq [char::role $ctx clock]} {
        return {{0 0 0} {1 0 1}}
    }
    if {$pin eq [char::role $ctx data]} {
        return {{0 0 0} {0 1 0}}
    }
    foreach {role async} [char::asynchronous $family] {
        if {$async eq $pin} {
            set forced [expr {$role eq "clear" ? 0 : 1}]
            return [list [list $forced 0 $forced] [list $forced 1 $forced]]
        }
    }
    error "no pin $pin"
}

proc char::measure_pins {ctx result} {
    set slews [char::grid slews]
    foreach pin [char::inputs [dict get $ctx family]] {
        set capacitance {rise {} fall {}}
        foreach slew $slews {
            set energy {rise {} fall {}}
            set windows {rise {} fall {}}
            foreach state [char::pin_states $ctx $pin] {
                lassign $state stored clock data
                set figures [char::at "$pin input, slew $slew ns, bit $stored, [char::role $ctx clock]=$clock [char::role $ctx data]=$data" {
                    char::pin_point $ctx $pin $stored $clock $data $slew
                }]
                foreach dir {rise fall} {
                    dict lappend energy $dir [dict get $figures $dir energy]
                    dict lappend windows $dir [dict get $figures $dir window]
                    if {$slew == [char::grid fast_slew]} {
                        dict lappend capacitance $dir [dict get $figures $dir capacitance]
                    }
                }
            }
            foreach dir {rise fall} {
                dict lappend result pin,$pin,energy_$dir \
                    [list [char::mean [dict get $energy $dir]] [lindex [dict get $windows $dir] 0]]
            }
        }
        foreach dir {rise fall} {
            dict set result pin,$pin,${dir}_capacitance [char::mean [dict get $capacitance $dir]]
        }
        dict set result pin,$pin,capacitance [char::mean [list \
            [dict get $result pin,$pin,rise_capacitance] [dict get $result pin,$pin,fall_capacitance]]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Timing checks
# ----------------------------------------------------------------------------

# Each check is a 3 by 3 table, rows by clock slew and columns by the
# constrained pin's slew, searched in an order where every point starts
# from its neighbours' answers.
proc char::check_table {ctx kind level} {
    set slews [char::grid constraint]
    set size [llength $slews]
    set table [char::matrix $size $size]
    set pin [expr {$kind in {setup hold} ? [char::role $ctx data] : [char::role $ctx [dict get $ctx async_role]]}]
    set previous {}
    foreach point [char::snake $size $size] {
        lassign $point row column
        set guess [char::predict $table $previous $point]
        set clock_slew [lindex $slews $row]
        set pin_slew [lindex $slews $column]
        set found [char::at "$kind of $pin [char::direction $level], [char::role $ctx clock] slew $clock_slew ns, $pin slew $pin_slew ns" {
            lindex [char::bisect [list char::check_trial $ctx $kind $level $clock_slew $pin_slew] \
                $guess [char::grid first_step] [char::grid resolution] [char::grid trials]] 0
        }]
        lset table $row $column $found
        set previous $point
    }
    return $table
}

# Guess for a point: the answer before it, shifted by the change between
# the rows where the point above is known.
proc char::predict {table previous point} {
    if {$previous eq ""} {
        return 0.0
    }
    lassign $point row column
    lassign $previous last_row last_column
    set guess [lindex $table $last_row $last_column]
    if {$row > 0 && $last_row == $row} {
        set above [lindex $table [expr {$row - 1}] $column]
        set beside [lindex $table [expr {$row - 1}] $last_column]
        set guess [expr {$above + $guess - $beside}]
    }
    return $guess
}

proc char::measure_checks {ctx result} {
    set ctx [char::at_load $ctx [lindex [char::loads [dict get $ctx cell]] 0]]
    char::accuracy [dict get $ctx id] [char::grid trtol_checks] [char::grid check_step]
    set data [char::role $ctx data]
    foreach kind {setup hold} {
        foreach level {1 0} {
            dict set result check,$data,$kind,[char::direction $level] [char::check_table $ctx $kind $level]
        }
    }
    foreach {role pin} [char::asynchronous [dict get $ctx family]] {
        dict set ctx async_role $role
        foreach kind {recovery removal} {
            dict set result check,$pin,$kind,rise [char::check_table $ctx $kind 1]
        }
    }
    char::accuracy [dict get $ctx id] [char::grid trtol_tables] ""
    return $result
}

# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

proc char::pulse_width {ctx pin level bit clock data guess} {
    set slew [char::grid pulse_slew]
    return [lindex [char::bisect [list char::pulse_trial $ctx $pin $level $bit $clock $data $slew] \
        $guess [char::grid first_step] [char::grid resolution] [char::grid trials]] 0]
}

proc char::measure_pulses {ctx result} {
    set ctx [char::at_load $ctx [lindex [char::loads [dict get $ctx cell]] 0]]
    char::accuracy [dict get $ctx id] [char::grid trtol_checks] [char::grid check_step]
    set clock [char::role $ctx clock]
    set data [char::role $ctx data]
    set guess [expr {2 * [char::ramp [char::grid pulse_slew]]}]
    foreach level {1 0} {
        set widths {}
        foreach bit {1 0} {
            set guess [char::at "[char::direction $level] pulse of $clock, $data=$bit" {
                char::pulse_width $ctx $clock $level $bit 0 0 $guess
            }]
            lappend widths $guess
        }
        dict set result pulse,$clock,[expr {$level ? "high" : "low"}] [char::greatest $widths]
    }
    foreach {role pin} [char::asynchronous [dict get $ctx family]] {
        dict set ctx async_role $role
        set forced [expr {$role eq "clear" ? 0 : 1}]
        set widths {}
        foreach clock_level {1 0} {
            foreach data_level {1 0} {
                set guess [char::at "low pulse of $pin, $clock=$clock_level $data=$data_level" {
                    char::pulse_width $ctx $pin 0 [expr {!$forced}] $clock_level $data_level $guess
                }]
                lappend widths $guess
            }
        }
        dict set result pulse,$pin,low [char::greatest $widths]
    }
    char::accuracy [dict get $ctx id] [char::grid trtol_tables] ""
    return $result
}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

proc char::measure_leakage {ctx result} {
    set ctx [char::at_load $ctx [lindex [char::loads [dict get $ctx cell]] 0]]
    char::command [dict get $ctx id] "option gmin=1e-15"
    set values {}
    foreach state [char::leakage_states $ctx] {
        set when [char::when $ctx $state]
        set power [char::at "leakage, state $when" {
            char::leakage_point $ctx $state
        }]
        dict lappend result leakage [list $when $power]
        lappend values $power
    }
    dict set result cell_leakage [char::mean $values]
    return $result
}

# ----------------------------------------------------------------------------
# Internal energy
# ----------------------------------------------------------------------------

# Energy of an event less leakage over its window, the CV^2 of the loads it
# charged, and the input pin's own energy for that edge at that slew.
proc char::internal_power {ctx result} {
    set leak [dict get $result cell_leakage]
    set count [llength [char::loads [dict get $ctx cell]]]

    foreach pin [char::inputs [dict get $ctx family]] {
        foreach dir {rise fall} {
            set values {}
            foreach entry [dict get $result pin,$pin,energy_$dir] {
                lassign $entry energy window
                lappend values [expr {$energy - $leak * $window * 1e-6}]
            }
            dict set result pin,$pin,${dir}_power $values
        }
    }

    set clock [char::role $ctx clock]
    foreach key [dict keys $result event,*] {
        lassign [split $key ,] - input dir
        set pin_dir [expr {$input eq $clock ? "rise" : "fall"}]
        set own [dict get $result pin,$input,${pin_dir}_power]
        set values {}
        set index 0
        foreach entry [dict get $result $key] {
            lassign $entry energy window rising
            set slew_index [expr {$index / $count}]
            lappend values [expr {$energy - $leak * $window * 1e-6 - $rising - [lindex $own $slew_index]}]
            incr index
        }
        dict set result power,$input,$dir $values
    }
    return $result
}
