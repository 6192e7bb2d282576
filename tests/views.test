# ----------------------------------------------------------------------------
# views.test    Liberty reader, Verilog writer and datasheet writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gums liberty.tcl]
source [file join $root scripts write_verilog.tcl]

if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                 sky130_fd_sc_hd__tt_025C_1v80.lib]
set cases [file join $root tests cases views]
set typical [file join $cases gums__tt_025C_1v80.lib]
set slow [file join $cases gums__ss_100C_1v60.lib]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 gums_views_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of a case file with each pair of the map applied. Every pair must
# change the text, so that a case never tests an unbroken file by mistake.
proc broken_copy {source map name} {
    set text [read_text $source]
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "broken_copy: '$from' is not in [file tail $source]"
        }
        set text [string map [list $from $to] $text]
    }
    return [write_text [file join $::scratch $name] $text]
}

proc parse {text} {
    return [gums::liberty_parse $text case]
}

# Runs a script in its own tclsh; returns {exit-code output}.
proc run_script {script args} {
    set code [catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

proc entry_of {path cell pin related type table point} {
    set library [gums::liberty_read $path]
    set group [gums::liberty_timing [gums::liberty_pin [gums::liberty_cell $library $cell] $pin] \
                   $related $type]
    return [gums::liberty_entry [gums::liberty_table $library $group $table] $point]
}

set ref_delay {input_net_transition 0.05 total_output_net_capacitance 0.005}
set ref_check {related_pin_transition 0.05 constrained_pin_transition 0.05}

# A one-table library for the table cases; ROWS is the values text.
proc small_library {index_1 index_2 rows} {
    return "library (small) {
        lu_table_template (t) {
            variable_1 : input_net_transition;
            variable_2 : total_output_net_capacitance;
        }
        cell (c) {
            pin (Y) {
                direction : output;
                timing () {
                    related_pin : A;
                    cell_rise (t) {
                        index_1(\"$index_1\");
                        index_2(\"$index_2\");
                        values($rows);
                    }
                }
            }
        }
    }"
}

proc small_table {index_1 index_2 rows} {
    set library [parse [small_library $index_1 $index_2 $rows]]
    set timing [gums::liberty_timing [gums::liberty_pin [gums::liberty_cell $library c] Y] \
                    A combinational]
    return [gums::liberty_table $library $timing cell_rise]
}

# ----------------------------------------------------------------------------
# Reader: the good cases
# ----------------------------------------------------------------------------

test views-1.1 {the tt case parses into its library, cell and flop} -body {
    set library [gums::liberty_read $typical]
    set cell [gums::liberty_cell $library gums_dffr_1]
    set flop [gums::liberty_group $cell ff IQ]
    list [dict get $library name] [gums::liberty_number $cell area] \
        [dict get $flop arguments] [gums::liberty_attribute $flop clear] \
        [llength [gums::liberty_groups $cell pin]] [llength [gums::liberty_groups $cell pg_pin]] \
        [llength [dict get $library complex voltage_map]]
} -result {gums__tt_025C_1v80 37.536000000 {IQ IQ_N} !RESET_B 4 4 4}

test views-1.2 {delay entry at the reference point, tt case entry read from the file} -body {
    list [entry_of $typical gums_dffr_1 Q CLK rising_edge cell_rise $ref_delay] \
        [entry_of $typical gums_dffr_1 Q CLK rising_edge cell_fall $ref_delay] \
        [entry_of $typical gums_dffr_1 Q RESET_B clear cell_fall $ref_delay]
} -result {0.2983000000 0.3046000000 0.2041000000}

test views-1.3 {a template with the load first is read by variable name} -body {
    list [entry_of $slow gums_dffr_1 Q CLK rising_edge cell_rise $ref_delay] \
        [entry_of $slow gums_dffr_1 Q CLK rising_edge cell_rise \
             {input_net_transition 0.2 total_output_net_capacitance 0.0005}]
} -result {0.5649000000 0.5771000000}

test views-1.4 {constraint entry: related pin on index_1, constrained pin on index_2} -body {
    list [entry_of $typical gums_dffr_1 D CLK setup_rising rise_constraint $ref_check] \
        [entry_of $typical gums_dffr_1 D CLK hold_rising fall_constraint $ref_check] \
        [entry_of $typical gums_dffr_1 RESET_B CLK removal_rising rise_constraint \
             {related_pin_transition 0.01 constrained_pin_transition 0.2}]
} -result {0.0751000000 -0.0361000000 -0.1230000000}

test views-1.5 {one-axis and scalar tables} -body {
    set library [gums::liberty_read $typical]
    set cell [gums::liberty_cell $library gums_dffr_1]
    set width [gums::liberty_timing [gums::liberty_pin $cell CLK] CLK min_pulse_width]
    set power [gums::liberty_power [gums::liberty_pin $cell Q] RESET_B]
    list [gums::liberty_entry [gums::liberty_table $library $width fall_constraint] \
              {related_pin_transition 0.05}] \
        [gums::liberty_entry [gums::liberty_table $library $power rise_power] {}]
} -result {0.2003000000 0.0000000000}

test views-1.6 {an index value given as 5e-2 matches 0.05} -body {
    gums::liberty_entry [small_table "0.01, 5e-2" "0.001, 0.005" {"1, 2", "3, 4"}] \
        {input_net_transition 0.05 total_output_net_capacitance 0.005}
} -result 4

test views-1.7 {least and greatest, greatest first} -body {
    gums::liberty_range [small_table "0.01, 0.05" "0.001, 0.005" {"9, 3", "5, 1"}]
} -result {1 9}

test views-1.8 {least and greatest, least first} -body {
    gums::liberty_range [small_table "0.01, 0.05" "0.001, 0.005" {"1, 5", "3, 9"}]
} -result {1 9}

test views-1.9 {the kit's own tt Liberty file parses whole} -body {
    set library [gums::liberty_read $kit_lib]
    set cell [gums::liberty_cell $library sky130_fd_sc_hd__dfrtp_1]
    set timing [gums::liberty_timing [gums::liberty_pin $cell Q] CLK rising_edge]
    list [llength [gums::liberty_groups $library cell]] [gums::liberty_number $cell area] \
        [gums::liberty_entry [gums::liberty_table $library $timing cell_fall] \
             {input_net_transition 0.0100000000 total_output_net_capacitance 0.0005000000}]
} -result {428 25.024000000 0.3205468000}

test views-1.10 {reference points by drive} -body {
    lmap cell {gums_dffr_1 gums_dffr_2 gums_wddlff_4} {gums::reference_point $cell}
} -result {{slew 0.05 load 0.005} {slew 0.05 load 0.010} {slew 0.05 load 0.020}}

# ----------------------------------------------------------------------------
# Reader: refusals
# ----------------------------------------------------------------------------

test views-2.1 {a group that is never closed} -body {
    gums::liberty_read [broken_copy $typical {"        pin (\"D\") \{" "        pin (\"D\") \{ \{"} \
                             unclosed.lib]
} -returnCodes error -match glob -result {*statement expected*}

test views-2.2 {a missing closing brace at the end} -body {
    set text [string trimright [read_text $typical]]
    gums::liberty_parse [string range $text 0 end-1] case
} -returnCodes error -match glob -result {*library(gums__tt_025C_1v80)*never closed*}

test views-2.3 {a closing brace too many} -body {
    gums::liberty_parse "[read_text $typical]\n\}\n" case
} -returnCodes error -match glob -result {*text after the end of the library*}

test views-2.4 {a values row one entry short} -body {
    gums::liberty_read [broken_copy $typical \
        {"\"0.2788000000, 0.2983000000, 0.3561000000\"" "\"0.2788000000, 0.2983000000\""} short.lib]
    entry_of $scratch/short.lib gums_dffr_1 Q CLK rising_edge cell_rise $ref_delay
} -returnCodes error -match glob -result {*cell_rise(del_4_3)*values row 2 has 2 entries, the index has 3*}

test views-2.5 {a values row too many} -body {
    small_table "0.01, 0.05" "0.001, 0.005" {"1, 2", "3, 4", "5, 6"}
} -returnCodes error -match glob -result {*3 rows of values, the indices need 2*}

test views-2.6 {an entry that is no number} -body {
    broken_copy $typical {"0.2983000000," "0.29x3000000,"} garbled_number.lib
    entry_of $scratch/garbled_number.lib gums_dffr_1 Q CLK rising_edge cell_rise $ref_delay
} -returnCodes error -match glob -result {*'0.29x3000000' is not a number*}

test views-2.7 {a missing cell} -body {
    gums::liberty_cell [gums::liberty_read $typical] gums_dffr_2
} -returnCodes error -match glob -result {*has no cell gums_dffr_2*}

test views-2.8 {a missing pin} -body {
    gums::liberty_pin [gums::liberty_cell [gums::liberty_read $typical] gums_dffr_1] SET_B
} -returnCodes error -match glob -result {*has no pin SET_B*}

test views-2.9 {a missing arc} -body {
    broken_copy $typical {"setup_rising" "setup_falling"} no_setup.lib
    entry_of $scratch/no_setup.lib gums_dffr_1 D CLK setup_rising rise_constraint $ref_check
} -returnCodes error -match glob -result {*pin(D)*has no setup_rising arc from CLK*}

test views-2.10 {an arc given twice} -body {
    broken_copy $typical {"hold_rising" "setup_rising"} two_setups.lib
    entry_of $scratch/two_setups.lib gums_dffr_1 D CLK setup_rising rise_constraint $ref_check
} -returnCodes error -match glob -result {*has 2 setup_rising arcs from CLK*}

test views-2.11 {a missing table} -body {
    broken_copy $typical {"cell_fall (\"del_4_3\")" "cell_drop (\"del_4_3\")"} no_fall.lib
    entry_of $scratch/no_fall.lib gums_dffr_1 Q CLK rising_edge cell_fall $ref_delay
} -returnCodes error -match glob -result {*has no table cell_fall*}

test views-2.12 {a string that is never closed} -body {
    gums::liberty_read [broken_copy $typical {"function : \"IQ\";" "function : \"IQ;"} quote.lib]
} -returnCodes error -match glob -result {*quote.lib:*stray '"'*}

test views-2.13 {a comment that is never closed} -body {
    gums::liberty_parse "library (x) \{ /* open \n a : 1; \}" case
} -returnCodes error -match glob -result {*comment is never closed*}

test views-2.14 {a simple attribute without its semicolon} -body {
    gums::liberty_read [broken_copy $typical {"area : 37.536000000;" "area : 37.536000000"} semicolon.lib]
} -returnCodes error -match glob -result {*semicolon.lib:*';' expected after the value of area, found 'cell_footprint'*}

test views-2.15 {an attribute given twice} -body {
    gums::liberty_read [broken_copy $typical {"area : 37.536000000;" "area : 37.536000000; area : 30.0;"} \
                            twice.lib]
} -returnCodes error -match glob -result {*area is given twice*}

test views-2.16 {an index that does not rise} -body {
    small_table "0.05, 0.01" "0.001, 0.005" {"1, 2", "3, 4"}
} -returnCodes error -match glob -result {*index of input_net_transition does not rise*}

test views-2.17 {a table whose template is missing} -body {
    broken_copy $typical {"lu_table_template (\"vio_3_3\")" "lu_table_template (\"vio_x\")"} \
        no_template.lib
    entry_of $scratch/no_template.lib gums_dffr_1 D CLK setup_rising rise_constraint $ref_check
} -returnCodes error -match glob -result {*has no table template vio_3_3*}

test views-2.18 {an empty file and a missing file} -body {
    list [catch {gums::liberty_parse "" case} first] $first \
        [catch {gums::liberty_read $scratch/nokit.lib} second] $second
} -match glob -result {1 {*holds no library} 1 {*no file */nokit.lib}}

test views-2.19 {a point off the index by 1e-9} -body {
    entry_of $typical gums_dffr_1 Q CLK rising_edge cell_rise \
        {input_net_transition 0.050000001 total_output_net_capacitance 0.005}
} -returnCodes error -match glob -result {*input_net_transition 0.050000001 is not on the index*}

test views-2.20 {a point that misses a variable or names another} -body {
    list [catch {entry_of $typical gums_dffr_1 Q CLK rising_edge cell_rise \
                     {input_net_transition 0.05}} first] $first \
        [catch {entry_of $typical gums_dffr_1 D CLK setup_rising rise_constraint \
                    {related_pin_transition 0.05 input_net_transition 0.05}} second] $second
} -match glob -result {1 {*the point gives 'input_net_transition', the table has*} 1 {*the point gives*}}

test views-2.21 {units other than the kit's} -body {
    list [catch {gums::liberty_check_units [gums::liberty_read \
            [broken_copy $typical {"time_unit : \"1ns\"" "time_unit : \"1ps\""} ps.lib]]} first] $first \
        [catch {gums::liberty_check_units [gums::liberty_read \
            [broken_copy $typical {"capacitive_load_unit(1.0000000000, \"pf\")"
                                   "capacitive_load_unit(1.0000000000, \"ff\")"} ff.lib]]} second] $second
} -match glob -result {1 {*time_unit is '1ps', not '1ns'} 1 {*capacitive_load_unit is not (1, pf)}}

test views-2.22 {a drive with no reference load} -body {
    list [catch {gums::reference_point gums_dffr_3} first] $first \
        [catch {gums::reference_point gums_dffr} second] $second
} -match glob -result {1 {*drive 3, which has no reference load} 1 {*has no drive in its name}}

test views-2.23 {internal power with a when condition or given twice is refused} -body {
    set twice [broken_copy $typical {"related_pin : \"RESET_B\";\n                rise_power"
                                    "related_pin : \"CLK\";\n                rise_power"} two_powers.lib]
    set library [gums::liberty_read $twice]
    set q [gums::liberty_pin [gums::liberty_cell $library gums_dffr_1] Q]
    set conditioned [broken_copy $typical {"            internal_power () \{\n                fall_power (\"power_inputs_4\") \{\n                    index_1(\"0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000\");\n                    values(\"0.0118300000"
                                           "            internal_power () \{\n                when : \"D\";\n                fall_power (\"power_inputs_4\") \{\n                    index_1(\"0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000\");\n                    values(\"0.0118300000"} when.lib]
    set clock [gums::liberty_pin [gums::liberty_cell [gums::liberty_read $conditioned] gums_dffr_1] CLK]
    list [catch {gums::liberty_power $q CLK} first] $first \
        [catch {gums::liberty_power $clock} second] $second
} -match glob -result {1 {*pin(Q)*has 2 groups internal_power from CLK} 1 {*has a when condition, which is not read}}

test views-2.25 {a punctuation token where a group argument belongs is refused} -body {
    parse "library (x) \{ pin (;) \{ direction : input ; \} \}"
} -returnCodes error -result {liberty: case:1: argument of pin expected, found ';'}

test views-2.24 {a table without an index in it or its template} -body {
    set library [parse "library (x) \{ lu_table_template (t) \{ variable_1 : input_net_transition; \}
        cell (c) \{ pin (Y) \{ timing () \{ related_pin : A; cell_rise (t) \{ values(\"1, 2\"); \} \} \} \} \}"]
    set timing [gums::liberty_timing [gums::liberty_pin [gums::liberty_cell $library c] Y] A combinational]
    gums::liberty_table $library $timing cell_rise
} -returnCodes error -match glob -result {*no index_1 in the table or its template t}

# ----------------------------------------------------------------------------
# Verilog writer
# ----------------------------------------------------------------------------

proc write_model {lib cell} {
    set folder [file join $::scratch verilog_[incr ::models]]
    lassign [run_script write_verilog.tcl $lib $folder $cell] code output
    if {$code != 0} {
        error "write_verilog failed: $output"
    }
    return [file join $folder $cell.v]
}

proc specify_lines {path} {
    set text [read_text $path]
    if {![regexp {specify\n(.*?)\n\s*endspecify} $text -> body]} {
        error "no specify block in $path"
    }
    return [lmap line [split $body \n] {string trim $line}]
}

set model [write_model $typical gums_dffr_1]

test views-3.1 {specify values are the tt case entries at the reference point, negative limits at 0} -body {
    join [specify_lines $model] \n
} -result [join {
    {(posedge CLK => (Q +: D)) = (0.2983000000, 0.3046000000);}
    {(negedge RESET_B => (Q +: RESET_B)) = (0.2041000000);}
    {$setuphold (posedge CLK &&& enable, posedge D, 0.0751000000, 0.0, notifier);}
    {$setuphold (posedge CLK &&& enable, negedge D, 0.1039000000, 0.0, notifier);}
    {$recrem (posedge RESET_B, posedge CLK &&& awake, 0.1344000000, 0.0, notifier);}
    {$width (posedge CLK &&& enable, 0.1688000000, 0, notifier);}
    {$width (negedge CLK &&& enable, 0.2003000000, 0, notifier);}
    {$width (negedge RESET_B &&& awake, 0.2290000000, 0, notifier);}
} \n]

test views-3.2 {header, ports in the kit's order and power pins} -body {
    set text [read_text $model]
    list [regexp {Generated by scripts/write_verilog.tcl from\n// \S+/gums__tt_025C_1v80.lib} $text] \
        [regexp {module gums_dffr_1 \(\n    CLK,\n    D,\n    RESET_B,\n`ifdef USE_POWER_PINS\n    VGND,\n    VNB,\n    VPB,\n    VPWR,\n`endif\n    Q\n\);} $text] \
        [regexp {`else\n    wire   VGND = 1'b0;\n    wire   VNB  = 1'b0;\n    wire   VPB  = 1'b1;\n    wire   VPWR = 1'b1;\n`endif} $text]
} -result {1 1 1}

test views-3.3 {a reference slew off the delay index fails and writes nothing} -body {
    set lib [broken_copy $typical {"index_1(\"0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000\");\n                    index_2(\"0.0005000000, 0.0050000000, 0.0200000000\");\n                    values(\"0.2710000000"
                                   "index_1(\"0.0100000000, 0.0600000000, 0.2000000000, 0.8000000000\");\n                    index_2(\"0.0005000000, 0.0050000000, 0.0200000000\");\n                    values(\"0.2710000000"} slew.lib]
    set folder [file join $scratch verilog_slew]
    lassign [run_script write_verilog.tcl $lib $folder gums_dffr_1] code output
    list $code $output [file exists [file join $folder gums_dffr_1.v]]
} -match glob -result {1 {*cell_rise(del_4_3)*input_net_transition 0.05 is not on the index (0.0100000000, 0.0600000000, 0.2000000000, 0.8000000000)} 0}

test views-3.4 {a reference load just off the index fails} -body {
    set lib [broken_copy $typical {"index_2(\"0.0005000000, 0.0050000000, 0.0200000000\");\n                    values(\"0.2804000000"
                                   "index_2(\"0.0005000000, 0.0050001000, 0.0200000000\");\n                    values(\"0.2804000000"} load.lib]
    run_script write_verilog.tcl $lib [file join $scratch verilog_load] gums_dffr_1
} -match glob -result {1 {*cell_fall(del_4_3)*total_output_net_capacitance 0.005 is not on the index*}}

test views-3.5 {a constrained pin slew off the check index fails} -body {
    set lib [broken_copy $typical {"index_2(\"0.0500000000, 0.2000000000, 0.5000000000\");\n                    values(\"0.1507000000"
                                   "index_2(\"0.0400000000, 0.2000000000, 0.5000000000\");\n                    values(\"0.1507000000"} check.lib]
    run_script write_verilog.tcl $lib [file join $scratch verilog_check] gums_dffr_1
} -match glob -result {1 {*rise_constraint(vio_3_3)*constrained_pin_transition 0.05 is not on the index*}}

test views-3.6 {a missing cell, a missing file and too few arguments fail} -body {
    list [lindex [run_script write_verilog.tcl $typical [file join $scratch v6] gums_dffr_4] 1] \
        [lindex [run_script write_verilog.tcl $scratch/nokit.lib [file join $scratch v6] gums_dffr_1] 1] \
        [lindex [run_script write_verilog.tcl $typical] 1]
} -match glob -result {{*has no cell gums_dffr_4} {*no file */nokit.lib} {*usage:*}}

test views-3.7 {a missing recovery arc fails} -body {
    set lib [broken_copy $typical {"recovery_rising" "skew_rising"} recovery.lib]
    run_script write_verilog.tcl $lib [file join $scratch verilog_recovery] gums_dffr_1
} -match glob -result {1 {*pin(RESET_B)*has no recovery_rising arc from CLK}}

test views-3.8 {a negative delay and a zero width at the reference point fail} -body {
    set delay [broken_copy $typical {"0.2983000000" "-0.0001000000"} negative.lib]
    set width [broken_copy $typical {"0.1688000000" "0.0000000000"} zero.lib]
    list [run_script write_verilog.tcl $delay [file join $scratch v8] gums_dffr_1] \
        [run_script write_verilog.tcl $width [file join $scratch v8] gums_dffr_1]
} -match glob -result {{1 {*cell_rise is negative (-0.0001000000)*}} {1 {*rise_constraint is not positive (0.0000000000)*}}}

test views-3.9 {a zero delay and a 1e-10 ns width just pass} -body {
    set delay [broken_copy $typical {"0.2983000000" "0.0000000000"} zero_delay.lib]
    set width [broken_copy $typical {"0.1688000000" "0.0000000001"} small_width.lib]
    list [lindex [specify_lines [write_model $delay gums_dffr_1]] 0] \
        [lindex [specify_lines [write_model $width gums_dffr_1]] 5]
} -result {{(posedge CLK => (Q +: D)) = (0.0000000000, 0.3046000000);} {$width (posedge CLK &&& enable, 0.0000000001, 0, notifier);}}

# The case's recovery and removal entries at the reference point are
# 0.1344 and -0.0725 ns.
proc recrem_line {recovery removal name} {
    set lib [broken_copy $::typical [list "0.1344000000" $recovery "-0.0725000000" $removal] $name]
    set folder [file join $::scratch verilog_[incr ::models]]
    lassign [run_script write_verilog.tcl $lib $folder gums_dffr_1] code output
    if {$code != 0} {
        return [list $code $output]
    }
    return [lsearch -inline [specify_lines [file join $folder gums_dffr_1.v]] {$recrem*}]
}

test views-3.9.1 {a window after the edge keeps its removal and sets its recovery to 0} -body {
    recrem_line "-0.3100000000" "0.3110000000" after.lib
} -result {$recrem (posedge RESET_B, posedge CLK &&& awake, 0.0, 0.3110000000, notifier);}

test views-3.9.2 {a window of 0.1 ps across the edge keeps both limits} -body {
    recrem_line "0.0000500000" "0.0000500000" across.lib
} -result {$recrem (posedge RESET_B, posedge CLK &&& awake, 0.0000500000, 0.0000500000, notifier);}

test views-3.9.3 {a window of 0.1 ps before the edge is stretched to it} -body {
    recrem_line "0.1000000000" "-0.0999000000" before.lib
} -result {$recrem (posedge RESET_B, posedge CLK &&& awake, 0.1000000000, 0.0, notifier);}

test views-3.9.4 {limits that leave no window fail, in either order} -body {
    list [recrem_line "0.1000000000" "-0.1000000000" empty_removal.lib] \
        [recrem_line "-0.2000000000" "0.1500000000" empty_recovery.lib]
} -match glob -result {{1 {*rise_constraint leaves no check window (0.1000000000 before, -0.1000000000 after the clock)}} {1 {*rise_constraint leaves no check window (-0.2000000000 before, 0.1500000000 after the clock)}}}

test views-3.10 {iverilog reads the model with no message} -body {
    list [exec iverilog -Wall -o /dev/null $model 2>@1] \
        [exec iverilog -Wall -DUSE_POWER_PINS -o /dev/null $model 2>@1]
} -result {{} {}}

test views-3.11 {yosys read_verilog reads the model with no message} -body {
    list [exec yosys -q -p "read_verilog $model; hierarchy -top gums_dffr_1; proc" 2>@1] \
        [exec yosys -q -p "read_verilog -DUSE_POWER_PINS $model; hierarchy -top gums_dffr_1; proc" 2>@1]
} -result {{} {}}

test views-3.12 {yosys read_slang reads the model with no warning} -body {
    set log [exec yosys -p "read_slang $model; hierarchy -top gums_dffr_1; proc" 2>@1]
    list [regexp {Build succeeded: 0 errors, 0 warnings} $log] [regexp -nocase {warning:|error:} $log]
} -result {1 0}

# Compiles a model with the testbench and runs it; returns the printed lines
# that start with PASS or FAIL.
proc bench {model_path bench_name args} {
    set binary [file join $::scratch sim_[incr ::sims]]
    exec iverilog -Wall {*}$args -o $binary $model_path \
        [file join $::cases $bench_name] 2>@1
    set output [exec vvp -n $binary]
    return [lsearch -all -inline -regexp [split $output \n] {^(PASS|FAIL)}]
}

set delays {-DRISE=0.2983 -DFALL=0.3046 -DRESET=0.2041}

test views-3.13 {the model captures on rising edges and resets asynchronously} -body {
    list [bench $model gums_dffr_1_tb.v {*}$delays] \
        [bench $model gums_dffr_1_tb.v -DUSE_POWER_PINS {*}$delays]
} -result {PASS PASS}

test views-3.14 {with -gspecify the delays are the entries read from the case} -body {
    set binary [file join $scratch sim_specify]
    set log [exec iverilog -Wall -gspecify -DCHECK_DELAYS {*}$delays -o $binary $model \
                 [file join $cases gums_dffr_1_tb.v] 2>@1]
    set others [lsearch -all -inline -not -regexp [split $log \n] \
                    {^\S+:\d+: warning: Timing checks are not supported\.\s*$}]
    list [regexp -all {Timing checks are not supported} $log] $others \
        [lsearch -all -inline -regexp [split [exec vvp -n $binary] \n] {^(PASS|FAIL)}]
} -result {6 {} PASS}

test views-3.15 {the testbench fails a wrong delay} -body {
    bench $model gums_dffr_1_tb.v -gspecify -DCHECK_DELAYS -DRISE=0.2905 -DFALL=0.3046 -DRESET=0.2041
} -result {{FAIL: CLK to Q rising: Q changed 0.2980 ns after the edge, not 0.2905}}

test views-3.16 {the testbench fails broken models} -body {
    set text [read_text $model]
    set results {}
    foreach {name from to} {
        falling   "always @(posedge CLK or"    "always @(negedge CLK or"
        sync      "always @(posedge CLK or posedge clear)" "always @(posedge CLK)"
        set       "IQ <= 1'b0;"                "IQ <= 1'b1;"
        inverted  "IQ <= D;"                   "IQ <= ~D;"
    } {
        if {[string first $from $text] < 0} {
            error "'$from' is not in the model"
        }
        set broken [write_text [file join $scratch broken_$name.v] [string map [list $from $to] $text]]
        lappend results $name [expr {[lsearch -glob [bench $broken gums_dffr_1_tb.v {*}$delays] FAIL*] >= 0}]
    }
    set results
} -result {falling 1 sync 1 set 1 inverted 1}

test views-3.17 {Liberty expressions in Verilog} -body {
    lmap text {D !D D' "(D&!SCE)|(SCD&SCE)" "D SCE" "D*SCE+SCD" "D|SCE&SCD" "D^SCE" "!(D|0)"} {
        verilog::translate $text {D SCE SCD}
    }
} -result {D ~D ~D {((D & ~SCE) | (SCD & SCE))} {(D & SCE)} {((D & SCE) | SCD)} {(D | (SCE & SCD))} {(D ^ SCE)} {~(D | 1'b0)}}

test views-3.18 {bad Liberty expressions fail} -body {
    lmap text {"D &" "(D" "D & Q" "D $ SCE" ""} {
        list [catch {verilog::translate $text {D SCE}} message] $message
    }
} -match glob -result {{1 {*has '' where an operand belongs}} {1 {*misses a ')'}} {1 {*names 'Q', which is no input pin}} {1 {*'$' in expression 'D $ SCE' is not Liberty}} {1 {*empty expression}}}

test views-3.19 {Liberty numbers in Verilog form} -body {
    list [verilog::real .5] [verilog::real 5.] [verilog::real +0.3] [verilog::real -.25] \
        [verilog::real 1e-3] [verilog::real 0.2983000000] [catch {verilog::real 0x10}]
} -result {0.5 5.0 0.3 -0.25 1e-3 0.2983000000 1}

# Set-reset variant of the tt case: SET_B is a copy of RESET_B with its own
# reference entries, and Q gets a preset arc; reset wins.
proc dffrs_case {} {
    set text [read_text $::typical]
    set start [string first "        pin (\"RESET_B\") \{" $text]
    set end [string first "\n        \}\n" $text $start]
    set type [string first {timing_type : "clear";} $text]
    set arc_start [string last "            timing () \{\n" $text $type]
    set arc_end [string first "\n            \}\n" $text $type]
    if {$start < 0 || $end < 0 || $type < 0 || $arc_start < 0 || $arc_end < 0} {
        error "the case has no RESET_B pin or no clear arc"
    }
    set reset_pin [string range $text $start [expr {$end + 10}]]
    set clear_arc [string range $text $arc_start [expr {$arc_end + 14}]]
    set set_pin [string map {RESET_B SET_B 0.1344000000 0.1401000000 -0.0725000000 -0.0702000000
                             0.2290000000 0.2333000000} $reset_pin]
    set preset_arc [string map {cell_fall cell_rise fall_transition rise_transition RESET_B SET_B
                                \"clear\" \"preset\" positive_unate negative_unate
                                0.2041000000 0.2117000000} $clear_arc]
    set text [string map [list $clear_arc "$clear_arc$preset_arc"] $text]
    set text [string map [list $reset_pin "$reset_pin$set_pin"] $text]
    set text [string map [list {cell ("gums_dffr_1")} {cell ("gums_dffrs_1")} \
        {clear : "!RESET_B";} \
        "clear : \"!RESET_B\";\n            preset : \"!SET_B\";\n            clear_preset_var1 : \"L\";\n            clear_preset_var2 : \"H\";"] $text]
    return [write_text [file join $::scratch gums_dffrs_1.lib] $text]
}

test views-3.20 {set-reset variant: specify from its own entries} -body {
    join [specify_lines [write_model [dffrs_case] gums_dffrs_1]] \n
} -result [join {
    {(posedge CLK => (Q +: D)) = (0.2983000000, 0.3046000000);}
    {(negedge RESET_B => (Q +: RESET_B)) = (0.2041000000);}
    {(negedge SET_B => (Q -: SET_B)) = (0.2117000000);}
    {$setuphold (posedge CLK &&& enable, posedge D, 0.0751000000, 0.0, notifier);}
    {$setuphold (posedge CLK &&& enable, negedge D, 0.1039000000, 0.0, notifier);}
    {$recrem (posedge RESET_B, posedge CLK &&& awake, 0.1344000000, 0.0, notifier);}
    {$recrem (posedge SET_B, posedge CLK &&& awake, 0.1401000000, 0.0, notifier);}
    {$width (posedge CLK &&& enable, 0.1688000000, 0, notifier);}
    {$width (negedge CLK &&& enable, 0.2003000000, 0, notifier);}
    {$width (negedge RESET_B &&& awake, 0.2290000000, 0, notifier);}
    {$width (negedge SET_B &&& awake, 0.2333000000, 0, notifier);}
} \n]

test views-3.21 {set-reset variant: reset wins and set takes over on its release} -body {
    bench [write_model [dffrs_case] gums_dffrs_1] gums_dffrs_1_tb.v
} -result PASS

test views-3.22 {set-reset variant: the testbench fails a model without the takeover} -body {
    set path [write_model [dffrs_case] gums_dffrs_1]
    set text [read_text $path]
    regsub {\n    always @\(negedge clear\)\n        if \(preset\)\n            IQ <= 1'b1;\n} $text "\n" broken
    if {$broken eq $text} {
        error "no takeover block in the model"
    }
    bench [write_text [file join $scratch broken_dffrs.v] $broken] gums_dffrs_1_tb.v
} -result {{FAIL: reset released under set: Q is 0, not 1}}

test views-3.23 {flop descriptions the writer does not model are refused} -body {
    lmap {name map} {
        no_ff.lib       {"ff (\"IQ\",\"IQ_N\")" "statetable (\"IQ\",\"IQ_N\")"}
        function.lib    {"function : \"IQ\";" "function : \"D\";"}
        no_power.lib    {"pg_type : \"primary_power\";" "pg_type : \"nwell\";"}
        clocked.lib     {"clocked_on : \"CLK\";" "clocked_on : \"CLK&D\";"}
        one_var.lib     {"clear : \"!RESET_B\";" "clear : \"!RESET_B\"; clear_preset_var1 : \"L\";"}
    } {
        lindex [run_script write_verilog.tcl [broken_copy $typical $map $name] \
                    [file join $scratch v23] gums_dffr_1] 1
    }
} -match glob -result {{*must hold exactly one ff group and no latch} {*pin Q has function 'D', not IQ or IQ_N} {*has 0 pg_pins of type primary_power, not one} {*clocked_on 'CLK&D' is not a single pin*} {*has clear_preset_var1 without both clear and preset}}

test views-3.24 {set-reset variant with both variables low is refused} -body {
    set text [read_text [dffrs_case]]
    set path [write_text [file join $scratch dffrs_ll.lib] \
                  [string map {{clear_preset_var2 : "H";} {clear_preset_var2 : "L";}} $text]]
    run_script write_verilog.tcl $path [file join $scratch v24] gums_dffrs_1
} -match glob -result {1 {*clear_preset_var1 and _var2 must be L H or H L}}

test views-3.25 {scalar width tables, as char/ writes them, hold at the reference slew} -body {
    set lib [broken_copy $typical {
        "fall_constraint (\"constraint_3\") \{\n                    index_1(\"0.0100000000, 0.0500000000, 0.5000000000\");\n                    values(\"0.1925000000, 0.2003000000, 0.3157000000\");"
        "fall_constraint (\"scalar\") \{\n                    values(\"0.2011000\");"
        "rise_constraint (\"constraint_3\") \{\n                    index_1(\"0.0100000000, 0.0500000000, 0.5000000000\");\n                    values(\"0.1610000000, 0.1688000000, 0.2842000000\");"
        "rise_constraint (\"scalar\") \{\n                    values(\"0.1702000\");"
    } scalar_width.lib]
    lrange [specify_lines [write_model $lib gums_dffr_1]] 5 6
} -result {{$width (posedge CLK &&& enable, 0.1702000, 0, notifier);} {$width (negedge CLK &&& enable, 0.2011000, 0, notifier);}}

# ----------------------------------------------------------------------------
# Datasheet writer
# ----------------------------------------------------------------------------

set kit_case [file join $cases kit_area.lib]
set lef_case [file join $cases gums_dffr_1.lef]
set bench_case [file join $cases values.csv]

proc datasheet {args} {
    set options [dict create -typical $::typical -slow $::slow -bench $::bench_case \
                     -lef $::lef_case -kit $::kit_case]
    foreach {option value} $args {
        dict set options $option $value
    }
    return [run_script write_datasheet.tcl {*}$options gums_dffr_1]
}

proc sheet_rows {path} {
    return [lsearch -all -inline [split [read_text $path] \n] |*]
}

set sheet_folder [file join $scratch sheet]
set sheet_result [datasheet -kit $kit_lib -out $sheet_folder]
set sheet [file join $sheet_folder gums_dffr_1.md]

test views-4.1 {the datasheet is written from the cases and the kit's Liberty file} -body {
    list [lindex $sheet_result 0] [file exists $sheet] \
        [regexp {^<!-- Generated by scripts/write_datasheet.tcl} [read_text $sheet]]
} -result {0 1 1}

test views-4.2 {delay and imbalance rows hold the figures read from the cases} -body {
    set rows [sheet_rows $sheet]
    lmap wanted {
        "| CLK to Q, Q rising | 298.3 | 564.9 | ps | C |"
        "| CLK to Q, Q falling | 304.6 | 578.0 | ps | C |"
        "| RESET_B to Q, Q falling | 204.1 | 388.3 | ps | C |"
        "| Clock-to-Q imbalance, abs(rise - fall) / mean | 2.31 | 3.47 | % | B |"
        "| The same for sky130_fd_sc_hd__dfrtp_1 | 10.02 | 12.64 | % | B |"
        "| Clock-to-Q imbalance at 20 fF | 24.77 | 21.95 | % | B |"
        "| The same for sky130_fd_sc_hd__dfrtp_1 at 20 fF | 2.48 | 0.81 | % | B |"
    } {expr {$wanted in $rows}}
} -result {1 1 1 1 1 1 1}

test views-4.3 {timing check rows hold the figures read from the cases} -body {
    set rows [sheet_rows $sheet]
    lmap wanted {
        "| Setup, D rising | 75.1 | 142.7 | ps | C |"
        "| Setup, D falling | 103.9 | 197.4 | ps | C |"
        "| Hold, D rising | -25.6 | -48.6 | ps | C |"
        "| Hold, D falling | -36.1 | -68.6 | ps | C |"
        "| Recovery, RESET_B | 134.4 | 255.4 | ps | C |"
        "| Removal, RESET_B | -72.5 | -137.8 | ps | C |"
        "| Pulse width, CLK high | 168.8 | 320.7 | ps | C |"
        "| Pulse width, CLK low | 200.3 | 380.6 | ps | C |"
        "| Pulse width, RESET_B low | 229.0 | 435.1 | ps | C |"
    } {expr {$wanted in $rows}}
} -result {1 1 1 1 1 1 1 1 1}

# Energy per cycle worked out from the case entries, both CLK edges plus the mean of the two
# output arcs: tt 9.30 + 12.01 + (15.57 + 13.83) / 2 = 36.01 fJ, ss 7.49 + 9.67
# + (12.54 + 11.14) / 2 = 29.00 fJ.
test views-4.4 {area, pin and energy rows hold the figures read from the cases} -body {
    set rows [sheet_rows $sheet]
    lmap wanted {
        "| Area | 37.54 | um2 | L |"
        "| Kit area, sky130_fd_sc_hd__dfrtp_1 | 25.02 | um2 | K |"
        "| Area against the kit | 1.50 | - | L, K |"
        "| CLK | input | clock, active on the rising edge | 1.74 | 1.69 |"
        "| D | input | data | 1.69 | 1.64 |"
        "| RESET_B | input | asynchronous reset, active low | 3.11 | 3.01 |"
        "| Internal energy, CLK rising | 9.30 | 7.49 | fJ | C |"
        "| Energy per cycle | 36.01 | 29.00 | fJ | C |"
        "| rising | 1 | 1 | 1 |"
        "| X | X | 0 | 0 |"
        "| tt_025C_1v80 | 1.80 | 25 |"
        "| ss_100C_1v60 | 1.60 | 100 |"
    } {expr {$wanted in $rows}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test views-4.5 {the kit area comes from the kit's file} -body {
    set folder [file join $scratch sheet_kit]
    set kit [broken_copy $kit_case {25.024000000 26.000000000} kit_other.lib]
    datasheet -kit $kit -out $folder
    expr {"| Kit area, sky130_fd_sc_hd__dfrtp_1 | 26.00 | um2 | K |" in [sheet_rows $folder/gums_dffr_1.md]}
} -result 1

proc refused {args} {
    set folder [file join $::scratch refused_[incr ::refusals]]
    lassign [datasheet {*}$args -out $folder] code output
    return [list $code $output [file exists [file join $folder gums_dffr_1.md]]]
}

test views-4.6 {a missing bench figure stops the datasheet} -body {
    refused -bench [broken_copy $bench_case {"tcq_imbalance_kit_dffr_1,ss_100C_1v60,12.64,%,layout\n" ""} \
                        no_kit_ss.csv]
} -match glob -result {1 {*no_kit_ss.csv has no row tcq_imbalance_kit_dffr_1 at ss_100C_1v60} 0}

test views-4.17 {a missing bench figure at the heavy load stops the datasheet} -body {
    list [refused -bench [broken_copy $bench_case {"tcq_imbalance_heavy_dffr_1,tt_025C_1v80,24.77,%,layout\n" ""} \
                              no_heavy_tt.csv]] \
        [refused -bench [broken_copy $bench_case {"tcq_imbalance_heavy_kit_dffr_1,ss_100C_1v60,0.81,%,layout\n" ""} \
                             no_heavy_kit_ss.csv]]
} -match glob -result {{1 {*no_heavy_tt.csv has no row tcq_imbalance_heavy_dffr_1 at tt_025C_1v80} 0} {1 {*no_heavy_kit_ss.csv has no row tcq_imbalance_heavy_kit_dffr_1 at ss_100C_1v60} 0}}

test views-4.7 {bench figures from the schematic are refused} -body {
    refused -bench [broken_copy $bench_case {"2.31,%,layout" "2.31,%,schematic"} schematic.csv]
} -match glob -result {1 {*measured on the schematic netlist, not the extracted layout} 0}

test views-4.8 {garbled bench files are refused} -body {
    lmap {name map} {
        header.csv  {"row,where,value,unit,netlist" "row,where,value,unit"}
        value.csv   {"2.31,%" "2.3.1,%"}
        fields.csv  {"2.31,%,layout" "2.31,%"}
        twice.csv   {"tcq_imbalance_dffr_1,ss_100C_1v60" "tcq_imbalance_dffr_1,tt_025C_1v80"}
        quoted.csv  {"10.02,%" "\"10.02\",%"}
        unit.csv    {"3.47,%" "3.47,ps"}
    } {lrange [refused -bench [broken_copy $bench_case $map $name]] 0 end}
} -match glob -result {{1 {*header is 'row,where,value,unit', not *} 0} {1 {*value '2.3.1' is not a number} 0} {1 {*not five plain fields} 0} {1 {*tt_025C_1v80 is given twice} 0} {1 {*not five plain fields} 0} {1 {*is in 'ps', not %} 0}}

test views-4.9 {missing inputs stop the datasheet} -body {
    list [refused -lef $scratch/nokit.lef] [refused -slow $scratch/nokit.lib] \
        [refused -bench $scratch/nokit.csv] [refused -kit $scratch/nokit.lib]
} -match glob -result {{1 {*no LEF file */nokit.lef} 0} {1 {*no file */nokit.lib} 0} {1 {*no bench values file */nokit.csv} 0} {1 {*no file */nokit.lib} 0}}

test views-4.10 {a missing Liberty figure stops the datasheet} -body {
    list [refused -slow [broken_copy $slow {"rise_power (\"power_inputs_4\")" "rise_energy (\"power_inputs_4\")"} \
                            no_power.lib]] \
        [refused -typical [broken_copy $typical {"cell_leakage_power" "total_leakage"} no_leakage.lib]]
} -match glob -result {{1 {*has no table rise_power} 0} {1 {*has no attribute cell_leakage_power} 0}}

test views-4.11 {the kit's file without the neighbour stops the datasheet} -body {
    refused -kit [broken_copy $kit_case {dfrtp_1 dfrtp_2} kit_missing.lib]
} -match glob -result {1 {*has no cell sky130_fd_sc_hd__dfrtp_1} 0}

test views-4.12 {LEF and Liberty areas: 0.0004 um2 apart passes, 0.0006 fails} -body {
    set inside [broken_copy $typical {"area : 37.536000000" "area : 37.536400000"} area_inside.lib]
    set outside [broken_copy $typical {"area : 37.536000000" "area : 37.536600000"} area_outside.lib]
    list [lindex [refused -typical $inside] 0] [refused -typical $outside]
} -match glob -result {0 {1 {*gives area 37.536600000 um2, *gums_dffr_1.lef 37.5360 um2} 0}}

test views-4.13 {bad LEF files stop the datasheet} -body {
    list [refused -lef [broken_copy $lef_case {"SIZE 13.800 BY 2.720 ;" "SIZE 13.800 2.720 ;"} size.lef]] \
        [refused -lef [broken_copy $lef_case {"END gums_dffr_1" ""} open.lef]] \
        [refused -lef [broken_copy $lef_case {"MACRO gums_dffr_1" "MACRO gums_dffr_2"} other.lef]] \
        [refused -lef [broken_copy $lef_case {"SIZE 13.800 BY 2.720 ;" "SIZE 13.800 BY 2.720 ;\n  SIZE 9.200 BY 2.720 ;"} \
                           sizes.lef]]
} -match glob -result {{1 {*bad SIZE line 'SIZE 13.800 2.720 ;'} 0} {1 {*macro gums_dffr_1 is never closed} 0} {1 {*holds 0 macros gums_dffr_1, not one} 0} {1 {*macro gums_dffr_1 has 2 SIZE lines, not one} 0}}

test views-4.16 {a leakage unit other than 1nW stops the datasheet} -body {
    refused -slow [broken_copy $slow {"leakage_power_unit : \"1nW\"" "leakage_power_unit : \"1pW\""} pw.lib]
} -match glob -result {1 {*leakage_power_unit is '1pW', not '1nW'} 0}

test views-4.14 {two Liberty files of one corner stop the datasheet} -body {
    refused -slow $typical
} -match glob -result {1 {*both Liberty files are of corner tt_025C_1v80} 0}

test views-4.15 {a failed run leaves the datasheet that was there} -body {
    set folder [file join $scratch sheet_kept]
    datasheet -out $folder
    set before [read_text $folder/gums_dffr_1.md]
    set result [datasheet -out $folder -bench $scratch/nokit.csv]
    list [lindex $result 0] [expr {[read_text $folder/gums_dffr_1.md] eq $before}] \
        [glob -nocomplain -tails -directory $folder *]
} -result {1 1 gums_dffr_1.md}

file delete -force $scratch
tcltest::cleanupTests
