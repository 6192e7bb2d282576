#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# read_template.tcl    Row template from the kit's own cells
# ----------------------------------------------------------------------------

namespace eval template {
    variable usage "usage: tclsh scripts/read_template.tcl ?-root PDK_ROOT? ?-pdk NAME?\
        ?-library NAME? ?-cells LIST? ?-gds FILE? ?-techlef FILE? ?-output FILE?\
        ?-python PYTHON?"

    variable site unithd

    # GDS reader and the Python that runs it; an empty python means
    # $PYTHON_EXE, or python3 when that is not set
    variable reader [file join [file dirname [file normalize [info script]]] read_gds.py]
    variable python ""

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
# GDS through KLayout
# ----------------------------------------------------------------------------

proc template::python_command {} {
    variable python
    if {$python ne ""} {
        return $python
    }
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Runs read_gds.py and returns its listing as a list of lines
proc template::gds_listing {path wanted} {
    variable reader
    variable gds_layers

    if {![file isfile $reader]} {
        template::fail "no GDS reader $reader"
    }
    set python [template::python_command]
    set arguments {}
    dict for {name pair} $gds_layers {
        lappend arguments -layer [join $pair /]
    }
    if {[catch {exec $python $reader {*}$arguments -- $path {*}$wanted} output details]} {
        regsub {\n?child process exited abnormally$} $output {} output
        set output [string trim $output]
        if {[lindex [dict get $details -errorcode] 0] eq "POSIX"} {
            template::fail "cannot run $python: $output"
        }
        if {[regexp {^read_gds: ([^\n]+)$} $output -> message]} {
            template::fail $message
        }
        set last [lindex [split $output \n] end]
        template::fail "[file tail $reader] failed under $python: $last"
    }
    return [split $output \n]
}

# Every edge of a contour, the closing one included, must be horizontal or
# vertical, because the band search only looks at vertical edges.
proc template::check_contour {contour where} {
    if {[llength $contour] < 6 || [llength $contour] % 2 != 0} {
        template::fail "$where has a contour of [llength $contour] numbers"
    }
    foreach number $contour {
        if {![string is entier -strict $number]} {
            template::fail "$where has a coordinate '$number'"
        }
    }
    set previous [lrange $contour end-1 end]
    foreach {x y} $contour {
        lassign $previous px py
        if {$x != $px && $y != $py} {
            template::fail "$where has an edge that is not horizontal or vertical"
        }
        set previous [list $x $y]
    }
}

# Returns a dict: um (micrometres per database unit) and cells, which maps
# each wanted cell to a list of {layer datatype contours}. The first contour
# of a shape is its hull and any further ones are holes.
proc template::read_gds {path wanted} {
    if {![file isfile $path]} {
        template::fail "no GDS file $path"
    }
    set lines [template::gds_listing $path [lsort -unique $wanted]]
    set listing "listing of [file tail $path]"

    set first [lindex $lines 0]
    if {![regexp {^dbu (\S+)$} $first -> um] || ![string is double -strict $um]
        || $um <= 0} {
        template::fail "line 1 of the $listing is not a database unit: '$first'"
    }
    if {[lindex $lines end] ne "end"} {
        template::fail "$listing ends early"
    }

    set cells [dict create]
    set instances [dict create]
    set cell ""
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        if {[regexp {^cell (\S+) (\d+)$} $line -> name count]} {
            if {$name ni $wanted || [dict exists $cells $name]} {
                template::fail "line $number of the $listing names cell $name, unasked or twice"
            }
            set cell $name
            dict set cells $cell {}
            dict set instances $cell $count
        } elseif {[regexp {^shape (\d+) (\d+) (\{.*)$} $line -> layer datatype contours]
                  && $cell ne "" && [string is list $contours]} {
            foreach contour $contours {
                template::check_contour $contour "shape on $layer/$datatype in $cell"
            }
            dict lappend cells $cell [list $layer $datatype $contours]
        } else {
            template::fail "line $number of the $listing is not understood: '$line'"
        }
    }

    foreach name $wanted {
        if {![dict exists $cells $name]} {
            template::fail "no cell $name in $path"
        }
        if {[dict get $instances $name] > 0} {
            template::fail "$name in $path places [dict get $instances $name] other cells,\
                only flat cells are read"
        }
    }
    return [dict create um $um cells $cells]
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

# Returns the contour lists of the shapes on one layer
proc template::layer_shapes {shapes layer_name} {
    variable gds_layers
    lassign [dict get $gds_layers $layer_name] layer datatype
    set found {}
    foreach shape $shapes {
        lassign $shape shape_layer shape_datatype contours
        if {$shape_layer == $layer && $shape_datatype == $datatype} {
            lappend found $contours
        }
    }
    return $found
}

proc template::extent {shapes} {
    set xs {}
    set ys {}
    foreach contours $shapes {
        foreach {x y} [lindex $contours 0] {
            lappend xs $x
            lappend ys $y
        }
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# Intervals where the line at height y runs inside the shapes, y being off
# every vertex height. Hull and holes of one shape are taken together by the
# even-odd rule.
proc template::crossings {shapes y} {
    set intervals {}
    foreach contours $shapes {
        set xs {}
        foreach contour $contours {
            set previous [lrange $contour end-1 end]
            foreach {x vertex_y} $contour {
                lassign $previous px py
                if {$x == $px && ($py < $y) != ($vertex_y < $y)} {
                    lappend xs $x
                }
                set previous [list $x $vertex_y]
            }
        }
        foreach {left right} [lsort -integer $xs] {
            lappend intervals [list $left $right]
        }
    }
    return $intervals
}

proc template::covers {shapes y left right} {
    set reach $left
    foreach interval [lsort -integer -index 0 [template::crossings $shapes $y]] {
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
proc template::full_bands {shapes left right} {
    set heights {}
    foreach contours $shapes {
        foreach contour $contours {
            foreach {x y} $contour {
                lappend heights $y
            }
        }
    }
    set heights [lsort -integer -unique $heights]
    set bands {}
    for {set index 0} {$index < [llength $heights] - 1} {incr index} {
        set bottom [lindex $heights $index]
        set top [lindex $heights $index+1]
        if {![template::covers $shapes [expr {($bottom + $top) / 2.0}] $left $right]} {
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

    set boundaries [template::layer_shapes $shapes boundary]
    if {[llength $boundaries] != 1} {
        template::fail "$name has [llength $boundaries] boundary shapes, not one"
    }
    set boundary [lindex $boundaries 0]
    lassign [template::extent [list $boundary]] x1 y1 x2 y2
    if {[template::full_bands [list $boundary] $x1 $x2] ne [list [list $y1 $y2]]} {
        template::fail "boundary of $name is not a rectangle"
    }
    if {$x1 != 0 || $y1 != 0} {
        template::fail "boundary of $name starts at ($x1, $y1), not at the origin"
    }
    set width $x2
    set height $y2
    set result [dict create width $width height $height]

    foreach layer $rail_layers {
        set bands [template::full_bands [template::layer_shapes $shapes $layer] 0 $width]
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
        set layer_shapes [template::layer_shapes $shapes $layer]
        if {[llength $layer_shapes] == 0} {
            template::fail "$name has no $layer"
        }
        if {[llength [template::full_bands $layer_shapes 0 $width]] == 0} {
            template::fail "$layer of $name does not cross the whole cell"
        }
        lassign [template::extent $layer_shapes] left bottom right top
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
    variable python
    set root [file dirname [file dirname [file normalize [info script]]]]
    set options [dict create -root "" -pdk sky130A -library sky130_fd_sc_hd \
                     -cells {inv_1 dfrtp_1 and2_1} -gds "" -techlef "" \
                     -output [file join $root gums rules.tcl] -python ""]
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

    set python [dict get $options -python]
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
