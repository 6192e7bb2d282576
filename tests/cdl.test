# ----------------------------------------------------------------------------
# cdl.test    Schematic netlist writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {netlist sizing devices cdl} {
    source [file join $root gums $name.tcl]
}

set cases [file join $root tests cases cdl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gums_cdl_test_[pid]]
file mkdir $scratch

set saved_sizing $gums::sizing

# Every key its own width, so that a device on the wrong key shows
set distinct_widths {
    clk1_n  0.42   clk1_p  0.47
    clk2_n  0.52   clk2_p  0.57
    min_n   0.62   min_p   0.67
    fwd_n   0.72   fwd_p   0.77
    nand_n  0.82   nand_p  0.87
    out_n   0.92   out_p   0.97
}

# The same with nand_p at the min_p width, which a table that still sizes
# the NAND pfet from min_p also meets
set shared_widths [dict replace $distinct_widths nand_p 0.67]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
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

proc use_widths {widths} {
    dict set gums::sizing gums_dffr_1 $widths
}

proc reference_dffr_1 {} {
    return [read_text [file join $::cases gums_dffr_1.reference.cdl]]
}

# The reference text with every {key} width replaced by its value in the
# given sizing dict
proc filled_reference {text widths} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[string match {[Xx]*} $line]} {
            if {![regexp {^(\S+(?:\s+\S+){5}\s+w=)\{(\w+)\}(\s+l=\S+)\s*$} \
                      $line -> head key tail]} {
                error "reference device line has no width key: $line"
            }
            if {![dict exists $widths $key]} {
                error "sizing table has no width '$key'"
            }
            set width [dict get $widths $key]
            if {![regexp {^[0-9]*\.?[0-9]+$} $width]} {
                error "width $key '$width' is not a number"
            }
            set line $head$width$tail
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "reference netlist holds no devices"
    }
    return [join $lines \n]
}

# The kit's netgen setup with widths and lengths compared exactly. The kit
# allows 1 %, which would pass a 0.42 um device drawn 4 nm wide of its size.
proc exact_setup {path} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file exists $kit]} {
        error "missing netgen setup $kit"
    }
    set text "source [list $kit]\n"
    foreach model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
        foreach circuit {-circuit1 -circuit2} {
            append text "property [list "$circuit $model"] tolerance {w 0} {l 0}\n"
        }
    }
    return [write_text $path $text]
}

# Result of a netgen report: match, property errors, or no match with the
# final result. A report that cannot be read this way is an error.
proc lvs_verdict {report} {
    set finals [regexp -all -inline -line {^Final result: ?(.*)$} $report]
    if {[llength $finals] != 2} {
        error "netgen report has [expr {[llength $finals] / 2}] final results"
    }
    set result [string trim [lindex $finals 1]]
    if {$result ne "Circuits match uniquely."} {
        return "no match: $result"
    }
    if {[regexp {Property errors were found} $report]} {
        return "property errors"
    }
    return match
}

# netgen refuses one file given twice, so both texts are written to files
# of their own. netgen goes on past a failed line of its setup file, and
# a comparison without the kit setup would ignore every width, so such a
# run is refused.
proc run_lvs {name expected actual {setup ""} {cell gums_dffr_1}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$setup eq ""} {
        set setup [exact_setup [file join $folder setup.tcl]]
    }
    set first  [write_text [file join $folder expected.cdl] $expected]
    set second [write_text [file join $folder actual.cdl] $actual]
    set report [file join $folder lvs.out]
    set output [exec netgen -batch lvs "$first $cell" "$second $cell" \
                    $setup $report 2>@1]
    if {![string match "*Reading setup file*" $output]
        || [string match "*errors reading the setup file*" $output]} {
        error "netgen did not read its setup $setup:\n$output"
    }
    return [lvs_verdict [read_text $report]]
}

# The reference under the sizing table in force, against the given CDL text
proc check_dffr_1 {name actual} {
    set expected [filled_reference [reference_dffr_1] [gums::widths gums_dffr_1]]
    return [run_lvs $name $expected $actual]
}

