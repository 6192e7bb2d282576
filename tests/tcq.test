# ----------------------------------------------------------------------------
# tcq.test    Clock-to-Q bench, its figures and its cross-checks
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tcq.tcl]

if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set pdk     $env(PDK_ROOT)
set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set cases   [file join $root tests cases tcq]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_tcq_[pid]]
file delete -force $scratch
file mkdir $scratch

set cell     gums_dffr_1
set kit_cell sky130_fd_sc_hd__dfrtp_1
set netlist  [file join $root build extracted $cell.spice]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    return [read [set handle [open $path r]]][close $handle]
}

# Both netlists come from signoff, as the bench's do.
proc extract {} {
    global root cell kit_cell
    exec sh -c "cd [list $root] && signoff extract signoff/gums.toml $cell $kit_cell" 2>@1
}

# Model header of the tt corner, as signoff gives it to a command bench
set header_tt [write_file [file join $scratch header_tt.spice] \
    ".lib $library tt\n.temp 25\n.option seed=1\n"]

# Runs the bench as signoff does: from a root, with the corner in the
# environment. Returns {exit-code stdout stderr}.
proc run_bench {folder header netlist {script ""}} {
    global root cell kit_cell
    if {$script eq ""} {
        set script [file join $root benches tcq.tcl]
    }
    file mkdir $folder
    set out    [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set code [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
            SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 \
            SIGNOFF_TEMP=25 SIGNOFF_SEED=1 \
            tclsh $script $cell $kit_cell > $out 2> $errors
    }]
    return [list $code [read_file $out] [read_file $errors]]
}

# Figures from the bench's own output lines, read here and not by the
# procedures under test.
proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "the bench printed no $name"
    }
    return $value
}

# Runs a deck with ngspice in a folder of its own, single-threaded.
proc spice {folder text} {
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set deck [write_file [file join $folder deck.sp] $text]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$code} {
        error "ngspice failed: [string range $output end-600 end]"
    }
    return $output
}

proc spice_value {output name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]
        || ![string is double -strict $value]} {
        error "no value for $name"
    }
    return $value
}

