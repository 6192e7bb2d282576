# ----------------------------------------------------------------------------
# read_template.test    Row-template reader and gums/rules.tcl
# ----------------------------------------------------------------------------

package require tcltest

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases read_template]
set reader  [file join $root scripts read_template.tcl]
set tclsh   [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 read_template.[pid]]
file delete -force $scratch
file mkdir $scratch

source $reader

# ----------------------------------------------------------------------------
# Case files to GDS
# ----------------------------------------------------------------------------

set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""
                  ? $env(PYTHON_EXE) : "python3"}]
set writer [file join $cases write_gds.py]

# Writes the case as a GDS file in the scratch folder and returns its path.
proc case_gds {name} {
    global cases scratch python writer
    set path [file join $scratch $name.gds]
    exec $python $writer [file join $cases $name.txt] $path
    return $path
}

proc sample {name {tlef site} {cells {inv_1 and2_1}}} {
    global cases
    return [template::sample [case_gds $name] [file join $cases $tlef.tlef] \
                sky130_fd_sc_hd $cells]
}

# Template of the nominal case cells, as sample returns it
set nominal [dict create site unithd site_width 0.46 cell_height 2.72]
dict set nominal rail VGND met1 {-0.24 0.24}
dict set nominal rail VGND li1  {-0.085 0.085}
dict set nominal rail VPWR met1 {2.48 2.96}
dict set nominal rail VPWR li1  {2.635 2.805}
dict set nominal layer areaid.standardc {0 0 0 2.72}
dict set nominal layer nwell            {-0.19 0.19 1.305 2.91}
dict set nominal layer hvtp             {0 0 1.25 2.72}
dict set nominal layer nsdm             {0 0 -0.19 1.015}
dict set nominal layer psdm             {0 0 1.355 2.91}

# ----------------------------------------------------------------------------
# Case layouts that must pass
# ----------------------------------------------------------------------------

tcltest::test kit_like_cells {three cells, other structures skipped} -body {
    sample kit_like site {inv_1 dfrtp_1 and2_1}
} -result $nominal

tcltest::test half_nm_units {0.5 nm database unit gives the same template} -body {
    sample half_nm_units
} -result $nominal

tcltest::test width_next_site {cell of exactly four sites} -body {
    sample width_next_site
} -result $nominal

tcltest::test repeated_cell {cell named twice in the list} -body {
    sample two_cells site {inv_1 inv_1 and2_1}
} -result $nominal

tcltest::test square_path_rails {square-ended and jogged rail paths} -body {
    sample square_path
} -result $nominal

tcltest::test li1_rail_abutting {rail in two abutting pieces} -body {
    sample li1_abut
} -result $nominal

tcltest::test extent_both_orders {layer extent from unequal pieces in either order} -body {
    sample extent_order
} -result $nominal

tcltest::test rail_just_over {rail crossing y = 0 by 1 nm} -body {
    dict get [sample rail_just_over] rail VGND met1
} -result {-0.001 0.479}

tcltest::test nwell_at_edge {nwell ending exactly at the right edge} -body {
    dict get [sample nwell_flush] layer nwell
} -result {-0.19 0 1.305 2.91}

# ----------------------------------------------------------------------------
# Case layouts that must fail
# ----------------------------------------------------------------------------

tcltest::test psdm_low_first {first cell 1 nm off} -body {
    sample psdm_low_first
} -returnCodes error -match glob \
    -result {read_template: sampled cells disagree on layer psdm: inv_1 {0 0 1.354 2.91}, and2_1 {0 0 1.355 2.91}}

tcltest::test psdm_low_last {last cell 1 nm off} -body {
    sample psdm_low_last
} -returnCodes error -match glob \
    -result {read_template: sampled cells disagree on layer psdm: inv_1 {0 0 1.355 2.91}, and2_1 {0 0 1.354 2.91}}

tcltest::test nwell_wide_right {nwell 1 nm further past the edge} -body {
    sample nwell_wide_right
} -returnCodes error -match glob -result "*disagree on layer nwell: inv_1 \{-0.19 0.191 *"