# The reference of gums_wddlff_1 under its sizing table, against a CDL text
proc check_wddlff_1 {name actual} {
    set text [read_text [file join $::cases gums_wddlff_1.reference.cdl]]
    set expected [filled_reference $text [gums::widths gums_wddlff_1]]
    return [run_lvs $name $expected $actual "" gums_wddlff_1]
}

# The devices of a cell with fields set as given in {name key value}
# triples
proc altered_devices {changes {cell gums_dffr_1}} {
    set devices [gums::netlist $cell]
    foreach {name key value} $changes {
        set found 0
        set index 0
        foreach device $devices {
            if {[dict get $device name] eq $name} {
                lset devices $index [dict replace $device $key $value]
                set found 1
            }
            incr index
        }
        if {!$found} {
            error "no device $name"
        }
    }
    return $devices
}

# The first changed device of altered_devices
proc altered_device {changes} {
    set names {}
    foreach device [gums::netlist gums_dffr_1] {
        lappend names [dict get $device name]
    }
    set index [lsearch -exact $names [lindex $changes 0]]
    return [lindex [altered_devices $changes] $index]
}

proc stripped_devices {name key} {
    set devices {}
    foreach device [gums::netlist gums_dffr_1] {
        if {[dict get $device name] eq $name} {
            dict unset device $key
        }
        lappend devices $device
    }
    return $devices
}

proc swap_widths {text first second} {
    set lines [split $text \n]
    foreach name [list $first $second] {
        set index [lsearch -glob $lines "X$name *"]
        if {$index < 0} { error "no device $name" }
        set row($name) $index
        regexp {w=(\S+)} [lindex $lines $index] -> width($name)
    }
    foreach {from to} [list $first $second $second $first] {
        set line [lindex $lines $row($from)]
        regsub {w=\S+} $line w=$width($to) line
        lset lines $row($from) $line
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Netlist of gums_dffr_1
# ----------------------------------------------------------------------------

test cdl-1.1 {written file matches the reference netlist} -body {
    set path [file join $scratch gums_dffr_1.cdl]
    file delete $path
    gums::write_cdl gums_dffr_1 $path
    check_dffr_1 written [read_text $path]
} -result match

test cdl-1.2 {every width key of its own value} -setup {
    use_widths $distinct_widths
} -body {
    check_dffr_1 distinct [gums::cdl_text gums_dffr_1]
} -cleanup {
    set gums::sizing $saved_sizing
} -result match

test cdl-1.3 {every width key of its own value but nand_p} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 shared [gums::cdl_text gums_dffr_1]
} -cleanup {
    set gums::sizing $saved_sizing
} -result match

test cdl-1.4 {header, subcircuit and pin lines} -body {
    set lines [split [gums::cdl_text gums_dffr_1] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end-1]
} -result [list \
    {* gums_dffr_1, generated by the GUMS generator from the dff device table} \
    {.SUBCKT gums_dffr_1 CLK D RESET_B VGND VNB VPB VPWR Q} \
    {*.PININFO CLK:I D:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O} \
    {.ENDS gums_dffr_1}]

test cdl-1.5 {one line a device} -body {
    set count 0
    foreach line [split [gums::cdl_text gums_dffr_1] \n] {
        if {[string match X* $line]} { incr count }
    }
    list $count [llength [gums::netlist gums_dffr_1]]
} -result {28 28}

# ----------------------------------------------------------------------------
# Refused tables
# ----------------------------------------------------------------------------

test cdl-2.1 {device of 0.419 um in the sizing table} -setup {
    dict set gums::sizing gums_dffr_1 min_n 0.419
    set path [file join $scratch narrow.cdl]
    file delete $path
} -body {
    list [catch {gums::write_cdl gums_dffr_1 $path} message] \
         [string match {*below the minimum*} $message] [file exists $path]
} -cleanup {
    set gums::sizing $saved_sizing
} -result {1 1 0}

test cdl-2.2 {pfet of 0.419 um in the sizing table} -setup {
    dict set gums::sizing gums_dffr_1 clk1_p 0.419
} -body {
    gums::cdl_text gums_dffr_1
} -cleanup {
    set gums::sizing $saved_sizing
} -returnCodes error -match glob -result {*below the minimum*}

test cdl-2.3 {nfet of 0.36 um in a device list} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_q w 0.36}]
} -returnCodes error -match glob -result {*below the minimum*}

