#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# write_datasheet.tcl    One-page datasheet of a flop from its views
# ----------------------------------------------------------------------------

foreach part {liberty lef} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] gums $part.tcl]
}

namespace eval datasheet {
    variable usage "usage: tclsh scripts/write_datasheet.tcl -typical LIB -slow LIB\
        -bench VALUES_CSV ?-lef LEF? ?-kit LIB? ?-out FOLDER? CELL"
    variable kit_library sky130_fd_sc_hd
    variable bench_header "row,where,value,unit,netlist"

    # Second load of the clock-to-Q bench, a multiple of the reference load
    variable heavy_factor 4
}

proc datasheet::fail {message} {
    return -code error -errorcode {GUMS DATASHEET} "write_datasheet: $message"
}

# ----------------------------------------------------------------------------
# Kit neighbours
# ----------------------------------------------------------------------------

# The kit cells that a GUMS cell replaces, as name and count pairs.
proc datasheet::neighbours {cell} {
    set prefix sky130_fd_sc_hd__
    if {[regexp {^gums_dffr_(\d+)$} $cell -> drive]} {
        return [list ${prefix}dfrtp_$drive 1]
    }
    if {[regexp {^gums_dffs_(\d+)$} $cell -> drive]} {
        return [list ${prefix}dfstp_$drive 1]
    }
    if {[regexp {^gums_dffrs_\d+$} $cell]} {
        return [list ${prefix}dfbbp_1 1]
    }
    if {[regexp {^gums_wddlff_\d+$} $cell]} {
        return [list ${prefix}dfrtp_1 2 ${prefix}and2b_1 2]
    }
    datasheet::fail "cell $cell has no kit neighbour"
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc datasheet::read_text {path what} {
    if {![file isfile $path]} {
        datasheet::fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Width and height in um of the macro's SIZE statement.
proc datasheet::lef_size {path cell} {
    if {[catch {gums::lef_size $path $cell} size]} {
        datasheet::fail $size
    }
    return $size
}

# The rows of a spec/values.csv that signoff leaves, as a dict keyed by row
# and where. Every line must parse; a row given twice is refused.
proc datasheet::bench_values {path} {
    variable bench_header
    set text [datasheet::read_text $path "bench values file"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne $bench_header} {
        datasheet::fail "$path:1: header is '[lindex $lines 0]', not '$bench_header'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            datasheet::fail "$path:$number: '$line' is not five plain fields"
        }
        lassign $fields row where value unit netlist
        foreach field {row where unit netlist} {
            if {[set $field] eq "" || [regexp {\s} [set $field]]} {
                datasheet::fail "$path:$number: $field '[set $field]' is empty or holds a space"
            }
        }
        if {![gums::liberty_is_number $value]} {
            datasheet::fail "$path:$number: value '$value' is not a number"
        }
        if {[dict exists $values $row $where]} {
            datasheet::fail "$path:$number: $row at $where is given twice"
        }
        dict set values $row $where [dict create value $value unit $unit netlist $netlist]
    }
    return $values
}

proc datasheet::bench_figure {values path row corner} {
    if {![dict exists $values $row $corner]} {
        datasheet::fail "$path has no row $row at $corner"
    }
    set entry [dict get $values $row $corner]
    if {[dict get $entry unit] ne "%"} {
        datasheet::fail "$path row $row at $corner is in '[dict get $entry unit]', not %"
    }
    if {[dict get $entry netlist] ne "layout"} {
        datasheet::fail "$path row $row at $corner was measured on the\
                         [dict get $entry netlist] netlist, not the extracted layout"
    }
    return [dict get $entry value]
}

# Corner name, supply and temperature of a library.
proc datasheet::corner {library} {
    set name [gums::liberty_attribute $library default_operating_conditions]
    set conditions [gums::liberty_group $library operating_conditions $name]
    return [dict create name $name \
                vdd [gums::liberty_number $conditions voltage] \
                temperature [gums::liberty_number $conditions temperature]]
}

# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------

proc datasheet::entry {library group kind point} {
    return [gums::liberty_entry [gums::liberty_table $library $group $kind] $point]
}

# Ports in the kit's order: inputs, supplies, outputs, each by name.
proc datasheet::ports {cell} {
    set inputs {}
    set outputs {}
    foreach pin [gums::liberty_groups $cell pin] {
        switch -- [gums::liberty_attribute $pin direction] {
            input   { lappend inputs [dict get $pin name] }
            output  { lappend outputs [dict get $pin name] }
            default { datasheet::fail "[dict get $pin where] is neither input nor output" }
        }
    }
    set supplies [lmap pin [gums::liberty_groups $cell pg_pin] {dict get $pin name}]
    return [dict create inputs [lsort $inputs] supplies [lsort $supplies] \
                outputs [lsort $outputs]]
}

proc datasheet::literal {text what} {
    set compact [string map {" " ""} $text]
    if {[regexp {^!([A-Za-z_]\w*)$} $compact -> pin]} {
        return [list $pin 0]
    }
    if {[regexp {^([A-Za-z_]\w*)$} $compact -> pin]} {
        return [list $pin 1]
    }
    datasheet::fail "$what '$text' is not one pin or its complement"
}

# Storage behaviour of the ff group, as the function table needs it.
proc datasheet::storage {cell} {
    set flops [gums::liberty_groups $cell ff]
    if {[llength $flops] != 1} {
        datasheet::fail "[dict get $cell where] must hold exactly one ff group"
    }
    set flop [lindex $flops 0]
    lassign [dict get $flop arguments] state state_n
    lassign [datasheet::literal [gums::liberty_attribute $flop clocked_on] clocked_on] \
        clock clock_level
    lassign [datasheet::literal [gums::liberty_attribute $flop next_state] next_state] \
        data data_level
    set asynchronous {}
    foreach kind {clear preset} {
        if {[gums::liberty_has $flop $kind]} {
            dict set asynchronous $kind [datasheet::literal \
                                             [gums::liberty_attribute $flop $kind] $kind]
        }
    }
    set winner ""
    if {[dict size $asynchronous] == 2} {
        switch -- [gums::liberty_attribute $flop clear_preset_var1] {
            L       { set winner clear }
            H       { set winner preset }
            default { datasheet::fail "clear_preset_var1 of [dict get $cell name] is not L or H" }
        }
    }
    set outputs {}
    foreach pin [gums::liberty_groups $cell pin] {
        if {[gums::liberty_attribute $pin direction] ne "output"} {
            continue
        }
        set function [string map {" " ""} [gums::liberty_attribute $pin function]]
        if {$function eq $state} {
            dict set outputs [dict get $pin name] 1
        } elseif {$function in [list $state_n "!$state"]} {
            dict set outputs [dict get $pin name] 0
        } else {
            datasheet::fail "[dict get $pin where] has function '$function'"
        }
    }
    return [dict create clock $clock clock_level $clock_level data $data \
                data_level $data_level asynchronous $asynchronous winner $winner \
                outputs $outputs]
}

# All figures of one corner at the reference point, in ns, pF and pJ.
proc datasheet::corner_figures {library cell_name storage} {
    set cell [gums::liberty_cell $library $cell_name]
    set point [gums::reference_point $cell_name]
    set slew [dict get $point slew]
    set delay_point [list input_net_transition $slew \
                         total_output_net_capacitance [dict get $point load]]
    set check_point [list related_pin_transition $slew constrained_pin_transition $slew]
    set width_point [list related_pin_transition $slew]
    set power_point [list input_transition_time $slew \
                         total_output_net_capacitance [dict get $point load]]
    set input_point [list input_transition_time $slew]
    set clock [dict get $storage clock]
    set data [dict get $storage data]
    set edge [expr {[dict get $storage clock_level] ? "rising" : "falling"}]
    set figures [dict create area [gums::liberty_number $cell area]]

    foreach pin [gums::liberty_groups $cell pin] {
        if {[gums::liberty_attribute $pin direction] eq "input"} {
            dict set figures capacitance [dict get $pin name] \
                [gums::liberty_number $pin capacitance]
        }
    }

    # Delays of the first true output
    set output ""
    dict for {pin value} [dict get $storage outputs] {
        if {$value && $output eq ""} {
            set output $pin
        }
    }
    if {$output eq ""} {
        datasheet::fail "$cell_name has no output that equals the stored bit"
    }
    set output_pin [gums::liberty_pin $cell $output]
    set timing [gums::liberty_timing $output_pin $clock ${edge}_edge]
    dict set figures output $output
    dict set figures tcq_rise [datasheet::entry $library $timing cell_rise $delay_point]
    dict set figures tcq_fall [datasheet::entry $library $timing cell_fall $delay_point]
    dict for {kind entry} [dict get $storage asynchronous] {
        lassign $entry pin level
        set timing [gums::liberty_timing $output_pin $pin $kind]
        set table [expr {$kind eq "clear" ? "cell_fall" : "cell_rise"}]
        dict set figures async_delay $pin [datasheet::entry $library $timing $table $delay_point]
    }

    # Checks
    set data_pin [gums::liberty_pin $cell $data]
    foreach kind {setup hold} {
        set timing [gums::liberty_timing $data_pin $clock ${kind}_$edge]
        foreach direction {rise fall} {
            dict set figures $kind $direction \
                [datasheet::entry $library $timing ${direction}_constraint $check_point]
        }
    }
    dict for {kind entry} [dict get $storage asynchronous] {
        lassign $entry pin level
        set release [expr {$level ? "fall" : "rise"}]
        set pin_group [gums::liberty_pin $cell $pin]
        foreach check {recovery removal} {
            set timing [gums::liberty_timing $pin_group $clock ${check}_$edge]
            dict set figures $check $pin \
                [datasheet::entry $library $timing ${release}_constraint $check_point]
        }
        set timing [gums::liberty_timing $pin_group $pin min_pulse_width]
        set active [expr {$level ? "rise" : "fall"}]
        dict set figures width $pin \
            [datasheet::entry $library $timing ${active}_constraint $width_point]
    }
    set timing [gums::liberty_timing [gums::liberty_pin $cell $clock] $clock min_pulse_width]
    dict set figures width ${clock}_high [datasheet::entry $library $timing rise_constraint $width_point]
    dict set figures width ${clock}_low [datasheet::entry $library $timing fall_constraint $width_point]

    # Energy
    set clock_power [gums::liberty_power [gums::liberty_pin $cell $clock]]
    set output_power [gums::liberty_power $output_pin $clock]
    dict set figures energy clock_rise [datasheet::entry $library $clock_power rise_power $input_point]
    dict set figures energy clock_fall [datasheet::entry $library $clock_power fall_power $input_point]
    dict set figures energy output_rise [datasheet::entry $library $output_power rise_power $power_point]
    dict set figures energy output_fall [datasheet::entry $library $output_power fall_power $power_point]
    dict with figures energy {
        set cycle [expr {$clock_rise + $clock_fall + ($output_rise + $output_fall) / 2.0}]
    }
    dict set figures energy cycle $cycle
    dict set figures leakage [gums::liberty_number $cell cell_leakage_power]
    return $figures
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

# ns to ps, pF to fF, pJ to fJ and nW to pW
proc datasheet::milli {value digits} {
    return [format %.${digits}f [expr {$value * 1000.0}]]
}

proc datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc datasheet::table {header rows} {
    set lines [list [datasheet::row $header] \
                   [datasheet::row [lrepeat [llength $header] ---]]]
    foreach cells $rows {
        lappend lines [datasheet::row $cells]
    }
    return [join $lines \n]
}

proc datasheet::function_rows {storage ports} {
    dict with storage {}
    set inputs [dict get $ports inputs]
    set names [dict keys $outputs]
    set rows {}

    # One row: values of the named inputs, every other input X.
    set make {{inputs given states} {
        set cells {}
        foreach pin $inputs {
            lappend cells [expr {[dict exists $given $pin] ? [dict get $given $pin] : "X"}]
        }
        return [concat $cells $states]
    }}
    set inactive {}
    dict for {kind entry} $asynchronous {
        lassign $entry pin level
        dict set inactive $pin [expr {!$level}]
    }
    set clock_edge [expr {$clock_level ? "rising" : "falling"}]
    foreach value {0 1} {
        set stored [expr {$data_level ? $value : !$value}]
        set states [lmap name $names {expr {[dict get $outputs $name] ? $stored : !$stored}}]
        lappend rows [apply $make $inputs \
                          [dict merge $inactive [list $clock $clock_edge $data $value]] $states]
    }
    set states [lrepeat [llength $names] "no change"]
    lappend rows [apply $make $inputs [dict merge $inactive [list $clock "not $clock_edge"]] $states]
    dict for {kind entry} $asynchronous {
        lassign $entry pin level
        set stored [expr {$kind eq "preset"}]
        set given [dict merge $inactive [list $pin $level]]
        set states [lmap name $names {expr {[dict get $outputs $name] ? $stored : !$stored}}]
        lappend rows [apply $make $inputs $given $states]
    }
    if {$winner ne ""} {
        set stored [expr {$winner eq "preset"}]
        set given {}
        dict for {kind entry} $asynchronous {
            dict set given {*}$entry
        }
        set states [lmap name $names {expr {[dict get $outputs $name] ? $stored : !$stored}}]
        lappend rows [apply $make $inputs $given $states]
    }
    return [list [concat $inputs $names] $rows]
}

proc datasheet::pin_role {cell pin storage} {
    dict with storage {}
    if {$pin eq $clock} {
        return "clock, active on the [expr {$clock_level ? "rising" : "falling"}] edge"
    }
    if {$pin eq $data} {
        return "data"
    }
    dict for {kind entry} $asynchronous {
        lassign $entry async level
        if {$pin eq $async} {
            return "asynchronous [expr {$kind eq "clear" ? "reset" : "set"}],\
                    active [expr {$level ? "high" : "low"}]"
        }
    }
    if {[dict exists $outputs $pin]} {
        return [expr {[dict get $outputs $pin] ? "stored bit" : "complement of the stored bit"}]
    }
    set group [gums::liberty_group $cell pg_pin $pin]
    switch -- [gums::liberty_attribute $group pg_type] {
        primary_power  { return "power supply" }
        primary_ground { return "ground" }
        nwell          { return "n-well bias" }
        pwell          { return "p-well bias" }
    }
    datasheet::fail "pin $pin of [dict get $cell name] has no known role"
}

proc datasheet::document {inputs} {
    variable kit_library
    variable heavy_factor
    dict with inputs {}
    set short [regsub {^gums_} $cell_name {}]
    set typical_name [dict get $typical_corner name]
    set slow_name [dict get $slow_corner name]
    set corners [list $typical_name $slow_name]
    set point [gums::reference_point $cell_name]
    set load_ff [format %g [expr {[dict get $point load] * 1000.0}]]
    set slew_ps [format %g [expr {[dict get $point slew] * 1000.0}]]
    set neighbour_text [join [lmap {name count} $neighbours {
        expr {$count == 1 ? $name : "$count $name"}}] " and "]
    set kit_area 0.0
    foreach {name count} $neighbours {
        set kit_area [expr {$kit_area + $count * [dict get $kit_areas $name]}]
    }
    lassign $size width height
    set area [expr {$width * $height}]
    set output [dict get $typical output]

    set lines {}
    lappend lines "<!-- Generated by scripts/write_datasheet.tcl from the Liberty files, LEF,\
                   kit Liberty and bench values named in Section 9. Do not edit. -->" \
        "" "# $cell_name" ""

    # 1 Description
    set clear_text ""
    dict for {kind entry} [dict get $storage asynchronous] {
        lassign $entry pin level
        append clear_text ", with an asynchronous active-[expr {$level ? "high" : "low"}]\
                            [expr {$kind eq "clear" ? "reset" : "set"}] on $pin"
    }
    set edge [expr {[dict get $storage clock_level] ? "rising" : "falling"}]
    lappend lines "## 1. Description" "" \
        "$cell_name is a static master-slave D flip-flop of the GUMS library for SKY130,\
         clocked on the $edge edge of [dict get $storage clock]$clear_text.\
         It fits the row template of $kit_library, and its nearest kit equivalent is\
         $neighbour_text." \
        "" \
        "Unless a table says otherwise, figures are taken at the reference point of the\
         specification: an input slew of $slew_ps ps (20 % to 80 %) and a load of $load_ff fF\
         on [join [dict keys [dict get $storage outputs]] { and }]." ""

    # 2 Function
    lassign [datasheet::function_rows $storage $ports] header rows
    lappend lines "## 2. Function" "" \
        "The function is listed below, from the ff group of the Liberty file.\
         X is any level." "" [datasheet::table $header $rows] ""

    # 3 Pins
    set rows {}
    foreach pin [concat [dict get $ports inputs] [dict get $ports supplies] [dict get $ports outputs]] {
        set role [datasheet::pin_role $cell $pin $storage]
        if {$pin in [dict get $ports inputs]} {
            set direction input
            set typical_cap [datasheet::milli [dict get $typical capacitance $pin] 2]
            set slow_cap [datasheet::milli [dict get $slow capacitance $pin] 2]
        } else {
            set direction [expr {$pin in [dict get $ports outputs] ? "output" : "supply"}]
            set typical_cap -
            set slow_cap -
        }
        lappend rows [list $pin $direction $role $typical_cap $slow_cap]
    }
    lappend lines "## 3. Pins" "" \
        "The pins are listed below in the order of the kit's netlists.\
         Input capacitances are from characterisation (source C)." "" \
        [datasheet::table [list Pin Direction Function "C at $typical_name (fF)" \
                               "C at $slow_name (fF)"] $rows] ""

    # 4 Corners
    set rows {}
    foreach corner [list $typical_corner $slow_corner] {
        lappend rows [list [dict get $corner name] [format %.2f [dict get $corner vdd]] \
                          [format %g [dict get $corner temperature]]]
    }
    lappend lines "## 4. Corners" "" \
        "Every figure is given at the two corners below, from the operating conditions\
         of the Liberty files." "" \
        [datasheet::table {Corner "VDD (V)" "Temperature (C)"} $rows] ""

    # 5 Area
    lappend lines "## 5. Area" "" \
        "The cell area is compared below with that of the kit cells it replaces." "" \
        [datasheet::table {Figure Value Unit Source} [list \
            [list "Width" [format %.2f $width] um L] \
            [list "Height" [format %.2f $height] um L] \
            [list "Area" [format %.2f $area] um2 L] \
            [list "Kit area, $neighbour_text" [format %.2f $kit_area] um2 K] \
            [list "Area against the kit" [format %.2f [expr {$area / $kit_area}]] - "L, K"]]] ""

    # 6 Delays
    set rows {}
    lappend rows [list "[dict get $storage clock] to $output, $output rising" \
                      [datasheet::milli [dict get $typical tcq_rise] 1] \
                      [datasheet::milli [dict get $slow tcq_rise] 1] ps C]
    lappend rows [list "[dict get $storage clock] to $output, $output falling" \
                      [datasheet::milli [dict get $typical tcq_fall] 1] \
                      [datasheet::milli [dict get $slow tcq_fall] 1] ps C]
    set async_delays [expr {[dict exists $typical async_delay]
                            ? [dict get $typical async_delay] : {}}]
    dict for {pin value} $async_delays {
        set direction [expr {[dict exists $storage asynchronous preset]
                             && [lindex [dict get $storage asynchronous preset] 0] eq $pin
                             ? "rising" : "falling"}]
        lappend rows [list "$pin to $output, $output $direction" [datasheet::milli $value 1] \
                          [datasheet::milli [dict get $slow async_delay $pin] 1] ps C]
    }
    set heavy_load [format %g [expr {$load_ff * $heavy_factor}]]
    foreach {label key} [list "Clock-to-Q imbalance, abs(rise - fall) / mean" imbalance \
                             "The same for $neighbour_text" kit_imbalance \
                             "Clock-to-Q imbalance at $heavy_load fF" heavy_imbalance \
                             "The same for $neighbour_text at $heavy_load fF" kit_heavy_imbalance] {
        lappend rows [list $label [format %.2f [dict get $bench $typical_name $key]] \
                          [format %.2f [dict get $bench $slow_name $key]] % B]
    }
    lappend lines "## 6. Delays" "" \
        "The delays below are Liberty entries at the reference point (source C), from\
         the clock or reset edge at 50 % to the output at 50 %. The imbalance rows are\
         measured by the clock-to-Q bench on the extracted netlists (source B), at the\
         reference load and at $heavy_factor times it ($heavy_load fF)." "" \
        [datasheet::table [list Figure $typical_name $slow_name Unit Source] $rows] ""

    # 7 Timing checks
    set rows {}
    foreach {kind direction label} {setup rise "Setup, D rising" setup fall "Setup, D falling"
                                    hold rise "Hold, D rising" hold fall "Hold, D falling"} {
        set label [string map [list "D " "[dict get $storage data] "] $label]
        lappend rows [list $label [datasheet::milli [dict get $typical $kind $direction] 1] \
                          [datasheet::milli [dict get $slow $kind $direction] 1] ps C]
    }
    dict for {kind entry} [dict get $storage asynchronous] {
        set pin [lindex $entry 0]
        foreach check {recovery removal} {
            lappend rows [list "[string totitle $check], $pin" \
                              [datasheet::milli [dict get $typical $check $pin] 1] \
                              [datasheet::milli [dict get $slow $check $pin] 1] ps C]
        }
    }
    set clock [dict get $storage clock]
    foreach {key label} [list ${clock}_high "Pulse width, $clock high" \
                             ${clock}_low "Pulse width, $clock low"] {
        lappend rows [list $label [datasheet::milli [dict get $typical width $key] 1] \
                          [datasheet::milli [dict get $slow width $key] 1] ps C]
    }
    dict for {kind entry} [dict get $storage asynchronous] {
        lassign $entry pin level
        lappend rows [list "Pulse width, $pin [expr {$level ? "high" : "low"}]" \
                          [datasheet::milli [dict get $typical width $pin] 1] \
                          [datasheet::milli [dict get $slow width $pin] 1] ps C]
    }
    lappend lines "## 7. Timing Checks" "" \
        "The timing checks below are Liberty entries with both edges at the reference\
         slew (source C). The setup, hold, recovery and removal times are taken\
         against the $clock edge. These are pass/fail values. When a check is met\
         with no margin, $output can arrive well after the $clock to $output delay of\
         Section 6, so a path needs its own margin." "" \
        [datasheet::table [list Check $typical_name $slow_name Unit Source] $rows] ""

    # 8 Energy
    set rows {}
    foreach {key label} [list clock_rise "Internal energy, $clock rising" \
                             clock_fall "Internal energy, $clock falling" \
                             output_rise "Internal energy, $clock to $output rising" \
                             output_fall "Internal energy, $clock to $output falling" \
                             cycle "Energy per cycle"] {
        lappend rows [list $label [datasheet::milli [dict get $typical energy $key] 2] \
                          [datasheet::milli [dict get $slow energy $key] 2] fJ C]
    }
    lappend rows [list "Leakage, cell_leakage_power" [datasheet::milli [dict get $typical leakage] 1] \
                      [datasheet::milli [dict get $slow leakage] 1] pW C]
    lappend lines "## 8. Energy" "" \
        "The energy per cycle is the internal energy of one clock cycle in which\
         $clock rises and falls once and $output toggles, taken as the mean of a cycle\
         with $output rising and one with $output falling:\
         E = E($clock rising) + E($clock falling) + (E($output rising) + E($output falling)) / 2.\
         Each $output entry holds the energy of the edge beyond the $clock pin's own entry,\
         so a cycle that toggles $output costs both $clock entries and the $output entry.\
         Each term is the Liberty internal_power entry at the\
         reference point. The energy that charges the load, the leakage and the\
         energy of the data edge that makes $output toggle, which the Liberty file\
         holds on the data pin, are not included. The figures are listed below\
         (source C)." "" \
        [datasheet::table [list Figure $typical_name $slow_name Unit Source] $rows] ""

    # 9 Sources
    lappend lines "## 9. Sources" "" \
        "Each figure names the run that made it by the keys below." "" \
        [datasheet::table {Key Run File} [list \
            [list "C ($typical_name)" "characterisation by char/" "`$typical_path`"] \
            [list "C ($slow_name)" "characterisation by char/" "`$slow_path`"] \
            [list B "bench tcq_$short of `signoff sim`, extracted netlists" "`$bench_path`"] \
            [list L "layout abstract written by Magic" "`$lef_path`"] \
            [list K "kit Liberty, area attribute of each cell" "`$kit_path`"]]]
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc datasheet::display_path {path} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root [file normalize $::env(PDK_ROOT)]
        set full [file normalize $path]
        if {[string first $root/ $full] == 0} {
            return "\$PDK_ROOT/[string range $full [expr {[string length $root] + 1}] end]"
        }
    }
    return $path
}

proc datasheet::main {arguments} {
    variable usage
    variable kit_library
    set options [dict create -typical "" -slow "" -bench "" -lef "" -kit "" -out doc/datasheets]
    while {[llength $arguments] > 1 && [string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {![dict exists $options $option]} {
            datasheet::fail "unknown option $option; $usage"
        }
        dict set options $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        datasheet::fail $usage
    }
    set cell_name [lindex $arguments 0]
    foreach option {-typical -slow -bench} {
        if {[dict get $options $option] eq ""} {
            datasheet::fail "$option is required; $usage"
        }
    }
    set lef_path [dict get $options -lef]
    if {$lef_path eq ""} {
        set lef_path lef/$cell_name.lef
    }
    set kit_path [dict get $options -kit]
    if {$kit_path eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            datasheet::fail "PDK_ROOT is not set and no -kit file is given"
        }
        set kit_path [file join $::env(PDK_ROOT) sky130A libs.ref $kit_library lib \
                          ${kit_library}__tt_025C_1v80.lib]
    }

    # Characterisation
    foreach which {typical slow} {
        set path($which) [dict get $options -$which]
        set library($which) [gums::liberty_read $path($which)]
        gums::liberty_check_units $library($which)
        set leakage_unit [gums::liberty_attribute $library($which) leakage_power_unit]
        if {$leakage_unit ne "1nW"} {
            datasheet::fail "$path($which): leakage_power_unit is '$leakage_unit', not '1nW'"
        }
        set corner($which) [datasheet::corner $library($which)]
    }
    if {[dict get $corner(typical) name] eq [dict get $corner(slow) name]} {
        datasheet::fail "both Liberty files are of corner [dict get $corner(typical) name]"
    }
    set cell [gums::liberty_cell $library(typical) $cell_name]
    set storage [datasheet::storage $cell]
    set ports [datasheet::ports $cell]
    set slow_ports [datasheet::ports [gums::liberty_cell $library(slow) $cell_name]]
    if {$ports ne $slow_ports} {
        datasheet::fail "the pins of $cell_name differ between $path(typical) and $path(slow)"
    }
    foreach which {typical slow} {
        set figures($which) [datasheet::corner_figures $library($which) $cell_name $storage]
    }

    # Layout and kit
    set size [datasheet::lef_size $lef_path $cell_name]
    set layout_area [expr {[lindex $size 0] * [lindex $size 1]}]
    foreach which {typical slow} {
        set liberty_area [dict get $figures($which) area]
        if {abs($liberty_area - $layout_area) > 0.0005} {
            datasheet::fail "$path($which) gives area $liberty_area um2, $lef_path\
                             [format %.4f $layout_area] um2"
        }
    }
    set neighbours [datasheet::neighbours $cell_name]
    set kit [gums::liberty_read $kit_path]
    set kit_areas {}
    foreach {name count} $neighbours {
        dict set kit_areas $name [gums::liberty_number [gums::liberty_cell $kit $name] area]
    }

    # Bench
    set bench_path [dict get $options -bench]
    set values [datasheet::bench_values $bench_path]
    set short [regsub {^gums_} $cell_name {}]
    set bench {}
    foreach which {typical slow} {
        set name [dict get $corner($which) name]
        foreach {key row} {imbalance "" kit_imbalance kit_ heavy_imbalance heavy_
                           kit_heavy_imbalance heavy_kit_} {
            dict set bench $name $key \
                [datasheet::bench_figure $values $bench_path tcq_imbalance_$row$short $name]
        }
    }

    set text [datasheet::document [dict create \
        cell_name $cell_name cell $cell storage $storage ports $ports \
        typical $figures(typical) slow $figures(slow) \
        typical_corner $corner(typical) slow_corner $corner(slow) \
        size $size neighbours $neighbours kit_areas $kit_areas bench $bench \
        typical_path $path(typical) slow_path $path(slow) bench_path $bench_path \
        lef_path $lef_path kit_path [datasheet::display_path $kit_path]]]

    gums::write_view [file join [dict get $options -out] $cell_name.md] $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