tcltest::test height_past {cell 1 nm taller than the site} -body {
    sample height_past
} -returnCodes error -match glob -result {*inv_1 is 2.721 um high, the site unithd is 2.72 um}

tcltest::test width_past {cell 1 nm wider than three sites} -body {
    sample width_past
} -returnCodes error -match glob -result {*inv_1 is 1.381 um wide, not a whole*}

tcltest::test missing_layer {cell without hvtp} -body {
    sample no_hvtp
} -returnCodes error -result {read_template: and2_1 has no hvtp}

tcltest::test missing_cell {default cells with dfrtp_1 absent} -body {
    sample two_cells site {inv_1 dfrtp_1 and2_1}
} -returnCodes error -match glob -result {*no cell sky130_fd_sc_hd__dfrtp_1 in *}

tcltest::test referenced_only {dfrtp_1 placed elsewhere but never described} -body {
    sample referenced_only site {inv_1 dfrtp_1 and2_1}
} -returnCodes error -match glob -result {*no cell sky130_fd_sc_hd__dfrtp_1 in *}

tcltest::test no_cells {empty cell list} -body {
    sample two_cells site {}
} -returnCodes error -result {read_template: no cells to sample}

tcltest::test sref_in_cell {hierarchy inside a sampled cell} -body {
    sample sref_in_cell
} -returnCodes error -match glob \
    -result {read_template: sky130_fd_sc_hd__inv_1 in *sref_in_cell.gds places 1 other cells, only flat cells are read}

tcltest::test slanted_edge {polygon edge that is not Manhattan} -body {
    sample diagonal
} -returnCodes error \
    -result {read_template: shape on 67/20 in sky130_fd_sc_hd__inv_1 has an edge that is not horizontal or vertical}

tcltest::test round_path {path with round ends} -body {
    sample round_path
} -returnCodes error \
    -result {read_template: shape on 68/20 in sky130_fd_sc_hd__inv_1 has an edge that is not horizontal or vertical}

tcltest::test li1_rail_gap {rail broken by 1 nm} -body {
    sample li1_gap
} -returnCodes error -result {read_template: inv_1 has no li1 rail across the cell at VGND}

tcltest::test li1_hole {hole in the li1 rail across y = 0} -body {
    sample li1_hole
} -returnCodes error -result {read_template: inv_1 has no li1 rail across the cell at VGND}

tcltest::test li1_hole_off_rail {rail band of inv_1 ends at the bottom of a hole} -body {
    sample li1_hole_off_rail
} -returnCodes error \
    -result {read_template: sampled cells disagree on rail VGND li1: inv_1 {-0.085 0.03}, and2_1 {-0.085 0.085}}

tcltest::test rail_touching {rail ending at y = 0} -body {
    sample rail_touching
} -returnCodes error -result {read_template: inv_1 has no met1 rail across the cell at VGND}

tcltest::test nwell_short {nwell 1 nm short of the right edge} -body {
    sample nwell_short
} -returnCodes error -result {read_template: nwell of inv_1 does not cross the whole cell}

tcltest::test boundary_offset {boundary away from the origin} -body {
    sample boundary_offset
} -returnCodes error -result {read_template: boundary of inv_1 starts at (10, 0), not at the origin}

tcltest::test two_boundaries {second boundary shape} -body {
    sample two_boundaries
} -returnCodes error -result {read_template: inv_1 has 2 boundary shapes, not one}

tcltest::test boundary_not_rectangle {boundary with a corner cut away} -body {
    sample l_boundary
} -returnCodes error -result {read_template: boundary of inv_1 is not a rectangle}

# ----------------------------------------------------------------------------
# Garbled or missing GDS
# ----------------------------------------------------------------------------

proc sample_file {path} {
    global cases
    return [template::sample $path [file join $cases site.tlef] sky130_fd_sc_hd {inv_1 and2_1}]
}

tcltest::test gds_truncated {stream cut inside its last record} -body {
    sample truncated
} -returnCodes error -match glob \
    -result {read_template: KLayout cannot read *truncated.gds: Unexpected end-of-file*}