test cdl-2.4 {width key missing from the sizing table} -setup {
    dict unset gums::sizing gums_dffr_1 out_p
} -body {
    gums::cdl_text gums_dffr_1
} -cleanup {
    set gums::sizing $saved_sizing
} -returnCodes error -match glob -result {*no width 'out_p'*}

test cdl-2.5 {device without a width} -body {
    gums::cdl_devices_text gums_dffr_1 [stripped_devices MP_q w]
} -returnCodes error -match glob -result {*no field 'w'*}

test cdl-2.6 {device without a bulk} -body {
    gums::cdl_devices_text gums_dffr_1 [stripped_devices MN_st b]
} -returnCodes error -match glob -result {*no field 'b'*}

test cdl-2.7 {device without a length} -body {
    gums::cdl_devices_text gums_dffr_1 [stripped_devices MN_st l]
} -returnCodes error -match glob -result {*no field 'l'*}

test cdl-2.8 {unknown device type} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st type x}]
} -returnCodes error -match glob -result {*unknown*type*}

test cdl-2.9 {garbled width} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st w 0.4x2}]
} -returnCodes error -match glob -result {*not a number*}

test cdl-2.10 {width off the nanometre grid} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_q w 0.6505}]
} -returnCodes error -match glob -result {*1 nm grid*}

test cdl-2.11 {garbled length} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st l short}]
} -returnCodes error -match glob -result {*not a number*}

test cdl-2.12 {two devices with one name} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_ck name MN_ckb}]
} -returnCodes error -match glob -result {*two devices named MN_ckb*}

test cdl-2.13 {empty device list} -body {
    gums::cdl_devices_text gums_dffr_1 {}
} -returnCodes error -match glob -result {*no devices*}

test cdl-2.14 {unknown cell} -body {
    gums::cdl_text nokit_dffr_1
} -returnCodes error -match glob -result {*nokit_dffr_1*}

test cdl-2.15 {length of 0 um} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st l 0}]
} -returnCodes error -result {gums: length of gums_dffr_1 MN_st 0 um is not positive}

test cdl-2.16 {length of -0.15 um} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st l -0.15}]
} -returnCodes error -result {gums: length of gums_dffr_1 MN_st -0.15 um is not positive}

test cdl-2.17 {length of 0.001 um passes} -body {
    set lines [split [gums::cdl_devices_text gums_dffr_1 \
                          [altered_devices {MN_st l 0.001}]] \n]
    regexp -inline {l=\S+$} [lsearch -inline -glob $lines {XMN_st *}]
} -result l=0.001

test cdl-2.18 {empty net name} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st d {}}]
} -returnCodes error -result "gums: gums_dffr_1 device '[altered_device {MN_st d {}}]'\
    has a bad field d ''"

test cdl-2.19 {net name with a space} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st g {C K}}]
} -returnCodes error -result "gums: gums_dffr_1 device '[altered_device {MN_st g {C K}}]'\
    has a bad field g 'C K'"

test cdl-2.20 {device name with a space} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st name {MN st}}]
} -returnCodes error -result "gums: gums_dffr_1 device '[altered_device {MN_st name {MN st}}]'\
    has a bad field name 'MN st'"

test cdl-2.21 {net name with a line break} -body {
    gums::cdl_devices_text gums_dffr_1 [altered_devices [list MN_st s "VG\nND"]]
} -returnCodes error -result "gums: gums_dffr_1 device\
    '[altered_device [list MN_st s "VG\nND"]]' has a bad field s 'VG\nND'"

# ----------------------------------------------------------------------------
# The comparison is not blind
# ----------------------------------------------------------------------------

# Every case runs under the shared widths of cdl-1.3, which match, so that
# the change made in the case is the only difference.

test cdl-3.1 {CKB for CK on one transmission gate device} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 one_gate \
        [gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_st g CKB}]]
} -cleanup {
    set gums::sizing $saved_sizing
} -match glob -result {no match: *}

