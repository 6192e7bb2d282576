# ----------------------------------------------------------------------------
# char.test    Characteriser: parsing, search, writer and cross-checks
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {family grid spice trial scenario arcs bisect constraint leakage cell liberty between} {
    source [file join $root char $part.tcl]
}
source [file join $root gums spice.tcl]
source [file join $root gums lef.tcl]
source [file join $root gums liberty.tcl]
if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set pdk $env(PDK_ROOT)
set cases [file join $root tests cases char]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_char_[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A stub search: passes from threshold up, and counts its calls.
proc threshold_trial {threshold value} {
    incr ::stub_calls
    return [expr {$value >= $threshold - 1e-12}]
}

# Runs char.tcl with the stub ngspice in a mode; returns {code output
# files-left-in-out}.
proc stub_run {name mode {netlists ""} {ngspice ""}} {
    global root cases scratch
    if {$netlists eq ""} {
        set netlists [file join $cases netlists]
    }
    if {$ngspice eq ""} {
        set ngspice "[info nameofexecutable] [file join $cases stub_ngspice.tcl]"
    }
    set out [file join $scratch $name out]
    set work [file join $scratch $name work]
    file mkdir $out
    set code [catch {
        exec env GUMS_NGSPICE=$ngspice GUMS_STUB_MODE=$mode \
            [info nameofexecutable] [file join $root char char.tcl] \
            -netlists $netlists -lef [file join $root lef] -out $out -work $work \
            -jobs 2 gums_dffr_1 2>@1
    } output]
    set left [lsort [glob -nocomplain -tails -directory $out *]]
    return [list $code $output $left]
}

# Fragments of an expected file, separated by lines of four dashes.
proc fragments {path} {
    set result {}
    set current {}
    foreach line [split [read_text $path] \n] {
        if {$line eq "----"} {
            lappend result [join $current \n]
            set current {}
        } else {
            lappend current $line
        }
    }
    lappend result [join $current \n]
    return $result
}

proc missing_fragments {text path} {
    set missing 0
    foreach fragment [fragments $path] {
        if {[string first $fragment $text] < 0} {
            incr missing
        }
    }
    return $missing
}

# ----------------------------------------------------------------------------
# Waveforms and measurement lines
# ----------------------------------------------------------------------------

test char-1.1 {a 60 ps slew is a 100 ps ramp centred on its 50 % time} -body {
    char::pwl 1.8 {0 {{1.0 1 0.06}}}
} -result {0 0.0 9.5e-10 0.0 1.05e-09 1.8 1 1.8}

test char-1.2 {overlapping edges are refused} -body {
    char::pwl 1.8 {0 {{1.0 1 0.06} {1.09 0 0.06}}}
} -returnCodes error -match glob -result {*overlaps*}

test char-1.3 {edges that touch are refused} -body {
    char::pwl 1.8 {0 {{1.0 1 0.06} {1.1 0 0.06}}}
} -returnCodes error -match glob -result {*overlaps*}

test char-1.4 {an edge that keeps the level is refused} -body {
    char::pwl 1.8 {1 {{1.0 1 0.06}}}
} -returnCodes error -match glob -result {*does not change*}

test char-1.5 {a measurement line is read by name} -body {
    char::parse_measures {{d0_0                =  4.328566e-10 targ=  9.7e-10 trig=  5.4e-10}} d0_0
} -result {d0_0 4.328566e-10}

test char-1.6 {a missing measurement fails} -body {
    char::parse_measures {{d0_1 = 4.3e-10}} d0_0
} -returnCodes error -match glob -result {*no measurement d0_0*}

test char-1.7 {a garbled measurement fails} -body {
    char::parse_measures {{d0_0 = 4.3.2e-10}} d0_0
} -returnCodes error -match glob -result {*d0_0 is '4.3.2e-10', not a number*}

test char-1.8 {a measurement of nan fails} -body {
    char::parse_measures {{d0_0 = nan}} d0_0
} -returnCodes error -match glob -result {*not a number*}

test char-1.9 {continuation lines of the subcircuit are read} -body {
    gums::subckt_ports [file join $cases netlists gums_dffr_1.spice] gums_dffr_1
} -result {CLK D RESET_B VGND VNB VPB VPWR Q}

test char-1.10 {a netlist without the cell's subcircuit fails} -body {
    gums::subckt_ports [file join $cases netlists gums_dffr_1.spice] gums_dffr_2
} -returnCodes error -match glob -result {netlist */gums_dffr_1.spice has no subcircuit gums_dffr_2}

test char-1.11 {a missing netlist fails before it is opened} -body {
    gums::subckt_ports [file join $cases netlists none.spice] gums_dffr_1
} -returnCodes error -match glob -result {no netlist */none.spice}

# ----------------------------------------------------------------------------
# Levels and picks
# ----------------------------------------------------------------------------

test char-2.1 {a level just inside the low band is 0} -body {
    char::logic 1.8 0.1799
} -result 0

test char-2.2 {a level just past the low band is neither} -body {
    char::logic 1.8 0.1801
} -result -1

test char-2.3 {a level just inside the high band is 1} -body {
    char::logic 1.8 1.6201
} -result 1

test char-2.4 {a level just past the high band is neither} -body {
    char::logic 1.8 1.6199
} -result -1

test char-2.5 {settled within 2 % of the rail, just inside and just past} -body {
    list [char::settled 1.8 1.7641 1] [char::settled 1.8 1.7639 1] \
         [char::settled 1.8 0.0359 0] [char::settled 1.8 0.0361 0]
} -result {1 0 1 0}

test char-2.6 {the slowest side state is picked in either order} -body {
    list [char::greatest {0.2341 0.2345}] [char::greatest {0.2345 0.2341}]
} -result {0.2345 0.2345}

test char-2.7 {no value to pick from fails} -body {
    char::greatest {}
} -returnCodes error -match glob -result {*no values*}

test char-2.8 {an output that stays but leaves its band counts as disturbed} -body {
    set ctx [dict create vdd 1.8 family [char::family gums_dffr_1]]
    list [char::outcome $ctx {v0 0.01 h0 0.1799 l0 0.0} 0] \
         [char::outcome $ctx {v0 0.01 h0 0.1801 l0 0.0} 0] \
         [char::outcome $ctx {v0 0.01 h0 1.8 l0 0.0}]
} -result {0 -1 0}

test char-2.9 {leakage states of dffr: eight with RESET_B high, four with it low} -body {
    set ctx [dict create family [char::family gums_dffr_1]]
    set states [char::leakage_states $ctx]
    list [llength $states] [char::when $ctx [lindex $states 0]] [char::when $ctx [lindex $states end]]
} -result {12 !CLK&!D&!RESET_B&!Q CLK&D&RESET_B&Q}

test char-2.17 {leakage states of dffrs leave out both asynchronous pins asserted} -body {
    llength [char::leakage_states [dict create family [char::family gums_dffrs_1]]]
} -result 16

test char-2.10 {the guess of a point shifts its neighbour by the change between rows} -body {
    format %.4f [char::predict {{0.05 0.06 0.20} {0.0 0.0 0.17} {0.0 0.0 0.0}} {1 2} {1 1}]
} -result 0.0300

# 33 sites of 0.46 um by 2.72 um: 15.18 x 2.72 um2
test char-2.11 {area from the LEF SIZE} -body {
    format %.4f [char::lef_area [file join $root lef gums_dffr_1.lef] gums_dffr_1]
} -result 41.2896

test char-2.12 {a LEF without the cell fails} -body {
    char::lef_area [file join $root lef gums_dffr_1.lef] gums_dffr_2
} -returnCodes error -match glob -result {*holds 0 macros gums_dffr_2, not one}

test char-2.13 {the centre of a grid cell is the mean of its corners} -body {
    char::centre_value {1 2 3 4 5 6} 3 0 1
} -result 4.0

test char-2.14 {a grid cell past the table fails} -body {
    char::centre_value {1 2 3 4 5 6} 3 0 2
} -returnCodes error -match glob -result {*no grid cell*}

test char-2.15 {5 % of ngspice, just inside and just past, on either side} -body {
    list [char::within 0.10499 0.1] [char::within 0.10501 0.1] \
         [char::within 0.09501 0.1] [char::within 0.09499 0.1]
} -result {1 0 1 0}

test char-2.16 {2 ps where 5 % is less, just inside and just past} -body {
    list [char::within 0.02199 0.02] [char::within 0.02201 0.02] [char::within 0.01801 0.02] \
         [char::within 0.01799 0.02]
} -result {1 0 1 0}

# ----------------------------------------------------------------------------
# Bisection on a stub
# ----------------------------------------------------------------------------

test char-3.1 {the answer is the passing end, within 1 ps above the threshold} -body {
    set ::stub_calls 0
    lassign [char::bisect {threshold_trial 0.0523} 0.0 0.008 0.001 40] value count
    list [expr {$value >= 0.0523 && $value - 0.0523 <= 0.001}] [expr {$count == $::stub_calls}]
} -result {1 1}

test char-3.2 {a search downwards from a passing guess} -body {
    lassign [char::bisect {threshold_trial -0.3055} 0.0 0.008 0.001 40] value count
    expr {$value >= -0.3055 && $value + 0.3055 <= 0.001}
} -result 1

test char-3.3 {a bracket of exactly 1 ps stops the search} -body {
    set ::stub_calls 0
    char::bisect {threshold_trial 0.101} 0.100 0.001 0.001 40
} -result {0.101 2}

test char-3.4 {a bracket just past 1 ps is halved once more} -body {
    set ::stub_calls 0
    lassign [char::bisect {threshold_trial 0.1011} 0.100 0.0011 0.001 40] value count
    list [format %.5f $value] $count
} -result {0.10110 3}

test char-3.5 {the trial limit just met succeeds} -body {
    lindex [char::bisect {threshold_trial 0.1011} 0.100 0.0011 0.001 3] 1
} -result 3

test char-3.6 {one trial past the limit fails} -body {
    char::bisect {threshold_trial 0.1011} 0.100 0.0011 0.001 2
} -returnCodes error -match glob -result {*does not converge in 2 trials*}

test char-3.7 {a trial that never passes fails} -body {
    char::bisect {threshold_trial 1e9} 0.0 0.008 0.001 40
} -returnCodes error -match glob -result {*does not converge in 40 trials*}

test char-3.8 {a trial that answers neither 0 nor 1 fails} -body {
    char::bisect {string length} 0.0 0.008 0.001 40
} -returnCodes error -match glob -result {*returned '3'*}

# ----------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------

set writer_cell [source [file join $cases writer_cell.tcl]]

test char-4.1 {the writer gives the expected fragments} -body {
    missing_fragments [char::liberty_text tt_025C_1v80 [list $writer_cell]] \
        [file join $cases writer.expected]
} -result 0

test char-4.2 {the header names the generator} -body {
    set text [char::liberty_text tt_025C_1v80 [list $writer_cell]]
    list [string match "*Generated by char/*do not edit*" [string range $text 0 400]] \
         [string match "*library (\"gums__tt_025C_1v80\")*" $text]
} -result {1 1}

test char-4.3 {a table of the wrong shape is refused} -body {
    char::liberty_text tt_025C_1v80 [list [dict replace $writer_cell arc,CLK,Q,cell_rise {0.31 0.32 0.33}]]
} -returnCodes error -match glob -result {*cell_rise table is*}

test char-4.4 {a missing figure is refused} -body {
    char::liberty_text tt_025C_1v80 [list [dict remove $writer_cell pulse,CLK,low]]
} -returnCodes error -match glob -result {*has no figure pulse,CLK,low*}

test char-4.5 {a cell of another corner is refused} -body {
    char::liberty_text ss_100C_1v60 [list $writer_cell]
} -returnCodes error -match glob -result {*characterised at tt_025C_1v80*}

test char-4.6 {a garbled number is refused} -body {
    char::liberty_text tt_025C_1v80 [list [dict replace $writer_cell cell_leakage 0.0l75]]
} -returnCodes error -match glob -result {*'0.0l75' is not a number*}

test char-4.7 {negative zero is written as zero} -body {
    char::number -0.00000001
} -result 0.0000000

# ----------------------------------------------------------------------------
# Failed runs, with a stub in place of ngspice
# ----------------------------------------------------------------------------

test char-5.1 {a missing netlist stops the run and leaves no Liberty file} -body {
    set out [file join $scratch nonetlist out]
    file mkdir $out
    close [open [file join $out gums__tt_025C_1v80.lib] w]
    lassign [stub_run nonetlist error [file join $scratch empty]] code output left
    list $code [string match "*char: gums_dffr_1 tt_025C_1v80: no netlist*" $output] $left
} -result {1 1 {}}

test char-5.2 {an ngspice error names cell, corner and point} -body {
    lassign [stub_run error error] code output left
    list $code [string match "*char: gums_dffr_1 tt_025C_1v80: CLK to output, slew 0.01 ns, load 0.0005 pF: ngspice: Error: no convergence*" $output] $left
} -result {1 1 {}}

test char-5.3 {a garbled measurement names cell, corner and point} -body {
    lassign [stub_run garbled garbled] code output left
    list $code [string match "*char: gums_dffr_1 ss_100C_1v60: CLK to output, slew 0.01 ns, load 0.0005 pF: measurement * is '1.2.3e-10', not a number*" $output] $left
} -result {1 1 {}}

test char-5.4 {a missing measurement names cell, corner and point} -body {
    lassign [stub_run missing missing] code output left
    list $code [string match "*char: gums_dffr_1 tt_025C_1v80: CLK to output, slew 0.01 ns, load 0.0005 pF: no measurement*" $output] $left
} -result {1 1 {}}

test char-5.5 {ngspice that dies in a run fails} -body {
    lassign [stub_run crash crash] code output left
    list $code [string match "*char: gums_dffr_1 tt_025C_1v80: CLK to output*ngspice ended before the command finished*" $output] $left
} -result {1 1 {}}

test char-5.6 {a missing ngspice fails} -body {
    lassign [stub_run notool error "" [file join $scratch no_such_ngspice]] code output left
    list $code [string match "*char: gums_dffr_1 tt_025C_1v80:*ngspice ended*" $output] $left
} -result {1 1 {}}

test char-5.7 {a netlist whose ports are in another order fails} -body {
    lassign [stub_run swapped error [file join $cases swapped]] code output left
    list $code [string match "*char: gums_dffr_1 tt_025C_1v80: netlist ports 'D CLK RESET_B*" $output] $left
} -result {1 1 {}}

test char-5.8 {a wrong corner name is refused before any run} -body {
    catch {exec [info nameofexecutable] [file join $root char char.tcl] -corners nokit_025C_1v80 \
        -out [file join $scratch corner out] gums_dffr_1 2>@1} output
    set output
} -match glob -result {*unknown corner 'nokit_025C_1v80'*}

# ----------------------------------------------------------------------------
# Cross-checks against separate decks
# ----------------------------------------------------------------------------

proc extract {} {
    global root
    exec sh -c "cd [list $root] && signoff extract signoff/gums.toml gums_dffr_1" 2>@1
    set netlist [file join $root build extracted gums_dffr_1.spice]
    if {![file exists $netlist]} { error "no extracted netlist" }
    return $netlist
}

# Runs a plain deck of tests/cases/char in its own folder and returns the
# named measurements. Each pair of EDITS replaces text that the deck must
# hold, and FOLDER names the run folder when one deck runs more than once.
proc plain_deck {name netlist names {edits {}} {folder ""}} {
    global cases pdk scratch
    if {$folder eq ""} {
        set folder deck_$name
    }
    set folder [file join $scratch $folder]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set text [string map [list @PDK_ROOT@ $pdk @NETLIST@ $netlist] [read_text [file join $cases $name.sp]]]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "$name.sp has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    catch {exec sh -c "cd [list $folder] && ngspice -b $name.sp" 2>@1} output
    set lines [split $output \n]
    return [char::parse_measures $lines $names]
}

# ----------------------------------------------------------------------------
# A clean run with the real ngspice
# ----------------------------------------------------------------------------

# Arcs that a Liberty file of gums_dffr_1 must hold, from the function of the
# cell: pin, related pin, timing type and its tables, and the power groups.
set dffr_arcs {
    Q       CLK     rising_edge      {cell_rise cell_fall rise_transition fall_transition}
    Q       RESET_B clear            {cell_fall fall_transition}
    D       CLK     setup_rising     {rise_constraint fall_constraint}
    D       CLK     hold_rising      {rise_constraint fall_constraint}
    RESET_B CLK     recovery_rising  {rise_constraint}
    RESET_B CLK     removal_rising   {rise_constraint}
    CLK     CLK     min_pulse_width  {rise_constraint fall_constraint}
    RESET_B RESET_B min_pulse_width  {fall_constraint}
}
set dffr_powers {
    Q       CLK     {rise_power fall_power}
    Q       RESET_B {fall_power}
    CLK     ""      {rise_power fall_power}
    D       ""      {rise_power fall_power}
    RESET_B ""      {rise_power fall_power}
}

# What a Liberty file of gums_dffr_1 lacks against the lists above, read
# with the views' own reader: one line for each missing or unreadable item.
proc liberty_gaps {path} {
    global dffr_arcs dffr_powers
    set gaps {}
    if {[catch {
        set library [gums::liberty_read $path]
        set cell [gums::liberty_cell $library gums_dffr_1]
    } message]} {
        return [list $message]
    }
    foreach {name value} {area 41.2896 cell_leakage_power {}} {
        if {[catch {gums::liberty_number $cell $name} number]} {
            lappend gaps $number
        } elseif {$value ne "" && abs($number - $value) > 1e-6} {
            lappend gaps "$name $number, not $value"
        }
    }
    set states [llength [gums::liberty_groups $cell leakage_power]]
    if {$states != 12} {
        lappend gaps "$states leakage states, not 12"
    }
    foreach pin {CLK D RESET_B} {
        if {[catch {gums::liberty_number [gums::liberty_pin $cell $pin] capacitance} message]} {
            lappend gaps $message
        }
    }
    foreach {pin related type tables} $dffr_arcs {
        foreach table $tables {
            if {[catch {gums::liberty_table $library [gums::liberty_timing \
                    [gums::liberty_pin $cell $pin] $related $type] $table} message]} {
                lappend gaps $message
            }
        }
    }
    foreach {pin related tables} $dffr_powers {
        foreach table $tables {
            if {[catch {gums::liberty_table $library [gums::liberty_power \
                    [gums::liberty_pin $cell $pin] $related] $table} message]} {
                lappend gaps $message
            }
        }
    }
    return $gaps
}

test char-7.1 {the gap list of the committed tt file is empty} -body {
    liberty_gaps [file join $root lib gums__tt_025C_1v80.lib]
} -result {}

test char-7.2 {a file without the removal arc or a leakage state has gaps} -body {
    set text [read_text [file join $root lib gums__tt_025C_1v80.lib]]
    set broken [file join $scratch broken.lib]
    set handle [open $broken w]
    puts -nonewline $handle [string map {removal_rising removal_falling} $text]
    close $handle
    set first [liberty_gaps $broken]
    set at [string first "leakage_power () \{" $text]
    set end [expr {[string first "\}" $text $at] + 1}]
    set handle [open $broken w]
    puts -nonewline $handle [string replace $text $at $end ""]
    close $handle
    list $first [liberty_gaps $broken] [liberty_gaps [file join $scratch nokit.lib]]
} -match glob -result {{{*pin(RESET_B)*has no removal_rising arc from CLK}} {{11 leakage states, not 12}} {{*no file*nokit.lib}}}

if {[catch {set netlist [extract]} message]} {
    file delete -force $scratch
    error $message
}

# One corner with the real ngspice: the exit status, the files left in the
# output folder, and the Liberty file checked against the lists above.
test char-7.3 {a clean run at one corner exits 0 and leaves a complete Liberty file} -body {
    set folder [file join $scratch clean]
    set code [catch {
        exec [info nameofexecutable] [file join $root char char.tcl] \
            -netlists [file dirname $netlist] -lef [file join $root lef] \
            -out [file join $folder out] -work [file join $folder work] \
            -jobs 1 -corners tt_025C_1v80 gums_dffr_1 2>@1
    } output]
    set left [lsort [glob -nocomplain -tails -directory [file join $folder out] *]]
    list $code $left [liberty_gaps [file join $folder out gums__tt_025C_1v80.lib]]
} -result {0 gums__tt_025C_1v80.lib {}}

if {[catch {
    set session [char::open_session gums_dffr_1 tt_025C_1v80 $netlist [file join $scratch session]]
} message]} {
    file delete -force $scratch
    error $message
}
set ctx [char::context $session]

test char-6.1 {clock to Q at the reference point agrees with a plain deck within 0.5 ps} -body {
    set plain [plain_deck tcq_reference $netlist {tcq_rise tcq_fall}]
    set events [char::clock_point $ctx 0.05 0.005]
    set rise [dict get [lindex $events 0] outputs Q delay]
    set fall [dict get [lindex $events 1] outputs Q delay]
    list [expr {abs($rise - [dict get $plain tcq_rise] * 1e9) <= 0.0005}] \
         [expr {abs($fall - [dict get $plain tcq_fall] * 1e9) <= 0.0005}]
} -result {1 1}

test char-6.2 {D capacitance agrees with an RC delay within 20 %} -body {
    set plain [plain_deck pin_rc $netlist {t_rise t_fall}]
    set resistance 200e3
    set rc_rise [expr {([dict get $plain t_rise] - 2.0005e-9) / ($resistance * log(2)) * 1e12}]
    set rc_fall [expr {([dict get $plain t_fall] - 6.0005e-9) / ($resistance * log(2)) * 1e12}]
    set figures [char::pin_point $ctx D 0 1 0 0.01]
    set charge [expr {([dict get $figures rise capacitance] + [dict get $figures fall capacitance]) / 2}]
    set delay [expr {($rc_rise + $rc_fall) / 2}]
    expr {abs($charge - $delay) <= 0.2 * $delay}
} -result 1

# The same deck on each model set of the kit, with a slew measurement added,
# against three entries of the committed tt file at the reference point.
test char-6.3 {the combined models give three tt entries within 1.5 ps, the ngspice set 5 % off or more} -body {
    set fall_line "meas tran tcq_fall trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1"
    set slew_line "meas tran q_slew trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1"
    set library [gums::liberty_read [file join $root lib gums__tt_025C_1v80.lib]]
    set timing [gums::liberty_timing [gums::liberty_pin [gums::liberty_cell $library gums_dffr_1] Q] \
                    CLK rising_edge]
    set point {input_net_transition 0.05 total_output_net_capacitance 0.005}
    set result {}
    set report {}
    foreach models {combined ngspice} {
        set measured [plain_deck tcq_reference $netlist {tcq_rise tcq_fall q_slew} \
                          [list libs.tech/combined/ libs.tech/$models/ $fall_line "$fall_line\n$slew_line"] \
                          models_$models]
        foreach {name table} {tcq_rise cell_rise tcq_fall cell_fall q_slew rise_transition} {
            set deck_ps [expr {[dict get $measured $name] * 1e12}]
            set table_ps [expr {[gums::liberty_entry [gums::liberty_table $library $timing $table] $point] * 1e3}]
            set error [expr {$deck_ps - $table_ps}]
            lappend result [expr {$models eq "combined" ? abs($error) <= 1.5
                                                        : abs($error) >= 0.05 * $table_ps}]
            lappend report [format "%s %s deck %.2f ps table %.2f ps (%+.1f %%)" $models $table \
                                $deck_ps $table_ps [expr {100.0 * $error / $table_ps}]]
        }
    }
    puts [join $report \n]
    lappend result $report
} -match glob -result {1 1 1 1 1 1 *}

char::close_session $session

cleanupTests
file delete -force $scratch