tcltest::test gds_no_endlib {stream without ENDLIB} -body {
    sample no_endlib
} -returnCodes error -match glob \
    -result {read_template: KLayout cannot read *no_endlib.gds: Unexpected end-of-file*}

tcltest::test gds_no_units {stream without UNITS} -body {
    sample no_units
} -returnCodes error -match glob -result {read_template: *no_units.gds has no UNITS record}

tcltest::test gds_oasis {OASIS file that KLayout reads} -body {
    sample oasis
} -returnCodes error -match glob \
    -result {read_template: *oasis.gds is not a GDS stream (no HEADER record)}

tcltest::test gds_warning {element that KLayout drops with a warning} -body {
    sample degenerate_boundary
} -returnCodes error -match glob \
    -result {read_template: KLayout warns on *degenerate_boundary.gds: *BOUNDARY with less than 3 points ignored*}

tcltest::test gds_missing {GDS file that does not exist} -body {
    sample_file [file join $scratch absent.gds]
} -returnCodes error -match glob -result {read_template: no GDS file *absent.gds}

tcltest::test gds_empty {empty GDS file} -body {
    close [open [file join $scratch empty.gds] w]
    sample_file [file join $scratch empty.gds]
} -returnCodes error -match glob \
    -result {read_template: KLayout cannot read *empty.gds: Stream has unknown format*}

tcltest::test gds_text {text file given as GDS} -body {
    sample_file [file join $cases README]
} -returnCodes error -match glob -result {read_template: KLayout cannot read *README: *}

# ----------------------------------------------------------------------------
# Reader output
# ----------------------------------------------------------------------------