test cdl-3.2 {CK and CKB exchanged on the transmission gate} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 both_gates [gums::cdl_devices_text gums_dffr_1 \
                                 [altered_devices {MN_st g CKB MP_st g CK}]]
} -cleanup {
    set gums::sizing $saved_sizing
} -match glob -result {no match: *}

test cdl-3.3 {clock and data gates exchanged in the master input stack} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 stack_order [gums::cdl_devices_text gums_dffr_1 \
                                  [altered_devices {MN_mi g D MN_di g CKB}]]
} -cleanup {
    set gums::sizing $saved_sizing
} -match glob -result {no match: *}

test cdl-3.4 {forward nfet sized from min_n} -setup {
    use_widths $shared_widths
} -body {
    set width [dict get $shared_widths min_n]
    check_dffr_1 narrow_key [gums::cdl_devices_text gums_dffr_1 \
                                 [altered_devices [list MN_mb w $width]]]
} -cleanup {
    set gums::sizing $saved_sizing
} -result {property errors}

test cdl-3.5 {master input nfet sized from fwd_n} -setup {
    use_widths $shared_widths
} -body {
    set width [dict get $shared_widths fwd_n]
    check_dffr_1 wide_key [gums::cdl_devices_text gums_dffr_1 \
                               [altered_devices [list MN_di w $width]]]
} -cleanup {
    set gums::sizing $saved_sizing
} -result {property errors}

test cdl-3.6 {nfet and pfet output widths swapped} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 output_swap [swap_widths [gums::cdl_text gums_dffr_1] MN_q MP_q]
} -cleanup {
    set gums::sizing $saved_sizing
} -result {property errors}

test cdl-3.7 {one width 1 nm off} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 one_nm [gums::cdl_devices_text gums_dffr_1 \
                             [altered_devices {MN_q w 0.921}]]
} -cleanup {
    set gums::sizing $saved_sizing
} -result {property errors}

test cdl-3.8 {length 1 nm off} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 length [gums::cdl_devices_text gums_dffr_1 \
                             [altered_devices {MP_q l 0.151}]]
} -cleanup {
    set gums::sizing $saved_sizing
} -result {property errors}

test cdl-3.9 {missing device} -setup {
    use_widths $shared_widths
} -body {
    set lines [split [gums::cdl_text gums_dffr_1] \n]
    set lines [lsearch -all -inline -not -glob $lines {XMN_sfb *}]
    check_dffr_1 missing [join $lines \n]
} -cleanup {
    set gums::sizing $saved_sizing
} -match glob -result {no match: *}

test cdl-3.10 {gate and drain of the output nfet swapped} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 gate_drain \
        [gums::cdl_devices_text gums_dffr_1 [altered_devices {MN_q d SB MN_q g Q}]]
} -cleanup {
    set gums::sizing $saved_sizing
} -match glob -result {no match: *}

test cdl-3.11 {equal widths swapped change nothing} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 equal_swap [swap_widths [gums::cdl_text gums_dffr_1] MN_di MN_mi]
} -cleanup {
    set gums::sizing $saved_sizing
} -result match

test cdl-3.12 {drain and source exchanged change nothing} -setup {
    use_widths $shared_widths
} -body {
    check_dffr_1 drain_source [gums::cdl_devices_text gums_dffr_1 \
                                   [altered_devices {MN_q d VGND MN_q s Q}]]
} -cleanup {
    set gums::sizing $saved_sizing
} -result match

# ----------------------------------------------------------------------------
# Refused references and reports
# ----------------------------------------------------------------------------

test cdl-4.1 {missing reference file} -body {
    read_text [file join $cases nokit_dffr_1.reference.cdl]
} -returnCodes error -match glob -result {missing file *}

test cdl-4.2 {reference without devices} -body {
    filled_reference ".SUBCKT gums_dffr_1\n.ENDS gums_dffr_1\n" $distinct_widths
} -returnCodes error -result {reference netlist holds no devices}

