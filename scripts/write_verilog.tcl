#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# write_verilog.tcl    Verilog models with specify from Liberty
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] gums liberty.tcl]

namespace eval verilog {
    variable usage "usage: tclsh scripts/write_verilog.tcl LIB OUT_DIR CELL..."
    variable operators {! ' & * | + ^ ( )}
}

proc verilog::fail {message} {
    return -code error -errorcode {GUMS VERILOG} "write_verilog: $message"
}

# ----------------------------------------------------------------------------
# Liberty expressions
# ----------------------------------------------------------------------------

proc verilog::expression_tokens {text} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])$} $token]} {
            verilog::fail "'$token' in expression '$text' is not Liberty"
        }
        lappend tokens $token
    }
    if {[llength $tokens] == 0} {
        verilog::fail "empty expression"
    }
    return $tokens
}

# Recursive descent over the Liberty operators, loosest first: | and +, then
# & and * and a bare space, then ^, then ! and the postfix '. Returns the
# Verilog text, fully parenthesised, and checks every name against known.
proc verilog::translate {text known} {
    variable expression [verilog::expression_tokens $text]
    variable position 0
    variable names $known
    variable source $text
    set result [verilog::parse_or]
    if {$position < [llength $expression]} {
        verilog::fail "expression '$text' has '[lindex $expression $position]' left over"
    }
    return $result
}

proc verilog::peek {} {
    variable expression
    variable position
    return [lindex $expression $position]
}

proc verilog::parse_or {} {
    variable position
    set terms [list [verilog::parse_and]]
    while {[verilog::peek] in {| +}} {
        incr position
        lappend terms [verilog::parse_and]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms { | }])"
}

proc verilog::parse_and {} {
    variable position
    set terms [list [verilog::parse_xor]]
    while 1 {
        set next [verilog::peek]
        if {$next in {& *}} {
            incr position
        } elseif {$next eq "" || $next in {| + ) ^ '}} {
            break
        }
        lappend terms [verilog::parse_xor]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms { & }])"
}

proc verilog::parse_xor {} {
    variable position
    set terms [list [verilog::parse_unary]]
    while {[verilog::peek] eq "^"} {
        incr position
        lappend terms [verilog::parse_unary]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms { ^ }])"
}

proc verilog::parse_unary {} {
    variable position
    variable names
    variable source
    set token [verilog::peek]
    incr position
    switch -regexp -- $token {
        {^!$} {
            set result "~[verilog::parse_unary]"
        }
        {^\($} {
            set result [verilog::parse_or]
            if {[verilog::peek] ne ")"} {
                verilog::fail "expression '$source' misses a ')'"
            }
            incr position
        }
        {^[01]$} {
            set result "1'b$token"
        }
        {^[A-Za-z_]} {
            if {$token ni $names} {
                verilog::fail "expression '$source' names '$token', which is no input pin"
            }
            set result $token
        }
        default {
            verilog::fail "expression '$source' has '$token' where an operand belongs"
        }
    }
    while {[verilog::peek] eq "'"} {
        incr position
        set result "~$result"
    }
    return $result
}

# A single pin, asserted high or low: returns {pin level}.
proc verilog::literal {text known what} {
    set compact [string map {" " ""} $text]
    if {[regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} $compact -> pin]
        || [regexp {^([A-Za-z_][A-Za-z0-9_]*)'$} $compact -> pin]} {
        set level 0
    } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)$} $compact -> pin]} {
        set level 1
    } else {
        verilog::fail "$what '$text' is not a single pin or its complement"
    }
    if {$pin ni $known} {
        verilog::fail "$what '$text' names '$pin', which is no input pin"
    }
    return [list $pin $level]
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