# A stand-in for the Python interpreter that ignores its arguments, prints
# the given listing file and writes the given text to stderr.
proc fake_python {name listing {error ""} {status 0}} {
    global scratch
    set path [file join $scratch python_$name]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    if {$listing ne ""} {
        puts $channel "cat '$listing'"
    }
    if {$error ne ""} {
        set text [open $path.err w]
        puts $text $error
        close $text
        puts $channel "cat '$path.err' >&2"
    }
    puts $channel "exit $status"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

proc sample_with {python} {
    set saved $template::python
    set template::python $python
    set status [catch {sample two_cells} result]
    set template::python $saved
    return -code $status $result
}

proc listing_case {name} {
    global cases
    return [sample_with [fake_python $name [file join $cases $name.listing]]]
}

tcltest::test listing_nominal {listing of both cells written for the test} -body {
    dict get [listing_case listing_nominal] rail VGND met1
} -result {-0.24 0.24}

tcltest::test listing_no_end {listing cut before its end line} -body {
    listing_case listing_no_end
} -returnCodes error -match glob -result {read_template: listing of two_cells.gds ends early}

tcltest::test listing_dbu_zero {database unit of zero} -body {
    listing_case listing_dbu_zero
} -returnCodes error -match glob -result {read_template: line 1 of the listing of two_cells.gds is not a database unit: 'dbu 0'}

tcltest::test listing_dbu_negative {negative database unit} -body {
    listing_case listing_dbu_negative
} -returnCodes error -match glob -result {read_template: line 1 of the listing of two_cells.gds is not a database unit: 'dbu -0.001'}

tcltest::test listing_unparsed {contour without its closing brace} -body {
    listing_case listing_unparsed
} -returnCodes error -match glob -result {read_template: line 4 of the listing of two_cells.gds is not understood: *}

tcltest::test listing_shape_first {shape before any cell line} -body {
    listing_case listing_shape_first
} -returnCodes error -match glob -result {read_template: line 2 of the listing of two_cells.gds is not understood: *}

tcltest::test listing_unasked {cell that was not asked for} -body {
    listing_case listing_unasked
} -returnCodes error -match glob \
    -result {read_template: line 2 of the listing of two_cells.gds names cell sky130_fd_sc_hd__dfrtp_1, unasked or twice}

tcltest::test listing_twice {cell listed twice} -body {
    listing_case listing_twice
} -returnCodes error -match glob \
    -result {read_template: line 13 of the listing of two_cells.gds names cell sky130_fd_sc_hd__inv_1, unasked or twice}

tcltest::test listing_short_contour {contour of two points} -body {
    listing_case listing_short_contour
} -returnCodes error -result {read_template: shape on 67/20 in sky130_fd_sc_hd__inv_1 has a contour of 4 numbers}

tcltest::test listing_fraction {coordinate that is not whole} -body {
    listing_case listing_fraction
} -returnCodes error -result {read_template: shape on 67/20 in sky130_fd_sc_hd__inv_1 has a coordinate '1.5'}

tcltest::test listing_stderr {listing with text on stderr and exit 0} -body {
    sample_with [fake_python stderr [file join $cases listing_nominal.listing] "Warning: late"]
} -returnCodes error -match glob -result {read_template: read_gds.py failed under *python_stderr: Warning: late}

tcltest::test reader_crash {reader that stops with a traceback} -body {
    sample_with [fake_python crash "" "ModuleNotFoundError: No module named 'klayout'" 1]
} -returnCodes error -match glob \
    -result {read_template: read_gds.py failed under *python_crash: ModuleNotFoundError: No module named 'klayout'}

tcltest::test reader_own_message {reader refusal passed on as it is} -body {
    sample_with [fake_python refusal "" "read_gds: some refusal" 1]
} -returnCodes error -result {read_template: some refusal}

tcltest::test python_missing {interpreter that does not exist} -body {
    sample_with [file join $scratch nopython]
} -returnCodes error -match glob -result {read_template: cannot run *nopython: *}

tcltest::test reader_missing {GDS reader script absent} -body {
    set saved $template::reader
    set template::reader [file join $scratch read_gds.py]
    set status [catch {sample two_cells} result]
    set template::reader $saved
    list $status $result
} -match glob -result {1 {read_template: no GDS reader *read_gds.py}}

# ----------------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------------

tcltest::test site_read {site size} -body {
    template::read_site [file join $cases site.tlef] unithd
} -result {0.46 2.72}

tcltest::test site_missing {no SITE unithd} -body {
    sample two_cells site_missing
} -returnCodes error -match glob -result {*defines SITE unithd 0 times}

tcltest::test site_twice {SITE unithd defined twice} -body {
    sample two_cells site_twice
} -returnCodes error -match glob -result {*defines SITE unithd 2 times}

tcltest::test site_garbled {SIZE height not a number} -body {
    sample two_cells site_garbled
} -returnCodes error -match glob -result {*has no readable SIZE (found '0.46 BY 2.7x2 ;')}

tcltest::test site_no_by {SIZE without BY} -body {
    sample two_cells site_no_by
} -returnCodes error -match glob -result {*has no readable SIZE*}

tcltest::test site_no_end {SITE block without its END} -body {
    sample two_cells site_no_end
} -returnCodes error -match glob -result {*SITE unithd of * has no END unithd}

tcltest::test site_tall {site 1 nm taller than the cells} -body {
    sample two_cells site_tall
} -returnCodes error -match glob -result {*inv_1 is 2.72 um high, the site unithd is 2.721 um}

tcltest::test site_wide {site 1 nm wider} -body {
    sample two_cells site_wide
} -returnCodes error -match glob -result {*inv_1 is 1.38 um wide, not a whole number of 0.461 um sites}

tcltest::test site_off_grid {site width off the 1 nm grid} -body {
    sample two_cells site_off_grid
} -returnCodes error -match glob -result {*site width 0.2305 um is off the database grid*}

tcltest::test site_narrow {smallest positive site width is read} -body {
    template::read_site [file join $cases site_narrow.tlef] unithd
} -result {0.001 2.72}

tcltest::test site_zero_width {SIZE width of zero} -body {
    sample two_cells site_zero_width
} -returnCodes error -match glob -result {*has no readable SIZE (found '0 BY 2.72 ;')}

tcltest::test site_negative_height {SIZE height below zero} -body {
    sample two_cells site_negative_height
} -returnCodes error -match glob -result {*has no readable SIZE (found '0.46 BY -2.72 ;')}

tcltest::test tlef_missing {technology LEF that does not exist} -body {
    sample two_cells absent
} -returnCodes error -match glob -result {read_template: no technology LEF *absent.tlef}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# An empty value removes the variable for this run only. Elements of env are
# changed one by one, because unsetting the whole array would cut it off
# from the process environment.
proc run_reader {arguments {environment {}}} {
    global tclsh reader env
    set saved {}
    foreach {name value} $environment {
        lappend saved $name [expr {[info exists env($name)] ? [list $env($name)] : {}}]
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set status [catch {exec $tclsh $reader {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach {name value} $saved {
        if {[llength $value] == 0} {
            unset -nocomplain env($name)
        } else {
            set env($name) [lindex $value 0]
        }
    }
    return [list $status $output]
}

tcltest::test cli_case_output {writes the rules of a case layout} -body {
    set output [file join $scratch case_rules.tcl]
    lassign [run_reader [list -gds [case_gds two_cells] -techlef [file join $cases site.tlef] \
                             -cells {inv_1 and2_1} -output $output]] status message
    namespace eval gums {}
    source $output
    list $status [list {*}[gums::rule layer nwell]] [list {*}[gums::rule rail VPWR met1]]
} -result {0 {gds {64 20} left -0.19 right 0.19 bottom 1.305 top 2.91} {bottom 2.48 top 2.96}}

tcltest::test cli_failure_keeps_output {failed run leaves the old file} -body {
    set output [file join $scratch kept_rules.tcl]
    set channel [open $output w]
    puts $channel "old"
    close $channel
    lassign [run_reader [list -gds [case_gds psdm_low_first] -techlef [file join $cases site.tlef] \
                             -cells {inv_1 and2_1} -output $output]] status message
    set channel [open $output r]
    set kept [read -nonewline $channel]
    close $channel
    list $status $kept [llength [glob -nocomplain -directory $scratch kept_rules.tcl.*]]
} -result {1 old 0}

tcltest::test cli_python {-python naming an interpreter that does not exist} -body {
    run_reader [list -gds [case_gds two_cells] -techlef [file join $cases site.tlef] \
                    -cells {inv_1 and2_1} -python [file join $scratch nopython] \
                    -output [file join $scratch python_rules.tcl]]
} -match glob -result {1 {read_template: cannot run *nopython: *}}

tcltest::test cli_nokit {unknown kit name} -body {
    run_reader [list -pdk nokit -output [file join $scratch nokit.tcl]]
} -match glob -result {1 {read_template: no library sky130_fd_sc_hd of kit nokit under *}}

tcltest::test cli_no_pdk_root {PDK_ROOT unset} -body {
    run_reader [list -output [file join $scratch noroot.tcl]] {PDK_ROOT ""}
} -result {1 {read_template: PDK_ROOT is not set and no -root was given}}

tcltest::test cli_unknown_option {unknown option} -body {
    run_reader [list -gdss x]
} -match glob -result {1 {read_template: unknown option '-gdss'*}}

tcltest::test cli_odd_arguments {option without a value} -body {
    run_reader [list -output]
} -match glob -result {1 {read_template: odd argument list*}}

# ----------------------------------------------------------------------------
# Installed kit
# ----------------------------------------------------------------------------

# The kit is read once. A failure here is kept and shown by each test below.
set kit_output [file join $scratch kit_rules.tcl]
set kit_run [run_reader [list -output $kit_output]]

proc kit_rules {} {
    global kit_run kit_output
    if {[lindex $kit_run 0] != 0} {
        error "reader failed on the kit: [lindex $kit_run 1]"
    }
    namespace eval gums {}
    source $kit_output
    return $gums::rules
}

tcltest::test kit_committed {gums/rules.tcl is what the reader writes today} -body {
    kit_rules
    set channel [open $kit_output r]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root gums rules.tcl] r]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

tcltest::test kit_row_figures {height, site and met1 rails of the row template} -body {
    set rules [kit_rules]
    set vgnd [dict get $rules rail VGND met1]
    set vpwr [dict get $rules rail VPWR met1]
    list [dict get $rules site] [dict get $rules site_width] [dict get $rules cell_height] \
        [format %.3f [expr {[dict get $vgnd top] - [dict get $vgnd bottom]}]] \
        [format %.3f [expr {([dict get $vgnd top] + [dict get $vgnd bottom]) / 2}]] \
        [format %.3f [expr {[dict get $vpwr top] - [dict get $vpwr bottom]}]] \
        [format %.3f [expr {([dict get $vpwr top] + [dict get $vpwr bottom]) / 2}]]
} -result {unithd 0.46 2.72 0.480 0.000 0.480 2.720}

tcltest::test kit_marker {areaid.standardc covers exactly the boundary} -body {
    list {*}[dict get [kit_rules] layer areaid.standardc]
} -result {gds {81 4} left 0 right 0 bottom 0 top 2.72}

# The .mag views are text that Magic writes apart from the GDS, in units of
# 0.005 um (magscale 1 2).
proc mag_rectangles {cell layer} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag \
                  sky130_fd_sc_hd__$cell.mag]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$path is not at magscale 1 2"
    }
    set current ""
    set rectangles {}
    set width ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rectangles [list $x1 $y1 $x2 $y2]
        }
        regexp {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $line -> width
    }
    if {$width eq "" || [llength $rectangles] == 0} {
        error "$path has no FIXED_BBOX or no $layer"
    }
    return [list $width $rectangles]
}

