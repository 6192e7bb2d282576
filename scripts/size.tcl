# ----------------------------------------------------------------------------
# size.tcl    Width search for balanced clock-to-Q
# ----------------------------------------------------------------------------

namespace eval size {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners {
        tt_025C_1v80 {process tt vdd 1.80 temp 25}
        ss_100C_1v60 {process ss vdd 1.60 temp 100}
    }

    # Free widths of each family: a clock inverter and the output stage on
    # the Q rise path (CKB falls, Q rises) and on the Q fall path (CK rises,
    # Q falls).
    variable free {
        gums_dffr_* {clk1_n out_p clk2_p out_n}
    }

    variable defaults {
        target_pct  2.5
        trials      20
        grid        0.01
        minimum     0.42
        maximum     2.00
        probe       0.05
        trust       0.10
        damping     0.01
    }
}

source [file join $size::root benches tcq.tcl]

# ----------------------------------------------------------------------------
# Small helpers
# ----------------------------------------------------------------------------

proc size::snap {value grid} {
    return [expr {double([format %.4f [expr {round($value / $grid) * $grid}]])}]
}

proc size::worse {signed} {
    set worst 0.0
    foreach {corner value} $signed {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Key of a width set, on the grid, for the table of tried points
proc size::point {widths knobs grid} {
    set key {}
    foreach knob $knobs {
        lappend key [expr {round([dict get $widths $knob] / $grid)}]
    }
    return $key
}

proc size::describe {widths knobs} {
    set words {}
    foreach knob $knobs {
        lappend words [format "%s %.2f" $knob [dict get $widths $knob]]
    }
    return [join $words "  "]
}

# Solves A x = b for a small square A (list of rows), partial pivoting.
proc size::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "singular system in the width step"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {double([lindex $matrix $row $column]) / [lindex $matrix $column $column]}]
            for {set index $column} {$index <= $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] \
                    - $factor * [lindex $matrix $column $index]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {double([lindex $matrix $row $size]) / [lindex $matrix $row $row]}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

# Damped least-squares step of the active knobs towards zero imbalance at
# every corner: dw = -J' (J J' + mu I)^-1 s. The damping keeps the step
# small where two knobs move the corners almost alike. A knob at a bound
# that the step would push further is dropped and the step taken again.
# Returns a dict knob -> change, scaled to the trust length and snapped.
proc size::step {jacobian signed widths lower upper trust settings} {
    set grid    [dict get $settings grid]
    set damping [dict get $settings damping]
    set corners [dict keys $signed]
    set active  [dict keys $jacobian]

    while {[llength $active] > 0} {
        set gram {}
        set trace 0.0
        foreach first $corners {
            set row {}
            foreach second $corners {
                set sum 0.0
                foreach knob $active {
                    set sum [expr {$sum + [dict get $jacobian $knob $first] \
                                        * [dict get $jacobian $knob $second]}]
                }
                lappend row $sum
                if {$first eq $second} { set trace [expr {$trace + $sum}] }
            }
            lappend gram $row
        }
        set mu [expr {$damping * max($trace / [llength $corners], 1e-9)}]
        set index 0
        foreach corner $corners {
            lset gram $index $index [expr {[lindex $gram $index $index] + $mu}]
            incr index
        }
        set right {}
        foreach corner $corners {
            lappend right [expr {-[dict get $signed $corner]}]
        }
        set weights [size::solve $gram $right]

        set change [dict create]
        set blocked {}
        foreach knob $active {
            set delta 0.0
            foreach corner $corners weight $weights {
                set delta [expr {$delta + [dict get $jacobian $knob $corner] * $weight}]
            }
            set width [dict get $widths $knob]
            if {($delta > 0 && $width >= [dict get $upper $knob] - $grid / 2.0)
                || ($delta < 0 && $width <= [dict get $lower $knob] + $grid / 2.0)} {
                lappend blocked $knob
            }
            dict set change $knob $delta
        }
        if {[llength $blocked] == 0} {
            break
        }
        set kept {}
        foreach knob $active {
            if {$knob ni $blocked} { lappend kept $knob }
        }
        set active $kept
    }
    if {[llength $active] == 0} {
        return {}
    }

    set largest 0.0
    dict for {knob delta} $change {
        set largest [expr {max($largest, abs($delta))}]
    }
    set scale [expr {$largest > $trust ? $trust / $largest : 1.0}]
    set result [dict create]
    dict for {knob delta} $change {
        set width [dict get $widths $knob]
        set target [expr {$width + $delta * $scale}]
        set target [expr {min(max($target, [dict get $lower $knob]), [dict get $upper $knob])}]
        set target [size::snap $target $grid]
        if {abs($target - $width) >= $grid / 2.0} {
            dict set result $knob [size::snap [expr {$target - $width}] $grid]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# A width REFUSED by the layout bounds its knob. BUILT is the width nearest
# to it on the same side that did build. Within one probe length of BUILT
# the bound is BUILT itself; further away it is the midpoint, on the grid,
# so a long step costs at most a few refusals.
proc size::refuse {lowerVar upperVar notesVar knob built refused settings} {
    upvar 1 $lowerVar lower $upperVar upper $notesVar notes
    set grid [dict get $settings grid]
    set gap [expr {$refused - $built}]
    if {abs($gap) <= [dict get $settings probe] + $grid / 2.0} {
        set bound $built
    } else {
        set steps [expr {int(abs($gap) / 2.0 / $grid + 1e-6)}]
        set bound [size::snap [expr {$built + ($gap > 0 ? 1 : -1) * $steps * $grid}] $grid]
    }
    dict set [expr {$gap > 0 ? "upper" : "lower"}] $knob $bound
    dict lappend notes $knob [format "%s %.2f refused by the layout, bound %.2f" \
                                  $knob $refused $bound]
}

# Runs one trial and records it. EVALUATE returns a dict with ok 1 and
# signed (corner -> signed imbalance in %), or ok 0, refused and message
# when the layout cannot take the widths. Refused names the width key when
# the generator does, and is empty after a rule error.
proc size::trial {stateVar widths note} {
    upvar 1 $stateVar state
    set settings [dict get $state settings]
    set knobs    [dict get $state knobs]
    if {[dict get $state used] >= [dict get $settings trials]} {
        return -code error -errorcode {SIZE BUDGET} "trial budget spent"
    }
    dict incr state used
    set number [dict get $state used]
    set result [{*}[dict get $state evaluate] $widths]
    set where [size::describe $widths $knobs]
    if {![dict get $result ok]} {
        set line [format "trial %2d  %s  refused: %s  (%s)" $number $where \
                      [dict get $result message] $note]
    } else {
        set signed [dict get $result signed]
        set parts {}
        dict for {corner value} $signed {
            lappend parts [format "%s %+6.2f %%" $corner $value]
        }
        set line [format "trial %2d  %s  %s  worse %5.2f %%  (%s)" $number $where \
                      [join $parts "  "] [size::worse $signed] $note]
        dict set state tried [size::point $widths $knobs [dict get $settings grid]] $result
        foreach knob $knobs {
            set width [dict get $widths $knob]
            if {![dict exists $state built $knob]} {
                dict set state built $knob [list $width $width]
            }
            lassign [dict get $state built $knob] least most
            dict set state built $knob [list [expr {min($least, $width)}] [expr {max($most, $width)}]]
        }
    }
    dict lappend state trail $line
    if {[dict get $state echo] ne ""} {
        {*}[dict get $state echo] $line
    }
    return $result
}

# Searches the free widths KNOBS of START (a dict of every width key) until
# the worse corner is within the target and the widths settle. Returns a
# dict: converged, widths, signed, worse, trail, reason, bounds.
proc size::search {evaluate start knobs {options {}} {echo ""}} {
    variable defaults
    set settings [dict merge $defaults [dict remove $options bounds]]
    set grid    [dict get $settings grid]
    set minimum [dict get $settings minimum]
    set target  [dict get $settings target_pct]

    # Refusals
    if {$minimum < 0.42 - 1e-9} {
        error "minimum width $minimum um is below 0.42 um, which the device models start at"
    }
    dict for {key width} $start {
        if {![string is double -strict $width] || $width < $minimum - 1e-9} {
            error "width $key = $width um is below the minimum of $minimum um"
        }
    }
    if {[llength $knobs] == 0} {
        error "no free widths to search"
    }
    set lower [dict create]
    set upper [dict create]
    foreach knob $knobs {
        if {![dict exists $start $knob]} {
            error "free width $knob is not in the sizing table"
        }
        dict set lower $knob $minimum
        dict set upper $knob [dict get $settings maximum]
    }
    if {[dict exists $options bounds]} {
        dict for {knob pair} [dict get $options bounds] {
            lassign $pair low high
            if {$low < $minimum - 1e-9} {
                error "lower bound $low um of $knob is below the minimum of $minimum um"
            }
            dict set lower $knob $low
            dict set upper $knob $high
        }
    }

    set state [dict create evaluate $evaluate knobs $knobs settings $settings \
                   used 0 trail {} tried {} built {} echo $echo]
    set notes [dict create]
    set reason ""
    set current $start
    set signed {}
    set accepted {}

    set code [catch {
        # Start point
        set result [size::trial state $current start]
        if {![dict get $result ok]} {
            error "the start widths do not build: [dict get $result message]"
        }
        set signed [dict get $result signed]
        set accepted $result
        if {[size::worse $signed] <= $target} {
            set reason "met at the start widths"
            return -code break
        }

        # Sensitivities, one probe a knob; a refused probe sets the bound
        set jacobian [dict create]
        foreach knob $knobs {
            set width [dict get $current $knob]
            set column {}
            foreach direction {1 -1} {
                set probe [expr {$width + $direction * [dict get $settings probe]}]
                set probe [expr {min(max($probe, [dict get $lower $knob]), [dict get $upper $knob])}]
                set probe [size::snap $probe $grid]
                if {abs($probe - $width) < $grid / 2.0} continue
                set trial_widths [dict replace $current $knob $probe]
                set result [size::trial state $trial_widths "probe $knob"]
                if {![dict get $result ok]} {
                    set refused [dict get $result refused]
                    if {$refused ni [list $knob ""]} {
                        error "probe of $knob refused $refused: [dict get $result message]"
                    }
                    size::refuse lower upper notes $knob $width $probe $settings
                    continue
                }
                foreach corner [dict keys $signed] {
                    dict set column $corner [expr {([dict get $result signed $corner] \
                        - [dict get $signed $corner]) / ($probe - $width)}]
                }
                break
            }
            if {$column eq ""} {
                dict lappend notes $knob "$knob held at [format %.2f $width] um, no room either way"
                continue
            }
            dict set jacobian $knob $column
        }
        if {[dict size $jacobian] == 0} {
            error "no free width can move"
        }

        # Damped Gauss-Newton steps with a rank-one update after each trial
        set trust [dict get $settings trust]
        while 1 {
            set change [size::step $jacobian $signed $current $lower $upper $trust $settings]
            if {[dict size $change] == 0} {
                if {[size::worse $signed] <= $target} {
                    set reason "settled"
                } else {
                    set reason "no free width can move further"
                }
                break
            }
            set next $current
            dict for {knob delta} $change {
                dict set next $knob [size::snap [expr {[dict get $current $knob] + $delta}] $grid]
            }
            set point [size::point $next $knobs $grid]
            if {[dict exists $state tried $point]} {
                set result [dict get $state tried $point]
            } else {
                set result [size::trial state $next step]
            }
            if {![dict get $result ok]} {
                # A rule error names no device, so every width that grew
                # in this step takes the blame.
                set refused [dict get $result refused]
                if {$refused eq ""} {
                    dict for {knob delta} $change {
                        if {$delta > 0} { lappend refused $knob }
                    }
                    if {$refused eq ""} {
                        error "the layout refused a step that widened nothing:\
                               [dict get $result message]"
                    }
                } elseif {![dict exists $change $refused]} {
                    error "step refused $refused, which it did not move: [dict get $result message]"
                }
                foreach knob $refused {
                    lassign [dict get $state built $knob] least most
                    set from [expr {[dict get $next $knob] > [dict get $current $knob] ? $most : $least}]
                    size::refuse lower upper notes $knob $from [dict get $next $knob] $settings
                }
                continue
            }
            set new_signed [dict get $result signed]

            # Broyden update: J += (ds - J dw) dw' / (dw' dw)
            set norm 0.0
            dict for {knob delta} $change {
                set norm [expr {$norm + $delta * $delta}]
            }
            foreach corner [dict keys $signed] {
                set predicted 0.0
                dict for {knob delta} $change {
                    if {[dict exists $jacobian $knob]} {
                        set predicted [expr {$predicted + [dict get $jacobian $knob $corner] * $delta}]
                    }
                }
                set miss [expr {[dict get $new_signed $corner] - [dict get $signed $corner] - $predicted}]
                dict for {knob delta} $change {
                    if {[dict exists $jacobian $knob]} {
                        dict set jacobian $knob $corner [expr {[dict get $jacobian $knob $corner] \
                            + $miss * $delta / $norm}]
                    }
                }
            }

            if {[size::worse $new_signed] < [size::worse $signed]} {
                set current $next
                set signed $new_signed
                set accepted $result
            } else {
                set trust [expr {$trust / 2.0}]
                if {$trust < $grid} {
                    set reason [expr {[size::worse $signed] <= $target ? "settled" \
                                          : "no step improves the worse corner"}]
                    break
                }
            }
        }
    } message options]
    if {$code == 1} {
        if {[dict get $options -errorcode] eq {SIZE BUDGET}} {
            set reason "not converged after [dict get $settings trials] trials"
            if {[size::worse $signed] <= $target} {
                set reason "within the target but not settled after [dict get $settings trials] trials"
            }
        } else {
            return -options $options $message
        }
    } elseif {$code != 0 && $code != 3} {
        return -options $options $message
    }

    set worse [size::worse $signed]
    set converged [expr {$worse <= $target && $reason in {settled "met at the start widths"}}]
    if {!$converged && $reason eq "settled"} {
        set reason "settled above the target"
    }
    return [dict create converged $converged widths $current signed $signed \
                worse $worse trail [dict get $state trail] reason $reason \
                bounds $notes trials [dict get $state used] result $accepted]
}

# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

# The sizing table of a file, read in an interpreter of its own.
proc size::read_sizing {path} {
    set child [interp create]
    try {
        $child eval [list source $path]
        return [$child eval {set gums::sizing}]
    } finally {
        interp delete $child
    }
}

proc size::format_width {value} {
    set text [format %.3f $value]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}

# Text of a sizing file: the table of TEMPLATE with CELL set to WIDTHS, and
# the widths procedure of TEMPLATE as it stands.
proc size::sizing_text {template cell widths comment} {
    set text [read [set handle [open $template r]]][close $handle]
    set start [string first "proc gums::widths" $text]
    if {$start < 0} {
        error "$template has no procedure gums::widths"
    }
    set procedure [string trimright [string range $text $start end]]
    set table [size::read_sizing $template]
    if {![dict exists $table $cell]} {
        error "$template has no sizing of $cell"
    }
    set old [dict get $table $cell]
    if {[lsort [dict keys $old]] ne [lsort [dict keys $widths]]} {
        error "width keys of $cell differ from $template: [dict keys $widths]"
    }
    dict for {key value} $widths {
        if {![string is double -strict $value] || $value < 0.42 - 1e-9} {
            error "width $key = $value um is below 0.42 um"
        }
    }
    dict set table $cell $widths

    set rule "# [string repeat - 76]"
    set lines [list $rule \
        "# sizing.tcl    Device widths of every cell, in um" \
        $rule \
        "# Generated by scripts/size.tcl; rerun the search rather than editing." \
        "# The search sets the widths of gums_dffr_1 and carries every other" \
        "# cell's entry over unchanged; gums_wddlff_1 was set from the schematic" \
        "# and extracted runs of doc/wddlff.rst, and gums_wddlff_1/sabl, the" \
        "# sense-amplifier table, from runs of scripts/wddlff_schematic.tcl."]
    foreach line [split $comment \n] {
        lappend lines "# $line"
    }
    lappend lines {} "namespace eval gums \{" "    variable sizing" \
        "    set sizing \[dict create\]"
    dict for {name entry} $table {
        lappend lines "    dict set sizing $name \{"
        set width 0
        foreach key [dict keys $entry] {
            set width [expr {max($width, [string length $key])}]
        }

        # n and p widths of one stage share a line
        set done {}
        foreach key [dict keys $entry] {
            if {$key in $done} continue
            set row [format "%-*s %s" [expr {$width + 1}] $key \
                         [size::format_width [dict get $entry $key]]]
            lappend done $key
            if {[regexp {^(.*)_n$} $key -> stem] && [dict exists $entry ${stem}_p]} {
                append row [format "   %-*s %s" [expr {$width + 1}] ${stem}_p \
                                [size::format_width [dict get $entry ${stem}_p]]]
                lappend done ${stem}_p
            }
            lappend lines "        $row"
        }
        lappend lines "    \}"
    }
    lappend lines "\}" {} $procedure
    return [join $lines \n]\n
}

proc size::write_sizing {path template cell widths comment} {
    set text [size::sizing_text $template $cell $widths $comment]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# ----------------------------------------------------------------------------
# Trial on a copy of the tree
# ----------------------------------------------------------------------------

# Width key of each device name of CELL
proc size::device_keys {cell} {
    switch -glob -- $cell {
        gums_dffr_* { set table [gums::dffr_table] }
        default     { error "no device table for $cell" }
    }
    set keys [dict create]
    foreach {name type drain gate source key} $table {
        dict set keys $name $key
    }
    return $keys
}

proc size::run_in {folder log args} {
    set here [pwd]
    cd $folder
    set code [catch {exec {*}$args > $log 2>@1} message]
    cd $here
    return $code
}

proc size::read_text {path} {
    if {![file readable $path]} {
        return ""
    }
    return [read [set handle [open $path r]]][close $handle]
}

# Generates, extracts and simulates CELL with WIDTHS in a fresh copy of the
# tree BASE under WORK.
proc size::evaluate {cell base work widths} {
    variable root
    variable corners
    variable counter
    incr counter
    set folder [file join $work [format trial_%02d $counter]]
    file delete -force $folder
    file mkdir $folder

    if {[size::run_in $base [file join $work copy_$counter.log] rsync -a ./ $folder/]} {
        error "copy of the tree failed (see $work/copy_$counter.log)"
    }
    set sizing [file join $folder gums sizing.tcl]
    size::write_sizing $sizing [file join $base gums sizing.tcl] $cell $widths \
        "Trial $counter of the search."

    # Layout; a refused width is the bound of its key
    if {[size::run_in $folder make.log make]} {
        set log [size::read_text [file join $folder build work $cell build.log]]
        append log [size::read_text [file join $folder make.log]]
        if {[regexp {(\S+) \(([0-9.]+) um\) leaves no room for a poly contact[^\n]*} $log line device]} {
            set keys [size::device_keys $cell]
            if {![dict exists $keys $device]} {
                error "the generator refused device $device, which the table lacks"
            }
            return [dict create ok 0 refused [dict get $keys $device] message $line]
        }
        if {[regexp {magic drc ([1-9]\d*)\M} $log -> errors]} {
            return [dict create ok 0 refused "" message "Magic finds $errors rule errors"]
        }
        error "make failed in $folder:\n[string range $log end-2000 end]"
    }
    set log [size::read_text [file join $folder make.log]]
    if {![regexp "gums: $cell width \[0-9.\]+ um, magic drc (\\d+)" $log -> errors]} {
        error "make printed no rule check count for $cell (see $folder/make.log)"
    }
    if {$errors != 0} {
        return [dict create ok 0 refused "" message "Magic finds $errors rule errors"]
    }
    if {[size::run_in $folder views.log make views]} {
        error "make views failed (see $folder/views.log)"
    }

    # Magic's own check in the build misses some implant rules of the kit's
    # KLayout deck, so the sign-off rule and abutment checks judge each trial.
    size::run_in $folder rules.log signoff run signoff/gums.toml --only drc,abutment
    set log [size::read_text [file join $folder rules.log]]
    if {![regexp -line {^PASS\s+drc\M} $log] || ![regexp -line {^PASS\s+abutment\M} $log]} {
        if {[regexp -line {^\s*fail (\S+): ((?:KLayout|Magic): .*)$} $log -> item text]} {
            return [dict create ok 0 refused "" \
                        message "signoff $item: [string range $text 0 80]"]
        }
        error "signoff rule check did not run (see $folder/rules.log)"
    }
    if {[size::run_in $folder extract.log signoff extract signoff/gums.toml $cell]} {
        error "signoff extract failed (see $folder/extract.log)"
    }
    set netlist [file join $folder build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "signoff extract wrote no $netlist"
    }

    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set signed [dict create]
    set figures [dict create]
    dict for {corner setting} $corners {
        dict with setting {
            set models ".lib $library $process\n.temp $temp\n.option seed=1"
            set dut [dict create tag gums cell $cell netlist $netlist load_ff [tcq::load $cell]]
            set result [tcq::measure [file join $folder tcq_$corner] \
                            "size trial $counter, $cell, $corner" $models $vdd [list $dut]]
        }
        set rise [dict get $result gums rise_ps]
        set fall [dict get $result gums fall_ps]
        dict set signed $corner [measure::signed_imbalance_pct $rise $fall]
        dict set figures $corner [list $rise $fall]
    }
    return [dict create ok 1 signed $signed figures $figures]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc size::main {arguments} {
    variable root
    variable free
    variable counter 0

    set usage "usage: tclsh scripts/size.tcl ?-cell CELL? ?-trials N? ?-work FOLDER? ?-out FILE?"
    set cell   gums_dffr_1
    set trials [dict get $size::defaults trials]
    set work   [file join $root build size $cell]
    set out    [file join $root gums sizing.tcl]
    foreach {option value} $arguments {
        switch -- $option {
            -cell   { set cell $value }
            -trials { set trials $value }
            -work   { set work [file normalize $value] }
            -out    { set out [file normalize $value] }
            default { error $usage }
        }
    }
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    if {![string is integer -strict $trials] || $trials < 2} {
        error "trial count '$trials' is not a whole number of at least 2"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach tool {make magic signoff ngspice rsync} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }

    foreach part {sizing netlist} {
        source [file join $root gums $part.tcl]
    }
    set start [gums::widths $cell]
    set knobs {}
    dict for {pattern keys} $free {
        if {[string match $pattern $cell]} { set knobs $keys }
    }
    set present {}
    foreach knob $knobs {
        if {[dict exists $start $knob]} { lappend present $knob }
    }
    set knobs $present

    # Every trial starts from one copy of the tree, taken now, so that edits
    # made elsewhere during the search do not reach it.
    file delete -force $work
    file mkdir $work
    set base [file join $work tree]
    if {[size::run_in $root [file join $work copy.log] \
             rsync -a --exclude /build --exclude /.git ./ $base/]} {
        error "copy of the tree failed (see $work/copy.log)"
    }

    puts "size: $cell, free widths $knobs, at most $trials trials in $work"
    set result [size::search [list size::evaluate $cell $base $work] $start $knobs \
                    [dict create trials $trials] puts]

    dict for {knob note} [dict get $result bounds] {
        puts "size: bound: [join $note {; }]"
    }
    set parts {}
    dict for {corner value} [dict get $result signed] {
        lappend parts [format "%s %+.2f %%" $corner $value]
    }
    puts "size: [dict get $result reason]: [join $parts {, }]"
    if {![dict get $result converged]} {
        error "no sizing written: [dict get $result reason]"
    }
    set widths [dict get $result widths]
    puts "size: [size::describe $widths $knobs]"
    if {[dict exists $result result figures]} {
        dict for {corner pair} [dict get $result result figures] {
            puts [format "size: %s rise %.1f ps, fall %.1f ps" $corner {*}$pair]
        }
    }
    size::write_sizing $out [file join $root gums sizing.tcl] $cell $widths \
        "$cell: (rise - fall) / mean [join $parts {, }]."
    puts "size: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size: $message"
        exit 1
    }
    exit 0
}