# Liberty allows ".5" and "5.", which Verilog does not. The digits are kept
# as they are otherwise, so a value equals its table entry exactly.
proc verilog::real {text} {
    set value [string trimleft $text +]
    regsub {^(-?)\.} $value {\10.} value
    regsub {\.([eE]|$)} $value {.0\1} value
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        verilog::fail "'$text' can't be written as a Verilog number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Cell description from Liberty
# ----------------------------------------------------------------------------

# Returns a dict with the pins by class, the storage behaviour and the
# specify lines of one cell.
proc verilog::describe {library name} {
    set cell [gums::liberty_cell $library $name]
    set point [gums::reference_point $name]
    set slew [dict get $point slew]
    set load [dict get $point load]

    # Pins
    set inputs {}
    set outputs {}
    foreach pin [gums::liberty_groups $cell pin] {
        set direction [gums::liberty_attribute $pin direction]
        switch -- $direction {
            input   { lappend inputs [dict get $pin name] }
            output  { lappend outputs [dict get $pin name] }
            default { verilog::fail "$name pin [dict get $pin name] has direction $direction" }
        }
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        verilog::fail "$name needs input and output pins"
    }
    set supplies {}
    foreach pin [gums::liberty_groups $cell pg_pin] {
        set type [gums::liberty_attribute $pin pg_type]
        switch -- $type {
            primary_power - nwell   { set level 1 }
            primary_ground - pwell  { set level 0 }
            default { verilog::fail "$name pg_pin [dict get $pin name] has pg_type $type" }
        }
        dict set supplies [dict get $pin name] [list $type $level]
    }
    foreach type {primary_power primary_ground} {
        set count 0
        dict for {pin entry} $supplies {
            if {[lindex $entry 0] eq $type} {
                incr count
            }
        }
        if {$count != 1} {
            verilog::fail "$name has $count pg_pins of type $type, not one"
        }
    }

    # Storage
    set flops [gums::liberty_groups $cell ff]
    if {[llength $flops] != 1 || [llength [gums::liberty_groups $cell latch]] > 0} {
        verilog::fail "$name must hold exactly one ff group and no latch"
    }
    set flop [lindex $flops 0]
    lassign [dict get $flop arguments] state state_n
    if {$state eq "" || $state_n eq "" || [llength [dict get $flop arguments]] != 2} {
        verilog::fail "$name ff group must name two variables"
    }
    lassign [verilog::literal [gums::liberty_attribute $flop clocked_on] $inputs clocked_on] \
        clock clock_level
    set edge [expr {$clock_level ? "posedge" : "negedge"}]
    set type_suffix [expr {$clock_level ? "rising" : "falling"}]
    set next_text [gums::liberty_attribute $flop next_state]
    set next_state [verilog::translate $next_text $inputs]
    set data_pins {}
    foreach token [verilog::expression_tokens $next_text] {
        if {$token in $inputs && $token ni $data_pins} {
            lappend data_pins $token
        }
    }
    if {$clock in $data_pins} {
        verilog::fail "$name next_state reads the clock $clock"
    }

    set asynchronous {}
    foreach kind {clear preset} {
        if {[gums::liberty_has $flop $kind]} {
            lassign [verilog::literal [gums::liberty_attribute $flop $kind] $inputs $kind] pin level
            dict set asynchronous $kind [list $pin $level]
        }
    }
    set winner ""
    if {[dict size $asynchronous] == 2} {
        foreach key {clear_preset_var1 clear_preset_var2} {
            set value($key) [expr {[gums::liberty_has $flop $key]
                                   ? [gums::liberty_attribute $flop $key] : ""}]
        }
        switch -- "$value(clear_preset_var1) $value(clear_preset_var2)" {
            "L H"   { set winner clear }
            "H L"   { set winner preset }
            default { verilog::fail "$name clear_preset_var1 and _var2 must be L H or H L" }
        }
    } else {
        foreach key {clear_preset_var1 clear_preset_var2} {
            if {[gums::liberty_has $flop $key]} {
                verilog::fail "$name has $key without both clear and preset"
            }
        }
    }

    # Outputs
    set output_values {}
    foreach pin $outputs {
        set function [string map {" " ""} [gums::liberty_attribute \
                                             [gums::liberty_pin $cell $pin] function]]
        if {$function eq $state} {
            dict set output_values $pin 1
        } elseif {$function in [list $state_n "!$state" "$state'"]} {
            dict set output_values $pin 0
        } else {
            verilog::fail "$name pin $pin has function '$function', not $state or $state_n"
        }
    }

    # Delays
    set delay_point [list input_net_transition $slew total_output_net_capacitance $load]
    set check_point [list related_pin_transition $slew constrained_pin_transition $slew]
    set width_point [list related_pin_transition $slew]
    set specify {}
    foreach pin $outputs {
        set timing [gums::liberty_timing [gums::liberty_pin $cell $pin] $clock ${type_suffix}_edge]
        set rise [verilog::delay $library $timing cell_rise $delay_point]
        set fall [verilog::delay $library $timing cell_fall $delay_point]
        set true [dict get $output_values $pin]
        if {[llength $data_pins] == 1} {
            set path "($edge $clock => ($pin [expr {$true ? "+:" : "-:"}] [lindex $data_pins 0]))"
        } else {
            set path "($edge $clock => ($pin : $clock))"
        }
        lappend specify "$path = ($rise, $fall);"
    }
    dict for {kind entry} $asynchronous {
        lassign $entry pin level
        set assert_edge [expr {$level ? "posedge" : "negedge"}]
        foreach output $outputs {
            # The output goes to the level that the clear or preset forces.
            set rises [expr {($kind eq "preset") == [dict get $output_values $output]}]
            set table [expr {$rises ? "cell_rise" : "cell_fall"}]
            set timing [gums::liberty_timing [gums::liberty_pin $cell $output] $pin $kind]
            set delay [verilog::delay $library $timing $table $delay_point]
            set sense [expr {$rises == $level ? "+:" : "-:"}]
            lappend specify "($assert_edge $pin => ($output $sense $pin)) = ($delay);"
        }
    }

    # Timing checks
    set enable_condition [expr {[dict size $asynchronous] > 0 ? "enable" : "awake"}]
    foreach pin $data_pins {
        set pin_group [gums::liberty_pin $cell $pin]
        set setup [gums::liberty_timing $pin_group $clock setup_$type_suffix]
        set hold [gums::liberty_timing $pin_group $clock hold_$type_suffix]
        foreach data_edge {posedge negedge} table {rise_constraint fall_constraint} {
            lassign [verilog::window [dict get $setup where] $table \
                         [verilog::check $library $setup $table $check_point] \
                         [verilog::check $library $hold $table $check_point]] before after
            lappend specify "\$setuphold ($edge $clock &&& $enable_condition, $data_edge $pin,\
                             $before, $after, notifier);"
        }
    }
    dict for {kind entry} $asynchronous {
        lassign $entry pin level
        set release_edge [expr {$level ? "negedge" : "posedge"}]
        set table [expr {$level ? "fall_constraint" : "rise_constraint"}]
        set pin_group [gums::liberty_pin $cell $pin]
        set recovery_timing [gums::liberty_timing $pin_group $clock recovery_$type_suffix]
        lassign [verilog::window [dict get $recovery_timing where] $table \
                     [verilog::check $library $recovery_timing $table $check_point] \
                     [verilog::check $library \
                          [gums::liberty_timing $pin_group $clock removal_$type_suffix] \
                          $table $check_point]] recovery removal
        lappend specify "\$recrem ($release_edge $pin, $edge $clock &&& awake,\
                         $recovery, $removal, notifier);"
    }
    set clock_width [gums::liberty_timing [gums::liberty_pin $cell $clock] $clock min_pulse_width]
    foreach pulse_edge {posedge negedge} table {rise_constraint fall_constraint} {
        set width [verilog::width $library $clock_width $table $width_point]
        lappend specify "\$width ($pulse_edge $clock &&& $enable_condition, $width, 0, notifier);"
    }
    dict for {kind entry} $asynchronous {
        lassign $entry pin level
        set timing [gums::liberty_timing [gums::liberty_pin $cell $pin] $pin min_pulse_width]
        set table [expr {$level ? "rise_constraint" : "fall_constraint"}]
        set width [verilog::width $library $timing $table $width_point]
        lappend specify "\$width ([expr {$level ? "posedge" : "negedge"}] $pin &&& awake,\
                         $width, 0, notifier);"
    }

    return [dict create name $name inputs [lsort $inputs] outputs [lsort $outputs] \
                supplies $supplies state $state clock $clock edge $edge \
                next_state $next_state asynchronous $asynchronous winner $winner \
                output_values $output_values specify $specify slew $slew load $load]
}

proc verilog::delay {library timing table point} {
    set value [gums::liberty_entry [gums::liberty_table $library $timing $table] $point]
    if {$value < 0} {
        verilog::fail "[dict get $timing where] $table is negative ($value) at the reference point"
    }
    return [verilog::real $value]
}

proc verilog::check {library timing table point} {
    return [verilog::real [gums::liberty_entry [gums::liberty_table $library $timing $table] $point]]
}

# The model samples its inputs at the undelayed clock edge, so a check
# window that lies wholly before or after the edge would let pass an input
# edge between the window and the clock where the cell and the model differ.
# The negative limit of such a pair is raised to 0, so that every window
# holds its clock edge.
proc verilog::window {where table before after} {
    if {$before + $after <= 0} {
        verilog::fail "$where $table leaves no check window ($before before, $after after the clock)"
    }
    set limits {}
    foreach value [list $before $after] {
        if {$value < 0} {
            set value 0.0
        }
        lappend limits $value
    }
    return $limits
}

proc verilog::width {library timing table point} {
    set value [gums::liberty_entry [gums::liberty_table $library $timing $table] $point]
    if {$value <= 0} {
        verilog::fail "[dict get $timing where] $table is not positive ($value) at the reference point"
    }
    return [verilog::real $value]
}

# ----------------------------------------------------------------------------
# Verilog text
# ----------------------------------------------------------------------------

proc verilog::model {description source library_name} {
    dict with description {}
    set lines {}
    set supply_names [lsort [dict keys $supplies]]
    foreach pin [dict keys $supplies] {
        if {[lindex [dict get $supplies $pin] 0] eq "primary_power"} { set power $pin }
        if {[lindex [dict get $supplies $pin] 0] eq "primary_ground"} { set ground $pin }
    }

    lappend lines \
        "// ----------------------------------------------------------------------------" \
        "// $name.v    Behavioural model of $name with timing" \
        "// ----------------------------------------------------------------------------" \
        "// Generated by scripts/write_verilog.tcl from" \
        "// $source (library $library_name). Do not edit." \
        "// Delays and timing checks are the Liberty entries at an input slew of" \
        "// $slew ns and a load of $load pF. A negative check limit is written as 0," \
        "// because the model samples its inputs at the undelayed clock edge." \
        "" \
        "`timescale 1ns / 1ps" \
        "`default_nettype none" \
        "" \
        "`celldefine" \
        "module $name ("
    foreach pin $inputs {
        lappend lines "    $pin,"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    foreach pin $supply_names {
        lappend lines "    $pin,"
    }
    lappend lines "`endif"
    foreach pin $outputs {
        lappend lines "    $pin[expr {$pin eq [lindex $outputs end] ? "" : ","}]"
    }
    lappend lines ");"

    # Ports
    foreach pin $inputs {
        lappend lines "    input  $pin;"
    }
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    foreach pin $supply_names {
        lappend lines "    input  $pin;"
    }
    lappend lines "`else"
    set width [tcl::mathfunc::max {*}[lmap pin $supply_names {string length $pin}]]
    foreach pin $supply_names {
        lappend lines [format "    wire   %-*s = 1'b%d;" $width $pin \
                           [lindex [dict get $supplies $pin] 1]]
    }
    lappend lines "`endif" ""

    # Storage
    lappend lines \
        "    reg  $state;" \
        "    reg  notifier;" \
        "    wire awake  = ($power === 1'b1) && ($ground === 1'b0);"
    set sensitivity [list "$edge $clock"]
    set conditions {}
    foreach kind {clear preset} {
        if {![dict exists $asynchronous $kind]} {
            continue
        }
        lassign [dict get $asynchronous $kind] pin level
        lappend lines "    wire $kind  = [expr {$level ? "" : "~"}]$pin;"
        lappend sensitivity "posedge $kind"
        lappend conditions $kind
    }
    if {[llength $conditions] > 0} {
        lappend lines "    wire enable = awake && ~([join $conditions { | }]);"
    }
    lappend lines "" "    always @([join $sensitivity { or }])"
    set order $conditions
    if {$winner eq "preset"} {
        set order [lreverse $order]
    }
    set keyword if
    foreach kind $order {
        lappend lines "        $keyword ($kind)" \
            "            $state <= 1'b[expr {$kind eq "preset"}];"
        set keyword "else if"
    }
    if {[llength $order] > 0} {
        lappend lines "        else" "            $state <= $next_state;"
    } else {
        lappend lines "        $state <= $next_state;"
    }

    # With both clear and preset, the one that loses takes over when the
    # winner is released, as Liberty's ff group says; an edge-triggered
    # always block alone would keep the winner's value.
    if {$winner ne ""} {
        set loser [expr {$winner eq "clear" ? "preset" : "clear"}]
        lappend lines "" "    always @(negedge $winner)" \
            "        if ($loser)" \
            "            $state <= 1'b[expr {$loser eq "preset"}];"
    }

    lappend lines "" "`ifndef SYNTHESIS" \
        "    always @(notifier)" \
        "        $state <= 1'bx;" \
        "`endif" ""
    foreach pin $outputs {
        set value [expr {[dict get $output_values $pin] ? $state : "~$state"}]
        lappend lines "    assign $pin = awake ? $value : 1'bx;"
    }

    # Timing
    lappend lines "" "    specify"
    foreach line $specify {
        lappend lines "        [regsub -all {\s+} $line { }]"
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine" "" "`default_nettype wire"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# Every model is made before any file is written, so a failure leaves the
# folder as it was.
proc verilog::main {arguments} {
    variable usage
    if {[llength $arguments] < 3} {
        verilog::fail $usage
    }
    lassign $arguments source folder
    set cells [lrange $arguments 2 end]
    set library [gums::liberty_read $source]
    gums::liberty_check_units $library

    set texts {}
    foreach cell $cells {
        if {[dict exists $texts $cell]} {
            verilog::fail "cell $cell is named twice"
        }
        dict set texts $cell [verilog::model [verilog::describe $library $cell] $source \
                                  [dict get $library name]]
    }
    dict for {cell text} $texts {
        gums::write_view [file join $folder $cell.v] $text
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