proc mag_um {value} {
    set text [format %.3f [expr {$value * 0.005}]]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "-0" ? "0" : $text}]
}

tcltest::test kit_against_mag {nwell and met1 rails of each cell agree with its .mag} -body {
    set rules [kit_rules]
    set problems {}
    foreach cell {inv_1 dfrtp_1 and2_1} {
        lassign [mag_rectangles $cell nwell] width rectangles
        set left [lindex [lsort -integer [lmap r $rectangles {lindex $r 0}]] 0]
        set bottom [lindex [lsort -integer [lmap r $rectangles {lindex $r 1}]] 0]
        set right [lindex [lsort -integer [lmap r $rectangles {lindex $r 2}]] end]
        set top [lindex [lsort -integer [lmap r $rectangles {lindex $r 3}]] end]
        set seen [list left [mag_um $left] right [mag_um [expr {$right - $width}]] \
                      bottom [mag_um $bottom] top [mag_um $top]]
        set nwell [dict get $rules layer nwell]
        foreach key {left right bottom top} {
            if {[dict get $seen $key] != [dict get $nwell $key]} {
                lappend problems "$cell nwell $key [dict get $seen $key]"
            }
        }

        # met1 rows that run the whole width form the rails
        lassign [mag_rectangles $cell metal1] width rectangles
        set half [expr {544 / 2}]
        foreach rail {VGND VPWR} {
            set ys {}
            foreach rectangle $rectangles {
                lassign $rectangle x1 y1 x2 y2
                if {$x1 == 0 && $x2 == $width && (($rail eq "VGND") == ($y2 < $half))} {
                    lappend ys $y1 $y2
                }
            }
            set ys [lsort -integer $ys]
            set seen [list bottom [mag_um [lindex $ys 0]] top [mag_um [lindex $ys end]]]
            set expected [dict get $rules rail $rail met1]
            foreach key {bottom top} {
                if {[dict get $seen $key] != [dict get $expected $key]} {
                    lappend problems "$cell $rail met1 $key [dict get $seen $key]"
                }
            }
        }
    }
    set problems
} -result {}

tcltest::test kit_rule_lookup {committed rules through gums::rule} -body {
    namespace eval gums {}
    source [file join $root gums rules.tcl]
    list [gums::rule cell_height] [gums::rule layer psdm bottom] [gums::rule rail VGND li1 top]
} -result {2.72 1.355 0.085}

tcltest::test kit_rule_unknown {unknown rule name} -body {
    namespace eval gums {}
    source [file join $root gums rules.tcl]
    gums::rule layer pwell
} -returnCodes error -result {gums: no template rule 'layer pwell'}

file delete -force $scratch
tcltest::cleanupTests
