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

proc record {type datatype {body ""}} {
    if {[string length $body] % 2 != 0} {
        append body \0
    }
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $datatype]$body
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign 0
    if {$value < 0} {
        set sign 128
        set value [expr {-$value}]
    }
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * pow(2, 56)))}]
    return [binary format c [expr {$sign | ($exponent + 64)}]][string range [binary format W $mantissa] 1 end]
}

proc layer_records {spec} {
    if {![regexp {^(\d+)/(\d+)$} $spec -> layer datatype]} {
        error "case: bad layer '$spec'"
    }
    return [record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]]
}

proc xy_record {numbers} {
    foreach number $numbers {
        if {![string is integer -strict $number]} {
            error "case: bad coordinate '$number'"
        }
    }
    return [record 16 3 [binary format I* $numbers]]
}

# Returns {bytes endlib truncate}
proc case_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set bytes ""
    set endlib 1
    set truncate 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set arguments [lrange $words 1 end]
        switch -- [lindex $words 0] {
            units {
                lassign $arguments user metres
                append bytes [record 3 5 [real8 $user][real8 $metres]]
            }
            cell {
                append bytes [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
                append bytes [record 6 6 [lindex $arguments 0]]
            }
            end {
                append bytes [record 7 0]
            }
            rect {
                lassign $arguments layer x1 y1 x2 y2
                append bytes [record 8 0] [layer_records $layer] \
                    [xy_record [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] [record 17 0]
            }
            polygon {
                append bytes [record 8 0] [layer_records [lindex $arguments 0]] \
                    [xy_record [lrange $arguments 1 end]] [record 17 0]
            }
            path {
                lassign $arguments layer width type
                append bytes [record 9 0] [layer_records $layer]
                if {$type ne "-"} {
                    append bytes [record 33 2 [binary format S $type]]
                }
                append bytes [record 15 3 [binary format I $width]] \
                    [xy_record [lrange $arguments 3 end]] [record 17 0]
            }
            sref {
                lassign $arguments name x y
                append bytes [record 10 0] [record 18 6 $name] [xy_record [list $x $y]] [record 17 0]
            }
            text {
                lassign $arguments layer x y string
                regexp {^(\d+)/(\d+)$} $layer -> number type
                append bytes [record 12 0] [record 13 2 [binary format S $number]] \
                    [record 22 2 [binary format S $type]] [xy_record [list $x $y]] \
                    [record 25 6 $string] [record 17 0]
            }
            raw {
                set hex [join $arguments ""]
                if {![regexp {^([0-9a-fA-F]{2})*$} $hex]} {
                    error "case: bad hex '$hex'"
                }
                append bytes [binary format H* $hex]
            }
            include {
                lassign [case_lines [file join [file dirname $path] [lindex $arguments 0]]] \
                    included included_endlib included_truncate
                append bytes $included
            }
            noendlib {
                set endlib 0
            }
            truncate {
                set truncate [lindex $arguments 0]
            }
            default {
                error "case: [file tail $path]: unknown line '$line'"
            }
        }
    }
    return [list $bytes $endlib $truncate]
}

# Writes the case as a GDS file in the scratch folder and returns its path.
proc case_gds {name} {
    global cases scratch
    lassign [case_lines [file join $cases $name.txt]] body endlib truncate
    set bytes [record 0 2 [binary format S 600]]
    append bytes [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]] [record 2 6 CASES]
    append bytes $body
    if {$endlib} {
        append bytes [record 4 0]
    }
    if {$truncate > 0} {
        set bytes [string range $bytes 0 end-$truncate]
    }
    set path [file join $scratch $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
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
} -returnCodes error -match glob -result {*no structure sky130_fd_sc_hd__dfrtp_1 in *}

tcltest::test no_cells {empty cell list} -body {
    sample two_cells site {}
} -returnCodes error -result {read_template: no cells to sample}

tcltest::test sref_in_cell {hierarchy inside a sampled cell} -body {
    sample sref_in_cell
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1 in * holds a SREF element*}

tcltest::test slanted_edge {polygon edge that is not Manhattan} -body {
    sample diagonal
} -returnCodes error -match glob -result {*boundary on 67/20 in sky130_fd_sc_hd__inv_1 has an edge that is not*}

tcltest::test open_polygon {polygon whose last point is not its first} -body {
    sample open_polygon
} -returnCodes error -match glob -result {*boundary on 67/20 in sky130_fd_sc_hd__inv_1 is not closed}

tcltest::test round_path {path with round ends} -body {
    sample round_path
} -returnCodes error -match glob -result {*path on 68/20 in sky130_fd_sc_hd__inv_1 has path type 1*}

tcltest::test li1_rail_gap {rail broken by 1 nm} -body {
    sample li1_gap
} -returnCodes error -result {read_template: inv_1 has no li1 rail across the cell at VGND}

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

tcltest::test gds_truncated {stream cut inside its last record} -body {
    sample truncated
} -returnCodes error -match glob -result {*ends inside a record*}

tcltest::test gds_short_record {record length below 4} -body {
    sample short_record
} -returnCodes error -match glob -result {*GDS record of length 2 at byte *}

tcltest::test gds_odd_record {record of odd length} -body {
    sample odd_record
} -returnCodes error -match glob -result {*GDS record of length 5 at byte *}

tcltest::test gds_no_endlib {stream without ENDLIB} -body {
    sample no_endlib
} -returnCodes error -match glob -result {*has no ENDLIB record}

tcltest::test gds_no_units {structures before any UNITS} -body {
    sample no_units
} -returnCodes error -match glob -result {*structure sky130_fd_sc_hd__inv_1 of * comes before UNITS}

tcltest::test gds_duplicate {structure defined twice} -body {
    sample duplicate_cell
} -returnCodes error -match glob -result {*structure sky130_fd_sc_hd__inv_1 appears twice*}

tcltest::test gds_xy_odd {XY record of three numbers} -body {
    sample xy_odd
} -returnCodes error -match glob -result {*XY record of sky130_fd_sc_hd__inv_1 has an odd length}

tcltest::test gds_no_layer {boundary without LAYER} -body {
    sample no_layer
} -returnCodes error -match glob -result {*boundary in sky130_fd_sc_hd__inv_1 of * lacks a layer*}

tcltest::test gds_missing {GDS file that does not exist} -body {
    template::sample [file join $scratch absent.gds] [file join $cases site.tlef] \
        sky130_fd_sc_hd {inv_1 and2_1}
} -returnCodes error -match glob -result {read_template: no GDS file *absent.gds}

tcltest::test gds_empty {empty GDS file} -body {
    close [open [file join $scratch empty.gds] w]
    template::sample [file join $scratch empty.gds] [file join $cases site.tlef] \
        sky130_fd_sc_hd {inv_1 and2_1}
} -returnCodes error -match glob -result {*has no ENDLIB record}

tcltest::test gds_text {text file given as GDS} -body {
    template::sample [file join $cases README] [file join $cases site.tlef] \
        sky130_fd_sc_hd {inv_1 and2_1}
} -returnCodes error -match glob -result {read_template: *}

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
