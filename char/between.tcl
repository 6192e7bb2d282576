# ----------------------------------------------------------------------------
# between.tcl    Delay tables against ngspice between grid points
# ----------------------------------------------------------------------------

namespace eval char {}

# Bilinear value of a slew-major flat table at the centre of the grid cell
# whose lower corner is (row, column).
proc char::centre_value {values columns row column} {
    set corners {}
    foreach dr {0 1} {
        foreach dc {0 1} {
            set index [expr {($row + $dr) * $columns + $column + $dc}]
            if {$index >= [llength $values] || $column + $dc >= $columns} {
                error "no grid cell at row $row, column $column"
            }
            lappend corners [lindex $values $index]
        }
    }
    return [expr {[tcl::mathop::+ {*}$corners] / 4.0}]
}

# Whether a table value (ns) is within 5 % or 2 ps, the larger, of ngspice.
proc char::within {table simulated} {
    set allowed [expr {max(0.05 * abs($simulated), 0.002)}]
    return [expr {abs($table - $simulated) <= $allowed + 1e-12}]
}

# Simulates the centre of every grid cell of the delay and slew tables and
# returns the entries that interpolation misses, one line each.
proc char::check_between {ctx result} {
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set columns [llength $loads]
    set clock [char::role $ctx clock]
    set misses {}
    for {set row 0} {$row < [llength $slews] - 1} {incr row} {
        for {set column 0} {$column < $columns - 1} {incr column} {
            set slew [expr {([lindex $slews $row] + [lindex $slews [expr {$row + 1}]]) / 2.0}]
            set load [expr {([lindex $loads $column] + [lindex $loads [expr {$column + 1}]]) / 2.0}]
            set found {}
            foreach event [char::clock_point $ctx $slew $load] {
                dict for {pin figures} [dict get $event outputs] {
                    set dir [char::direction [dict get $figures level]]
                    dict set found $clock,$pin,cell_$dir [dict get $figures delay]
                    dict set found $clock,$pin,${dir}_transition [dict get $figures slew]
                }
            }
            foreach {role pin} [char::asynchronous [dict get $ctx family]] {
                set sides {}
                foreach clock_level {0 1} {
                    foreach data_level {0 1} {
                        set event [char::async_point $ctx $role $slew $load $clock_level $data_level]
                        dict for {output figures} [dict get $event outputs] {
                            set dir [char::direction [dict get $figures level]]
                            dict lappend sides $pin,$output,cell_$dir [dict get $figures delay]
                            dict lappend sides $pin,$output,${dir}_transition [dict get $figures slew]
                        }
                    }
                }
                dict for {key values} $sides {
                    dict set found $key [char::greatest $values]
                }
            }
            dict for {key simulated} $found {
                set table [char::centre_value [dict get $result arc,$key] $columns $row $column]
                if {![char::within $table $simulated]} {
                    lappend misses [format "%s at slew %.4g ns, load %.4g pF: table %.4f, ngspice %.4f" \
                        $key $slew $load $table $simulated]
                }
            }
        }
    }
    return $misses
}