# A short log in ngspice's own format, for the reader
proc log {args} {
    set defaults {
        gums_rise 4.316282e-10  gums_fall 4.649192e-10
        gums_before_rise 4.97e-09  gums_before_fall 1.799999e+00  gums_end 2.1e-09
    }
    set lines {}
    dict for {name value} [dict merge $defaults $args] {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    return [join $lines \n]
}

set gums_dut [list [dict create tag gums cell $cell netlist $netlist load_ff 5]]

# ----------------------------------------------------------------------------
# Imbalance
# ----------------------------------------------------------------------------

test tcq-1.1 {rise 100 ps, fall 105.13 ps is just past 5 %} -body {
    format %.4f [measure::imbalance_pct 100 105.13]
} -result 5.0017

test tcq-1.2 {rise 100 ps, fall 105.12 ps is just under 5 %} -body {
    format %.4f [measure::imbalance_pct 100 105.12]
} -result 4.9922

test tcq-1.3 {rise above fall gives the same figure as fall above rise} -body {
    list [format %.4f [measure::imbalance_pct 105.13 100]] \
         [format %.4f [measure::imbalance_pct 100 105.13]]
} -result {5.0017 5.0017}

test tcq-1.4 {the signed figure is positive when rise is the slower edge} -body {
    list [format %+.4f [measure::signed_imbalance_pct 105.13 100]] \
         [format %+.4f [measure::signed_imbalance_pct 100 105.13]]
} -result {+5.0017 -5.0017}

test tcq-1.5 {half a picosecond apart at 100 ps} -body {
    format %.4f [measure::imbalance_pct 100.5 100]
} -result 0.4988

test tcq-1.6 {a zero delay is refused} -body {
    measure::imbalance_pct 0 100
} -returnCodes error -match glob -result {*not positive*}

test tcq-1.7 {a negative delay is refused} -body {
    measure::imbalance_pct 100 -105
} -returnCodes error -match glob -result {*not positive*}

test tcq-1.8 {a word in place of a delay is refused} -body {
    measure::imbalance_pct 100 fast
} -returnCodes error -match glob -result {*not a number*}

test tcq-1.9 {a figure line reads name = number} -body {
    measure::figure imbalance_pct 5.001706 4
} -result {imbalance_pct = 5.0017}

test tcq-1.10 {a figure that is no number is refused} -body {
    measure::figure rise_ps NaN
} -returnCodes error -match glob -result {*not a number*}

test tcq-1.11 {a figure line without a digit count has three decimals} -body {
    measure::figure rise_ps 458.98765
} -result {rise_ps = 458.988}

# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

test tcq-2.1 {values are read from ngspice measure lines} -body {
    measure::values "gums_rise           =  4.316282e-10 targ=  1.543163e-08 trig=  1.500000e-08\nother = 2" \
        {gums_rise other}
} -result {gums_rise 4.316282e-10 other 2.0}

test tcq-2.2 {a missing measurement fails} -body {
    measure::values "gums_fall = 4.6e-10" gums_rise
} -returnCodes error -match glob -result {*no measurement gums_rise*}

test tcq-2.3 {a garbled measurement fails} -body {
    measure::values "gums_rise = 4.3e-1O targ= 1.5e-08" gums_rise
} -returnCodes error -match glob -result {*not a number*}

test tcq-2.4 {a measurement printed twice fails} -body {
    measure::values "gums_rise = 4.3e-10\ngums_rise = 4.4e-10" gums_rise
} -returnCodes error -match glob -result {*printed 2 times*}

test tcq-2.5 {nan fails} -body {
    measure::values "gums_rise = nan" gums_rise
} -returnCodes error -match glob -result {*not a number*}

test tcq-2.6 {a name that only starts like the measurement is not taken for it} -body {
    measure::values "gums_rise_late = 4.3e-10" gums_rise
} -returnCodes error -match glob -result {*no measurement gums_rise*}

test tcq-2.7 {levels just inside the bands at 1.8 V} -body {
    list [measure::level q 0.1799 1.8] [measure::level q 1.6201 1.8]
} -result {0 1}

test tcq-2.8 {a level just past the low band is refused} -body {
    measure::level q 0.1801 1.8
} -returnCodes error -match glob -result {*neither level*}

test tcq-2.9 {a level just past the high band is refused} -body {
    measure::level q 1.6199 1.8
} -returnCodes error -match glob -result {*neither level*}

test tcq-2.10 {the log reader gives both delays in ps} -body {
    set figures [tcq::read_log [log] 1.8 $gums_dut]
    list [format %.3f [dict get $figures gums rise_ps]] [format %.3f [dict get $figures gums fall_ps]]
} -result {431.628 464.919}

test tcq-2.11 {Q already high before the rising edge fails} -body {
    tcq::read_log [log gums_before_rise 1.79] 1.8 $gums_dut
} -returnCodes error -match glob -result {*gums_before_rise*}

test tcq-2.12 {Q still high at the end fails} -body {
    tcq::read_log [log gums_end 1.79] 1.8 $gums_dut
} -returnCodes error -match glob -result {*gums_end*}

test tcq-2.13 {a delay longer than the clock high phase fails} -body {
    tcq::read_log [log gums_fall 5.0001e-09] 1.8 $gums_dut
} -returnCodes error -match glob -result {*outside the clock high phase*}

test tcq-2.14 {a garbled line in the log fails} -body {
    tcq::read_log [log gums_fall 4.649192e-1O] 1.8 $gums_dut
} -returnCodes error -match glob -result {*gums_fall*not a number*}

test tcq-2.15 {a deck that does not set num_threads is not run} -body {
    set deck [write_file [file join $scratch threads.sp] "* no threads\nR1 a 0 1k\n.end\n"]
    measure::run_ngspice $deck [file join $scratch threads]
} -returnCodes error -match glob -result {*num_threads=1*}

test tcq-2.16 {a failed measurement voids a run that still exits 0} -body {
    set deck [write_file [file join $scratch failed_meas.sp] [join {
        "* divider with one measurement out of range"
        "V1 a 0 pulse(0 1 1n 1n 1n 5n 20n)"
        "R1 a b 1k"
        "R2 b 0 1k"
        ".control"
        "set num_threads=1"
        "tran 0.1n 10n"
        "meas tran good find v(b) at=5n"
        "meas tran late find v(b) at=50n"
        ".endc"
        ".end"
    } \n]\n]
    measure::run_ngspice $deck [file join $scratch failed_meas]
} -returnCodes error -match glob -result {ngspice: *}

# ----------------------------------------------------------------------------
# The bench as a command
# ----------------------------------------------------------------------------

test tcq-3.1 {a missing netlist stops the bench with a message} -body {
    lassign [run_bench [file join $scratch missing] $header_tt [file join $scratch none.spice]] \
        code output errors
    list $code [string match "*no netlist*none.spice*" $errors] $output
} -result {1 1 {}}

test tcq-3.2 {a missing kit netlist stops the bench with a message} -setup {
    set tree [file join $scratch tree]
    file mkdir [file join $tree benches] [file join $tree gums] [file join $tree build extracted]
    foreach name {tcq.tcl measure.tcl} {
        file copy -force [file join $root benches $name] [file join $tree benches]
    }
    file copy -force [file join $root gums spice.tcl] [file join $tree gums]
} -body {
    lassign [run_bench [file join $scratch nokit] $header_tt $netlist \
                 [file join $tree benches tcq.tcl]] code output errors
    list $code [string match "*no kit netlist*$kit_cell.spice*signoff extract*" $errors] $output
} -result {1 1 {}}

test tcq-3.3 {an ngspice error stops the bench} -body {
    set header [write_file [file join $scratch header_bad.spice] \
                    ".include [file join $scratch nofile.spice]\n"]
    lassign [run_bench [file join $scratch ngspice_error] $header $netlist] code output errors
    list $code [string match "*ngspice*" $errors] $output
} -result {1 1 {}}

test tcq-3.4 {a Q that never moves fails inside ngspice and stops the bench} -body {
    lassign [run_bench [file join $scratch stuck] $header_tt [file join $cases stuck_q.spice]] \
        code output errors
    list $code [string match "*measure*" $errors] $output
} -result {1 1 {}}

test tcq-3.5 {the bench outside signoff stops with a message} -body {
    set code [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches tcq.tcl] $cell $kit_cell} output]
    list $code [string match "*SIGNOFF_*is not set*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Cross-checks
# ----------------------------------------------------------------------------

extract

test tcq-4.1 {the bench at tt prints every figure} -body {
    lassign [run_bench [file join $scratch bench_tt] $header_tt $netlist] code output errors
    set ::bench_output $output
    set names {}
    foreach prefix {"" kit_ heavy_ kit_heavy_} {
        foreach name {rise_ps fall_ps imbalance_pct} {
            if {[string is double -strict [printed $output $prefix$name]]} { lappend names $prefix$name }
        }
    }
    list $code $names
} -result {0 {rise_ps fall_ps imbalance_pct kit_rise_ps kit_fall_ps kit_imbalance_pct heavy_rise_ps heavy_fall_ps heavy_imbalance_pct kit_heavy_rise_ps kit_heavy_fall_ps kit_heavy_imbalance_pct}}

test tcq-4.2 {a separate plain deck agrees with the bench to 0.1 ps at tt, at 5 and 20 fF} -body {
    set kit_netlist [file join $root build extracted $kit_cell.spice]
    set text [string map [list @PDK_ROOT@ $pdk @NETLIST@ $netlist @KIT_NETLIST@ $kit_netlist] \
                  [read_file [file join $cases cross_tt.sp]]]
    set output [spice [file join $scratch cross] $text]
    set result {}
    set report {}
    foreach {measure figure} {tcq_rise rise_ps tcq_fall fall_ps tcq20_rise heavy_rise_ps
                              tcq20_fall heavy_fall_ps kit20_rise kit_heavy_rise_ps
                              kit20_fall kit_heavy_fall_ps} {
        set deck [expr {[spice_value $output $measure] * 1e12}]
        set bench [printed $::bench_output $figure]
        lappend result [expr {abs($deck - $bench) <= 0.1}]
        lappend report [format "%s deck %.3f bench %s" $figure $deck $bench]
    }
    lappend result $report
} -match glob -result {1 1 1 1 1 1 *}

# The kit cell keeps a rise and fall some 35 ps apart whatever the sizing
# of gums_dffr_1, so an exchange of the two edges shows on it.
test tcq-4.3 {with D inverted the bench deck gives rise and fall exchanged} -body {
    set duts [list [lindex $gums_dut 0] \
                  [dict create tag kit cell $kit_cell load_ff 5 \
                       netlist [file join $root build extracted $kit_cell.spice]]]
    set text [tcq::deck "tcq bench, D inverted" ".lib $library tt\n.temp 25" 1.8 $duts]
    if {![regexp -line {^Vd\s+d\s+0\s+pwl\(0 0 (\S+) 0 (\S+) (\S+) (\S+) \S+ (\S+) 0\)$} \
              $text line up0 up1 vdd down0 down1]} {
        error "no D source in the bench deck"
    }
    set text [string map [list $line "Vd d 0 pwl(0 $vdd $up0 $vdd $up1 0 $down0 0 $down1 $vdd)"] $text]

    # Q crossings after the second and third edges, whatever their direction
    set lines {}
    foreach line [split $text \n] {
        if {[string match "meas *" $line]} continue
        if {$line eq ".endc"} {
            foreach tag {gums kit} {
                lappend lines \
                    "meas tran ${tag}_edge2 trig v(clk) val=0.9 td=14n rise=1 targ v(q_$tag) val=0.9 td=14n cross=1" \
                    "meas tran ${tag}_edge3 trig v(clk) val=0.9 td=24n rise=1 targ v(q_$tag) val=0.9 td=24n cross=1" \
                    "meas tran ${tag}_before2 find v(q_$tag) at=14.9n"
            }
        }
        lappend lines $line
    }
    set output [spice [file join $scratch inverted] [join $lines \n]]
    set result {}
    set report {}
    foreach tag {gums kit} prefix {"" kit_} {
        set edge2 [expr {[spice_value $output ${tag}_edge2] * 1e12}]
        set edge3 [expr {[spice_value $output ${tag}_edge3] * 1e12}]
        set rise [printed $::bench_output ${prefix}rise_ps]
        set fall [printed $::bench_output ${prefix}fall_ps]
        lappend result [expr {[spice_value $output ${tag}_before2] > 1.62}] \
            [expr {abs($edge2 - $fall) <= 0.5}] [expr {abs($edge3 - $rise) <= 0.5}]
        lappend report [format "%s inverted %.3f %.3f, bench fall %s rise %s" \
                            $tag $edge2 $edge3 $fall $rise]
    }
    lappend result $report
} -match glob -result {1 1 1 1 1 1 *}

cleanupTests
file delete -force $scratch
