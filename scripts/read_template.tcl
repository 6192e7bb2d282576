#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# read_template.tcl    Row template from the kit's own cells
# ----------------------------------------------------------------------------

namespace eval template {
    variable usage "usage: tclsh scripts/read_template.tcl ?-root PDK_ROOT? ?-pdk NAME?\
        ?-library NAME? ?-cells LIST? ?-gds FILE? ?-techlef FILE? ?-output FILE?"

    variable site unithd

    # GDS layer and datatype of every layer that is read
    variable gds_layers {
        boundary          {236 0}
        areaid.standardc  {81 4}
        nwell             {64 20}
        hvtp              {78 44}
        nsdm              {93 44}
        psdm              {94 20}
        li1               {67 20}
        met1              {68 20}
    }
    variable layer_names {areaid.standardc nwell hvtp nsdm psdm}
    variable rail_layers {met1 li1}
}

proc template::fail {message} {
    return -code error -errorcode {TEMPLATE} "read_template: $message"
}

# ----------------------------------------------------------------------------
# GDS stream
# ----------------------------------------------------------------------------

# Excess-64, base-16 real of the UNITS record
proc template::real8 {bytes} {
    binary scan $bytes cu first
    binary scan $bytes Wu whole
    set mantissa [expr {$whole & 0x00ffffffffffffff}]
    set exponent [expr {($first & 0x7f) - 64}]
    set value [expr {$mantissa / pow(2, 56) * pow(16, $exponent)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc template::xy_points {body structure} {
    if {[string length $body] % 8 != 0} {
        template::fail "XY record of $structure has an odd length"
    }
    binary scan $body I* values
    return $values
}

# Returns a dict: um (micrometres per database unit) and cells, which maps
# each wanted structure to a list of {layer datatype polygon}. Paths are
# turned into rectangles. Only the wanted structures are decoded.
proc template::read_gds {path wanted} {
    if {![file isfile $path]} {
        template::fail "no GDS file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set um ""
    set cells [dict create]
    set structure ""
    set element ""
    set ended 0
    set first 1

    while {$position < $size} {
        if {$position + 4 > $size} {
            template::fail "GDS file $path ends inside a record header"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $length % 2 != 0} {
            template::fail "GDS record of length $length at byte $position of $path"
        }
        if {$position + $length > $size} {
            template::fail "GDS file $path ends inside a record at byte $position"
        }
        if {$first && $type != 0} {
            template::fail "$path is not a GDS stream (no HEADER record)"
        }
        set first 0
        set keep [expr {$structure ne "" && $structure in $wanted}]
        set from [expr {$position + 4}]
        set to [expr {$position + $length - 1}]

        switch -- $type {
            3 {
                if {$length != 20} {
                    template::fail "UNITS record of $path has length $length"
                }
                set metres [template::real8 [string range $data $from+8 $to]]
                if {$metres <= 0} {
                    template::fail "database unit $metres m of $path is not positive"
                }
                set um [expr {$metres * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            5 {
                if {$structure ne ""} {
                    template::fail "structure $structure of $path has no ENDSTR"
                }
                set structure "\0"
            }
            6 {
                set structure [string trimright [string range $data $from $to] "\0"]
                if {$structure in $wanted} {
                    if {$um eq ""} {
                        template::fail "structure $structure of $path comes before UNITS"
                    }
                    if {[dict exists $cells $structure]} {
                        template::fail "structure $structure appears twice in $path"
                    }
                    dict set cells $structure {}
                }
            }
            7 {
                if {$element ne ""} {
                    template::fail "element in $structure of $path has no ENDEL"
                }
                set structure ""
            }
            8 - 9 - 12 {
                set element [dict get {8 boundary 9 path 12 text} $type]
                set layer ""
                set layer_datatype ""
                set width ""
                set pathtype 0
                set points ""
            }
            10 - 11 - 21 - 45 {
                if {$keep} {
                    set kind [dict get {10 SREF 11 AREF 21 NODE 45 BOX} $type]
                    template::fail "$structure in $path holds a $kind element, only flat\
                        boundaries and paths are read"
                }
                set element other
            }
            13 - 14 {
                if {$keep} {
                    binary scan $data @${from}S value
                    if {$type == 13} { set layer $value } else { set layer_datatype $value }
                }
            }
            15 {
                if {$keep} {
                    binary scan $data @${from}I value
                    set width [expr {abs($value)}]
                }
            }
            33 {
                if {$keep} {
                    binary scan $data @${from}S pathtype
                }
            }
            16 {
                if {$keep} {
                    set points [template::xy_points [string range $data $from $to] $structure]
                }
            }
            17 {
                if {$keep && $element in {boundary path}} {
                    if {$layer eq "" || $layer_datatype eq "" || $points eq ""} {
                        template::fail "$element in $structure of $path lacks a layer,\
                            datatype or XY record"
                    }
                    set where "$element on $layer/$layer_datatype in $structure"
                    if {$element eq "boundary"} {
                        set shapes [list [template::boundary_polygon $points $where]]
                    } else {
                        if {$width eq ""} {
                            template::fail "$where has no WIDTH"
                        }
                        set shapes [template::path_rectangles $points $width $pathtype $where]
                    }
                    foreach shape $shapes {
                        dict lappend cells $structure [list $layer $layer_datatype $shape]
                    }
                }
                set element ""
            }
        }
        incr position $length
    }

    if {!$ended} {
        template::fail "GDS file $path has no ENDLIB record"
    }
    if {$um eq ""} {
        template::fail "GDS file $path has no UNITS record"
    }
    foreach name $wanted {
        if {![dict exists $cells $name]} {
            template::fail "no structure $name in $path"
        }
    }
    return [dict create um $um cells $cells]
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

# A polygon is a flat list x0 y0 x1 y1 ... without the closing point.
proc template::boundary_polygon {points where} {
    set count [expr {[llength $points] / 2}]
    if {$count < 5} {
        template::fail "$where has $count points, a closed polygon needs at least 5"
    }
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        template::fail "$where is not closed"
    }
    set polygon [lrange $points 0 end-2]
    set previous [lrange $polygon end-1 end]
    foreach {x y} $polygon {
        lassign $previous px py
        if {$x != $px && $y != $py} {
            template::fail "$where has an edge that is not horizontal or vertical"
        }
        set previous [list $x $y]
    }
    return $polygon
}

# Flush ends (type 0) stop at the end points and square ends (type 2) run
# on by half the width. Every inner joint is filled by running both of its
# segments on by half the width.
proc template::path_rectangles {points width pathtype where} {
    if {$pathtype ni {0 2}} {
        template::fail "$where has path type $pathtype, only 0 and 2 are read"
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        template::fail "$where has fewer than two points"
    }
    set half [expr {$width / 2.0}]
    set rectangles {}
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] ax ay bx by
        set start [expr {$index > 0 || $pathtype == 2 ? $half : 0}]
        set end [expr {$index < $count - 2 || $pathtype == 2 ? $half : 0}]
        if {$ax == $bx && $ay == $by} {
            template::fail "$where has a segment of zero length"
        } elseif {$ay == $by} {
            set sign [expr {$bx > $ax ? 1 : -1}]
            set x1 [expr {$ax - $sign * $start}]
            set x2 [expr {$bx + $sign * $end}]
            set y1 [expr {$ay - $half}]
            set y2 [expr {$ay + $half}]
        } elseif {$ax == $bx} {
            set sign [expr {$by > $ay ? 1 : -1}]
            set y1 [expr {$ay - $sign * $start}]
            set y2 [expr {$by + $sign * $end}]
            set x1 [expr {$ax - $half}]
            set x2 [expr {$ax + $half}]
        } else {
            template::fail "$where has a segment that is not horizontal or vertical"
        }
        lappend rectangles [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
    }
    return $rectangles
}

proc template::layer_polygons {shapes layer_name} {
    variable gds_layers
    lassign [dict get $gds_layers $layer_name] layer datatype
    set polygons {}
    foreach shape $shapes {
        lassign $shape shape_layer shape_datatype polygon
        if {$shape_layer == $layer && $shape_datatype == $datatype} {
            lappend polygons $polygon
        }
    }
    return $polygons
}

proc template::extent {polygons} {
    set xs {}
    set ys {}
    foreach polygon $polygons {
        foreach {x y} $polygon {
            lappend xs $x
            lappend ys $y
        }
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# Intervals where the line at height y runs inside the polygons (even-odd
# rule on each polygon), y being off every vertex height
proc template::crossings {polygons y} {
    set intervals {}
    foreach polygon $polygons {
        set xs {}
        set previous [lrange $polygon end-1 end]
        foreach {x vertex_y} $polygon {
            lassign $previous px py
            if {$x == $px && ($py < $y) != ($vertex_y < $y)} {
                lappend xs $x
            }
            set previous [list $x $vertex_y]
        }
        foreach {left right} [lsort -real $xs] {
            lappend intervals [list $left $right]
        }
    }
    return $intervals
}

proc template::covers {polygons y left right} {
    set reach $left
    foreach interval [lsort -real -index 0 [template::crossings $polygons $y]] {
        lassign $interval from to
        if {$from > $reach} {
            break
        }
        if {$to > $reach} {
            set reach $to
        }
    }
    return [expr {$reach >= $right}]
}

# Horizontal bands that cover the whole span from left to right, as a list
# of {bottom top}, merged where they touch
proc template::full_bands {polygons left right} {
    set heights {}
    foreach polygon $polygons {
        foreach {x y} $polygon {
            lappend heights $y
        }
    }
    set heights [lsort -real -unique $heights]
    set bands {}
    for {set index 0} {$index < [llength $heights] - 1} {incr index} {
        set bottom [lindex $heights $index]
        set top [lindex $heights $index+1]
        if {![template::covers $polygons [expr {($bottom + $top) / 2.0}] $left $right]} {
            continue
        }
        if {[llength $bands] > 0 && [lindex $bands end 1] == $bottom} {
            lset bands end 1 $top
        } else {
            lappend bands [list $bottom $top]
        }
    }
    return $bands
}

# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

# Returns a dict of the cell's template values in database units: width,
# height, rail {VGND|VPWR} {met1|li1} {bottom top}, and layer NAME
# {left right bottom top} with left and right taken from the cell edges.
proc template::measure_cell {name shapes} {
    variable layer_names
    variable rail_layers

    set boundaries [template::layer_polygons $shapes boundary]
    if {[llength $boundaries] != 1} {
        template::fail "$name has [llength $boundaries] boundary shapes, not one"
    }
    set boundary [lindex $boundaries 0]
    lassign [template::extent [list $boundary]] x1 y1 x2 y2
    if {[llength $boundary] != 8
        || [template::full_bands [list $boundary] $x1 $x2] ne [list [list $y1 $y2]]} {
        template::fail "boundary of $name is not a rectangle"
    }
    if {$x1 != 0 || $y1 != 0} {
        template::fail "boundary of $name starts at ($x1, $y1), not at the origin"
    }
    set width $x2
    set height $y2
    set result [dict create width $width height $height]

    foreach layer $rail_layers {
        set bands [template::full_bands [template::layer_polygons $shapes $layer] 0 $width]
        foreach rail {VGND VPWR} centre [list 0 $height] {
            set found ""
            foreach band $bands {
                lassign $band bottom top
                if {$bottom < $centre && $centre < $top} {
                    set found $band
                }
            }
            if {$found eq ""} {
                template::fail "$name has no $layer rail across the cell at $rail"
            }
            dict set result rail $rail $layer $found
        }
    }

    # The kit notches implants inside a cell (dfrtp_1 starts its psdm higher
    # at the left edge than at the right), so each layer is described by its
    # extent and only asked to cross the whole cell somewhere.
    foreach layer $layer_names {
        set polygons [template::layer_polygons $shapes $layer]
        if {[llength $polygons] == 0} {
            template::fail "$name has no $layer"
        }
        if {[llength [template::full_bands $polygons 0 $width]] == 0} {
            template::fail "$layer of $name does not cross the whole cell"
        }
        lassign [template::extent $polygons] left bottom right top
        dict set result layer $layer [list $left [expr {$right - $width}] $bottom $top]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------------

# Returns {width height} of the site, in um
proc template::read_site {path site} {
    if {![file isfile $path]} {
        template::fail "no technology LEF $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tokens {}
    foreach line [split $text \n] {
        regsub {#.*$} $line {} line
        lappend tokens {*}[regexp -all -inline {\S+} $line]
    }

    set size ""
    set count 0
    for {set index 0} {$index < [llength $tokens] - 1} {incr index} {
        if {[lindex $tokens $index] ne "SITE" || [lindex $tokens $index+1] ne $site} {
            continue
        }
        incr count
        for {set inner [expr {$index + 2}]} {$inner < [llength $tokens]} {incr inner} {
            set token [lindex $tokens $inner]
            if {$token eq "END"} {
                break
            }
            if {$token eq "SIZE"} {
                set size [lrange $tokens $inner+1 $inner+4]
            }
        }
        if {[lindex $tokens $inner] ne "END" || [lindex $tokens $inner+1] ne $site} {
            template::fail "SITE $site of $path has no END $site"
        }
    }
    if {$count != 1} {
        template::fail "$path defines SITE $site $count times"
    }
    lassign $size width by height semicolon
    if {$by ne "BY" || $semicolon ne ";"
        || ![string is double -strict $width] || ![string is double -strict $height]
        || $width <= 0 || $height <= 0} {
        template::fail "SITE $site of $path has no readable SIZE (found '[join $size]')"
    }
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

proc template::to_units {value um what} {
    set scaled [expr {$value / $um}]
    set units [expr {round($scaled)}]
    if {abs($scaled - $units) > 1e-6} {
        template::fail "$what $value um is off the database grid of $um um"
    }
    return $units
}

proc template::to_um {units um} {
    set text [format %.6f [expr {$units * $um}]]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "-0" ? "0" : $text}]
}

# Returns a dict in um: site, site_width, cell_height, rail and layer as in
# measure_cell. Fails where the sampled cells disagree with each other or
# with the site.
proc template::sample {gds_path techlef_path library cells} {
    variable site
    variable layer_names
    variable rail_layers

    if {[llength $cells] < 1} {
        template::fail "no cells to sample"
    }
    set names {}
    foreach cell $cells {
        lappend names ${library}__$cell
    }
    lassign [template::read_site $techlef_path $site] site_width site_height
    set stream [template::read_gds $gds_path $names]
    set um [dict get $stream um]
    set site_units [template::to_units $site_width $um "site width"]
    set height_units [template::to_units $site_height $um "site height"]

    set measured [dict create]
    foreach cell $cells name $names {
        set values [template::measure_cell $cell [dict get $stream cells $name]]
        set width [dict get $values width]
        if {$width <= 0 || $width % $site_units != 0} {
            template::fail "$cell is [template::to_um $width $um] um wide, not a whole\
                number of $site_width um sites"
        }
        if {[dict get $values height] != $height_units} {
            template::fail "$cell is [template::to_um [dict get $values height] $um] um\
                high, the site $site is $site_height um"
        }
        dict set measured $cell $values
    }

    # Agreement
    set keys {}
    foreach rail {VGND VPWR} {
        foreach layer $rail_layers {
            lappend keys [list rail $rail $layer]
        }
    }
    foreach layer $layer_names {
        lappend keys [list layer $layer]
    }
    set problems {}
    foreach key $keys {
        set reference [dict get $measured [lindex $cells 0] {*}$key]
        set differs 0
        set listing {}
        foreach cell $cells {
            set value [dict get $measured $cell {*}$key]
            foreach number $value expected $reference {
                if {$number != $expected} {
                    set differs 1
                }
            }
            set shown {}
            foreach number $value {
                lappend shown [template::to_um $number $um]
            }
            lappend listing "$cell {$shown}"
        }
        if {$differs} {
            lappend problems "[join $key { }]: [join $listing {, }]"
        }
    }
    if {[llength $problems] > 0} {
        template::fail "sampled cells disagree on [join $problems {; }]"
    }

    set values [dict get $measured [lindex $cells 0]]
    set result [dict create site $site \
                    site_width [template::to_um $site_units $um] \
                    cell_height [template::to_um $height_units $um]]
    foreach key $keys {
        set converted {}
        foreach number [dict get $values {*}$key] {
            lappend converted [template::to_um $number $um]
        }
        dict set result {*}$key $converted
    }
    return $result
}

# ----------------------------------------------------------------------------
# gums/rules.tcl
# ----------------------------------------------------------------------------

proc template::rules_text {rules pdk library cells} {
    variable gds_layers
    variable layer_names
    variable rail_layers

    set rule [string repeat - 76]
    set lines [list "# $rule" \
        "# rules.tcl    Row template of $library, in um" \
        "# $rule" \
        "# Generated by scripts/read_template.tcl from the $pdk cells" \
        "# [join $cells {, }] of $library. Rerun the script instead of editing." \
        "" \
        "namespace eval gums \{" \
        "    variable rules \[dict create\]" \
        "" \
        "    # Site and height"]
    foreach key {site site_width cell_height} {
        lappend lines [format "    dict set rules %-26s %s" $key [dict get $rules $key]]
    }

    lappend lines "" \
        "    # Rails, bottom and top of the band that crosses the whole cell"
    foreach rail {VGND VPWR} {
        foreach layer $rail_layers {
            lassign [dict get $rules rail $rail $layer] bottom top
            lappend lines [format "    dict set rules %-26s {bottom %-7s top %s}" \
                               "rail $rail $layer" $bottom $top]
        }
    }

    lappend lines "" \
        "    # Layers, left and right measured from the cell edges"
    foreach layer $layer_names {
        lassign [dict get $rules layer $layer] left right bottom top
        lappend lines [format "    dict set rules %-26s {gds %-7s left %-6s right %-6s bottom %-7s top %s}" \
                           "layer $layer" "{[dict get $gds_layers $layer]}" \
                           $left $right $bottom $top]
    }
    lappend lines "\}" "" \
        "proc gums::rule {args} \{" \
        "    variable rules" \
        "    if {!\[dict exists \$rules {*}\$args\]} \{" \
        "        error \"gums: no template rule '\$args'\"" \
        "    \}" \
        "    return \[dict get \$rules {*}\$args\]" \
        "\}"
    return [join $lines \n]\n
}

# The file is written under a temporary name and renamed, so a failed run
# leaves the previous rules in place.
proc template::write_rules {path text} {
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc template::main {arguments} {
    variable usage
    set root [file dirname [file dirname [file normalize [info script]]]]
    set options [dict create -root "" -pdk sky130A -library sky130_fd_sc_hd \
                     -cells {inv_1 dfrtp_1 and2_1} -gds "" -techlef "" \
                     -output [file join $root gums rules.tcl]]
    if {[info exists ::env(PDK_ROOT)]} {
        dict set options -root $::env(PDK_ROOT)
    }
    if {[llength $arguments] % 2 != 0} {
        template::fail "odd argument list\n$usage"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            template::fail "unknown option '$option'\n$usage"
        }
        dict set options $option $value
    }

    set pdk [dict get $options -pdk]
    set library [dict get $options -library]
    set reference [file join [dict get $options -root] $pdk libs.ref $library]
    if {[dict get $options -gds] eq "" || [dict get $options -techlef] eq ""} {
        if {[dict get $options -root] eq ""} {
            template::fail "PDK_ROOT is not set and no -root was given"
        }
        if {![file isdirectory $reference]} {
            template::fail "no library $library of kit $pdk under [dict get $options -root]"
        }
    }
    set gds [dict get $options -gds]
    if {$gds eq ""} {
        set gds [file join $reference gds $library.gds]
    }
    set techlef [dict get $options -techlef]
    if {$techlef eq ""} {
        set techlef [file join $reference techlef ${library}__nom.tlef]
    }

    set cells [dict get $options -cells]
    set rules [template::sample $gds $techlef $library $cells]
    template::write_rules [dict get $options -output] \
        [template::rules_text $rules $pdk $library $cells]
    puts "read_template: wrote [dict get $options -output]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {template::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