test cdl-4.3 {reference key missing from the sizing table} -body {
    filled_reference [reference_dffr_1] [dict remove $distinct_widths fwd_p]
} -returnCodes error -result {sizing table has no width 'fwd_p'}

test cdl-4.4 {reference device with a number for its width} -body {
    set text [string map {w={out_n} w=0.92} [reference_dffr_1]]
    filled_reference $text $distinct_widths
} -returnCodes error -match glob -result {reference device line has no width key: X*}

test cdl-4.5 {garbled width in the sizing table} -body {
    filled_reference [reference_dffr_1] [dict replace $distinct_widths out_n 0.9x]
} -returnCodes error -result {width out_n '0.9x' is not a number}

test cdl-4.6 {report without a final result} -body {
    lvs_verdict "Circuit 1 contains 28 devices, Circuit 2 contains 28 devices.\n"
} -returnCodes error -result {netgen report has 0 final results}

test cdl-4.7 {report with two final results} -body {
    lvs_verdict "Final result: Circuits match uniquely.\nFinal result: Netlists do not match.\n"
} -returnCodes error -result {netgen report has 2 final results}

test cdl-4.8 {report with property errors after a match} -body {
    lvs_verdict "Final result: Circuits match uniquely.\nProperty errors were found.\n"
} -result {property errors}

test cdl-4.9 {setup file with a failing line} -body {
    set setup [write_text [file join $scratch broken_setup.tcl] \
                   "source [list [file join $scratch nokit_setup.tcl]]\n"]
    set text [gums::cdl_text gums_dffr_1]
    run_lvs broken_setup $text $text $setup
} -returnCodes error -match glob -result {netgen did not read its setup *}

test cdl-4.10 {netgen not on the path} -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $scratch empty]
} -body {
    set text [gums::cdl_text gums_dffr_1]
    run_lvs no_netgen $text $text
} -cleanup {
    set env(PATH) $saved_path
} -returnCodes error -match glob -result {couldn't execute "netgen"*}

test cdl-4.11 {PDK_ROOT not set} -setup {
    set saved_root $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    exact_setup [file join $scratch unset_setup.tcl]
} -cleanup {
    set env(PDK_ROOT) $saved_root
} -returnCodes error -result {PDK_ROOT is not set}

# ----------------------------------------------------------------------------
# Netlist of gums_wddlff_1
# ----------------------------------------------------------------------------

test cdl-5.1 {dual-rail register matches its reference netlist} -body {
    check_wddlff_1 wddlff [gums::cdl_text gums_wddlff_1]
} -result match

test cdl-5.2 {reset device of the true rail moved to its dummy's node} -body {
    check_wddlff_1 wddlff_reset [gums::cdl_devices_text gums_wddlff_1 \
        [altered_devices {MN_rs_t g VGND MN_rsb_t g RST} gums_wddlff_1]]
} -match glob -result {no match*}

test cdl-5.3 {slave load gate without its CK term} -body {
    check_wddlff_1 wddlff_gate [gums::cdl_devices_text gums_wddlff_1 \
        [altered_devices {MN_x3_f g CKD1 MP_x3_f g CKD1} gums_wddlff_1]]
} -match glob -result {no match*}

test cdl-5.4 {pass gate drawn 0.43 um against the reference 0.42 um} -setup {
    set saved $gums::sizing
    dict set gums::sizing gums_wddlff_1 tg_p 0.43
} -body {
    set text [gums::cdl_text gums_wddlff_1]
    set gums::sizing $saved
    check_wddlff_1 wddlff_width $text
} -cleanup {
    set gums::sizing $saved
} -result {property errors}

test cdl-5.5 {ports in the kit's order, with no well ports in a cell with taps} -body {
    lindex [split [gums::cdl_text gums_wddlff_1] \n] 1
} -result {.SUBCKT gums_wddlff_1 CLK D D_N RESET_B VGND VPWR Q Q_N}

test cdl-5.6 {every bulk of the register is on a supply} -body {
    lsort -unique [lmap line [lrange [split [gums::cdl_text gums_wddlff_1] \n] 3 end-2] {
        lindex $line 4
    }]
} -result {VGND VPWR}

file delete -force $scratch
tcltest::cleanupTests
