# ----------------------------------------------------------------------------
# size.tcl    Width search for balanced clock-to-Q at two loads
# ----------------------------------------------------------------------------

namespace eval size {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners {
        tt_025C_1v80 {process tt vdd 1.80 temp 25}
        ss_100C_1v60 {process ss vdd 1.60 temp 100}
    }

    # Free widths of each family. The output stage sets how fast each edge
    # of Q slows with the load; the clock inverters move the two edges
    # against each other, CKB falling on the way to a rising Q and CK rising
    # on the way to a falling Q, and the slave NAND2's pfet pulls SB up on
    # the way to a falling Q alone.
    variable free {
        gums_dffr_* {
            output   {out_p out_n}
            internal {clk1_n clk2_p nand_p fwd_p}
        }
    }

    variable defaults {
        target_pct  2.5
        trials      30
        grid        0.01
        minimum     0.42
        maximum     2.00
        probe       0.05
        trust       0.10
        reach       0.40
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
    foreach {key value} $signed {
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

# Damped least-squares step of the active knobs towards zero of every
# term: dw = -J' (J J' + mu I)^-1 s. The damping keeps the step small where
# two knobs move the terms almost alike. A knob at a bound that the step
# would push further is dropped and the step taken again. Returns a dict
# knob -> change, scaled to the trust length and snapped.
proc size::step {jacobian signed widths lower upper trust settings} {
    set grid    [dict get $settings grid]
    set damping [dict get $settings damping]
    set keys    [dict keys $signed]
    set active  [dict keys $jacobian]

    while {[llength $active] > 0} {
        set gram {}
        set trace 0.0
        foreach first $keys {
            set row {}
            foreach second $keys {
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
        set mu [expr {$damping * max($trace / [llength $keys], 1e-9)}]
        set index 0
        foreach key $keys {
            lset gram $index $index [expr {[lindex $gram $index $index] + $mu}]
            incr index
        }
        set right {}
        foreach key $keys {
            lappend right [expr {-[dict get $signed $key]}]
        }
        set weights [size::solve $gram $right]

        set change [dict create]
        set blocked {}
        foreach knob $active {
            set delta 0.0
            foreach key $keys weight $weights {
                set delta [expr {$delta + [dict get $jacobian $knob $key] * $weight}]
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
# Terms of a trial
# ----------------------------------------------------------------------------

# Rise and fall in ps at CORNER and LOAD fF. FIGURES maps corner -> load ->
# {rise fall}; loads are matched by value, so 5 and 5.0 are one load.
proc size::figure {figures corner load} {
    if {[catch {dict size $figures}] || ![dict exists $figures $corner]} {
        error "no figures at $corner"
    }
    set found {}
    dict for {key pair} [dict get $figures $corner] {
        if {[string is double -strict $key] && abs($key - $load) < 1e-9} {
            lappend found $pair
        }
    }
    if {[llength $found] != 1} {
        error "[expr {[llength $found] ? "more than one" : "no"}] figure pair at $load fF at $corner"
    }
    set pair [lindex $found 0]
    if {[llength $pair] != 2} {
        error "figures at $load fF at $corner are not a rise and a fall: '$pair'"
    }
    foreach edge {rise fall} value $pair {
        if {![measure::finite $value] || $value <= 0} {
            error "$edge at $load fF at $corner is not a positive delay: '$value'"
        }
    }
    return [lmap value $pair {expr {double($value)}}]
}

# Every term of one trial in percent, keyed {load CORNER} and
# {imbalance CORNER}. The imbalance is (rise - fall) / mean at the
# reference load. The load term is the rise slope less the fall slope,
# times the load step, over the mean at the heavy load: the share of the
# heavy-load imbalance that the output stage adds, zero when both edges
# slow alike.
proc size::terms {figures corners loads} {
    lassign $loads reference heavy
    set terms [dict create]
    foreach corner $corners {
        lassign [size::figure $figures $corner $reference] rise fall
        lassign [size::figure $figures $corner $heavy] heavy_rise heavy_fall
        dict set terms [list load $corner] [expr {100.0 \
            * (($heavy_rise - $rise) - ($heavy_fall - $fall)) / (($heavy_rise + $heavy_fall) / 2.0)}]
        dict set terms [list imbalance $corner] [measure::signed_imbalance_pct $rise $fall]
    }
    return $terms
}

proc size::keys {corners kinds} {
    set keys {}
    foreach kind $kinds {
        foreach corner $corners {
            lappend keys [list $kind $corner]
        }
    }
    return $keys
}

proc size::pick {terms keys} {
    set picked [dict create]
    foreach key $keys {
        dict set picked $key [dict get $terms $key]
    }
    return $picked
}

proc size::show {terms} {
    set parts {}
    foreach kind {load imbalance} label {"load term" "imbalance"} {
        set values {}
        dict for {key value} $terms {
            lassign $key which corner
            if {$which eq $kind} {
                lappend values [format "%s %+6.2f" $corner $value]
            }
        }
        if {[llength $values] > 0} {
            lappend parts "$label [join $values {  }] %"
        }
    }
    return [join $parts "  "]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

proc size::note {stateVar knob text} {
    upvar 1 $stateVar state
    set notes [dict get $state notes]
    dict lappend notes $knob $text
    dict set state notes $notes
}

# A width REFUSED by the layout bounds its knob. BUILT is the width nearest
# to it on the same side that did build. Within one probe length of BUILT
# the bound is BUILT itself; further away it is the midpoint, on the grid,
# so a long step costs at most a few refusals.
proc size::refuse {stateVar knob built refused} {
    upvar 1 $stateVar state
    set settings [dict get $state settings]
    set grid [dict get $settings grid]
    set gap [expr {$refused - $built}]
    if {abs($gap) <= [dict get $settings probe] + $grid / 2.0} {
        set bound $built
    } else {
        set steps [expr {int(abs($gap) / 2.0 / $grid + 1e-6)}]
        set bound [size::snap [expr {$built + ($gap > 0 ? 1 : -1) * $steps * $grid}] $grid]
    }
    dict set state [expr {$gap > 0 ? "upper" : "lower"}] $knob $bound
    size::note state $knob [format "%s %.2f refused by the layout, bound %.2f" \
                                $knob $refused $bound]
}

# Runs one trial and records it. EVALUATE returns a dict with ok 1 and
# figures (corner -> load -> {rise fall} in ps), or ok 0, refused and
# message when the layout cannot take the widths. Refused names the width
# key when the generator does, and is empty after a rule error. Figures
# that lack a corner or a load, or hold anything but a positive delay,
# stop the search.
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
    set label [expr {$note eq [dict get $state phase] ? $note : "[dict get $state phase]: $note"}]
    if {[catch {dict get $result ok} ok] || $ok ni {0 1}} {
        error "trial $number ($where) gave no verdict: [string range $result 0 200]"
    }
    if {!$ok} {
        set line [format "trial %2d  %s  refused: %s  (%s)" $number $where \
                      [dict get $result message] $label]
    } else {
        if {![dict exists $result figures]} {
            error "trial $number ($where) gave no figures"
        }
        if {[catch {size::terms [dict get $result figures] [dict get $state corners] \
                        [dict get $state loads]} terms]} {
            error "trial $number ($where): $terms"
        }
        dict set result terms $terms
        set worse [size::worse [size::pick $terms [dict get $state keys]]]
        set line [format "trial %2d  %s  %s  worse %5.2f %%  (%s)" $number $where \
                      [size::show $terms] $worse $label]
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

# The result at WIDTHS, from the table of tried points or a new trial
proc size::at {stateVar widths note} {
    upvar 1 $stateVar state
    set point [size::point $widths [dict get $state knobs] [dict get $state settings grid]]
    if {[dict exists $state tried $point]} {
        return [dict get $state tried $point]
    }
    return [size::trial state $widths $note]
}

# One phase: moves KNOBS from the accepted point of STATE towards zero of
# the terms KEYS, and leaves its own accepted point there. Returns the
# reason it stopped.
proc size::phase {stateVar name knobs keys} {
    upvar 1 $stateVar state
    set settings [dict get $state settings]
    set grid   [dict get $settings grid]
    set target [dict get $settings target_pct]
    dict set state phase $name
    dict set state keys $keys

    set current [dict get $state current]
    set signed [size::pick [dict get $state accepted terms] $keys]
    if {[size::worse $signed] <= $target} {
        return "met at its start"
    }

    # Sensitivities, one probe a knob; a refused probe sets the bound
    set jacobian [dict create]
    foreach knob $knobs {
        set width [dict get $current $knob]
        set column {}
        foreach direction {1 -1} {
            set probe [expr {$width + $direction * [dict get $settings probe]}]
            set probe [expr {min(max($probe, [dict get $state lower $knob]), \
                                 [dict get $state upper $knob])}]
            set probe [size::snap $probe $grid]
            if {abs($probe - $width) < $grid / 2.0} continue
            set result [size::at state [dict replace $current $knob $probe] "probe $knob"]
            if {![dict get $result ok]} {
                set refused [dict get $result refused]
                if {$refused ni [list $knob ""]} {
                    error "probe of $knob refused $refused: [dict get $result message]"
                }
                size::refuse state $knob $width $probe
                continue
            }
            foreach key $keys {
                dict set column $key [expr {([dict get $result terms $key] \
                    - [dict get $signed $key]) / ($probe - $width)}]
            }
            break
        }
        if {$column eq ""} {
            size::note state $knob "$knob held at [format %.2f $width] um, no room either way"
            continue
        }
        dict set jacobian $knob $column
    }
    if {[dict size $jacobian] == 0} {
        return "no free width can move"
    }

    # Damped Gauss-Newton steps with a rank-one update after each trial
    set trust [dict get $settings trust]
    while 1 {
        set change [size::step $jacobian $signed $current [dict get $state lower] \
                        [dict get $state upper] $trust $settings]
        if {[dict size $change] == 0} {
            return [expr {[size::worse $signed] <= $target ? "settled"
                          : "no free width can move further"}]
        }
        set next $current
        dict for {knob delta} $change {
            dict set next $knob [size::snap [expr {[dict get $current $knob] + $delta}] $grid]
        }
        set result [size::at state $next step]
        if {![dict get $result ok]} {
            # A rule error names no device, so every width that grew in
            # this step takes the blame.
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
                size::refuse state $knob $from [dict get $next $knob]
            }
            continue
        }
        set new_signed [size::pick [dict get $result terms] $keys]

        # Broyden update: J += (ds - J dw) dw' / (dw' dw)
        set norm 0.0
        dict for {knob delta} $change {
            set norm [expr {$norm + $delta * $delta}]
        }
        foreach key $keys {
            set predicted 0.0
            dict for {knob delta} $change {
                if {[dict exists $jacobian $knob]} {
                    set predicted [expr {$predicted + [dict get $jacobian $knob $key] * $delta}]
                }
            }
            set miss [expr {[dict get $new_signed $key] - [dict get $signed $key] - $predicted}]
            dict for {knob delta} $change {
                if {[dict exists $jacobian $knob]} {
                    dict set jacobian $knob $key [expr {[dict get $jacobian $knob $key] \
                        + $miss * $delta / $norm}]
                }
            }
        }

        if {[size::worse $new_signed] < [size::worse $signed]} {
            set current $next
            set signed $new_signed
            dict set state current $next
            dict set state accepted $result

            # A full-length step that helped earns a longer one, up to the
            # reach, because the output stage may have to move a micron.
            set largest 0.0
            dict for {knob delta} $change {
                set largest [expr {max($largest, abs($delta))}]
            }
            if {$largest >= $trust - $grid / 2.0} {
                set trust [expr {min(2.0 * $trust, [dict get $settings reach])}]
            }
        } else {
            set trust [expr {$trust / 2.0}]
            if {$trust < $grid} {
                return [expr {[size::worse $signed] <= $target ? "settled"
                              : "no step improves the worse term"}]
            }
        }
    }
}

# The output phase matches the load terms, the internal phase then the
# imbalance at the reference load with the output stage held. Where the
# internal phase has moved a load term past the target, a joint phase over
# every width and term follows. Returns "settled" or the phase and reason
# that stopped the search.
proc size::phases {stateVar output internal phasesVar} {
    upvar 1 $stateVar state $phasesVar phases
    set target  [dict get $state settings target_pct]
    set corners [dict get $state corners]

    set result [size::trial state [dict get $state current] start]
    if {![dict get $result ok]} {
        error "the start widths do not build: [dict get $result message]"
    }
    dict set state accepted $result

    foreach {name knobs kinds} [list output $output load internal $internal imbalance] {
        set reason [size::phase state $name $knobs [size::keys $corners $kinds]]
        lappend phases $name $reason
        if {$reason ni {settled "met at its start"}} {
            return "$name: $reason"
        }
    }

    set load [size::pick [dict get $state accepted terms] [size::keys $corners load]]
    if {[size::worse $load] > $target} {
        set reason [size::phase state joint [concat $output $internal] \
                        [size::keys $corners {load imbalance}]]
        lappend phases joint $reason
        if {$reason ni {settled "met at its start"}} {
            return "joint: $reason"
        }
    }
    return settled
}

# Searches the free widths of START (a dict of every width key). FREE
# names the knobs of the output and internal phases, LOADS the reference
# and heavy load in fF, CORNERS those that every trial must report.
# Returns a dict: converged, widths, terms, worse, reason, phases, trail,
# bounds, trials and result.
proc size::search {evaluate start free loads corners {options {}} {echo ""}} {
    variable defaults
    set settings [dict merge $defaults [dict remove $options bounds]]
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
    foreach part {output internal} {
        if {![dict exists $free $part] || [llength [dict get $free $part]] == 0} {
            error "no $part widths to search"
        }
    }
    set output   [dict get $free output]
    set internal [dict get $free internal]
    set knobs    [concat $output $internal]
    if {[llength [lsort -unique $knobs]] != [llength $knobs]} {
        error "a width is free in both phases: $knobs"
    }
    if {[llength $loads] != 2} {
        error "two loads are needed, the reference and the heavy one: '$loads'"
    }
    foreach load $loads {
        if {![measure::finite $load] || $load <= 0} {
            error "load '$load' is not a positive number of fF"
        }
    }
    lassign $loads reference heavy
    if {$heavy <= $reference} {
        error "the heavy load $heavy fF is not above the reference load $reference fF"
    }
    if {[llength $corners] == 0} {
        error "no corners to measure"
    }

    # The output stage is not narrowed below its start widths, so that the
    # slow edge is made stronger rather than the fast one weaker.
    set lower [dict create]
    set upper [dict create]
    foreach knob $knobs {
        if {![dict exists $start $knob]} {
            error "free width $knob is not in the sizing table"
        }
        set floor $minimum
        if {$knob in $output} {
            set floor [expr {max($minimum, [dict get $start $knob])}]
        }
        dict set lower $knob $floor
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
                   corners $corners loads $loads lower $lower upper $upper \
                   notes {} used 0 trail {} tried {} built {} echo $echo \
                   phase start keys [size::keys $corners {load imbalance}] \
                   current $start accepted {}]
    set phases {}
    set code [catch {size::phases state $output $internal phases} reason failure]
    set spent [expr {$code == 1 && [dict get $failure -errorcode] eq {SIZE BUDGET}}]
    if {$code != 0 && !$spent} {
        return -options $failure $reason
    }

    set terms [expr {[dict get $state accepted] eq "" ? {} : [dict get $state accepted terms]}]
    set worse [size::worse $terms]
    if {$spent} {
        set trials [dict get $settings trials]
        if {$terms ne "" && $worse <= $target} {
            set reason "within the target but not settled after $trials trials"
        } else {
            set reason "[dict get $state phase]: not converged after $trials trials"
        }
    }
    set converged [expr {$reason eq "settled" && $worse <= $target}]
    return [dict create converged $converged widths [dict get $state current] \
                terms $terms worse $worse reason $reason phases $phases \
                trail [dict get $state trail] bounds [dict get $state notes] \
                trials [dict get $state used] result [dict get $state accepted]]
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

# Cells of the [library] section of a sign-off configuration
proc size::library_cells {config} {
    set text "\n[size::read_text $config]"
    set header "\n\[library\]\n"
    set start [string first $header $text]
    if {$start < 0} {
        error "$config has no \[library\] section"
    }
    set section [string range $text [expr {$start + [string length $header]}] end]
    set end [string first "\n\[" $section]
    if {$end >= 0} {
        set section [string range $section 0 $end]
    }
    if {![regexp -line {^\s*cells\s*=\s*\[([^\]]*)\]} $section -> list]} {
        error "the \[library\] section of $config has no list of cells"
    }
    set cells {}
    foreach {match name} [regexp -all -inline {"([^"]+)"} $list] {
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        error "the \[library\] section of $config lists no cells"
    }
    return $cells
}

# The refusal in the log LOG of a failed build of CELL: a device that the
# generator could not draw (no room for its poly contact, or a finger
# wider than the row), named by its width key, or rule errors in
# Magic's check. Only lines of CELL count, because the other cells share
# device names. Any other failure is an error that starts with FAILURE.
proc size::refusal {cell log failure} {
    foreach line [split $log \n] {
        if {[string match "*gums: $cell column *" $line]
            && [regexp {(\S+) \(([0-9.]+) um\) (?:leaves no room for a poly contact|reaches past the template's implant edge).*} \
                    $line message device]} {
            set keys [size::device_keys $cell]
            if {![dict exists $keys $device]} {
                error "the generator refused device $device, which the table of $cell lacks"
            }
            return [dict create ok 0 refused [dict get $keys $device] message $message]
        }
    }
    if {[regexp "gums: $cell width \[0-9.\]+ um, magic drc (\[1-9\]\\d*)" $log -> errors]} {
        return [dict create ok 0 refused "" message "Magic finds $errors rule errors"]
    }
    error "$failure:\n[string range $log end-2000 end]"
}

# Generates, extracts and simulates CELL with WIDTHS in a fresh copy of the
# tree BASE under WORK, with one Q load of each of LOADS (fF) in the deck of
# each corner. Only the layouts that the rule checks judge and the CDL of
# CELL are built; the models are not characterised.
proc size::evaluate {cell base work loads widths} {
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
    set config signoff/gums.toml
    set targets {}
    foreach name [size::library_cells [file join $folder $config]] {
        lappend targets build/gds/$name.gds
    }
    lappend targets build/cdl/$cell.cdl
    if {[size::run_in $folder make.log make {*}$targets]} {
        set log [size::read_text [file join $folder build work $cell build.log]]
        append log [size::read_text [file join $folder make.log]]
        return [size::refusal $cell $log "make failed in $folder"]
    }
    set log [size::read_text [file join $folder make.log]]
    if {![regexp "gums: $cell width \[0-9.\]+ um, magic drc (\\d+)" $log -> errors]} {
        error "make printed no rule check count for $cell (see $folder/make.log)"
    }
    if {$errors != 0} {
        return [dict create ok 0 refused "" message "Magic finds $errors rule errors"]
    }

    # Sign-off reads the committed schematic and LEF
    foreach {built committed} [list build/cdl/$cell.cdl cdl/$cell.cdl build/lef/$cell.lef lef/$cell.lef] {
        file copy -force [file join $folder $built] [file join $folder $committed]
    }

    # Magic's own check in the build misses some implant rules of the kit's
    # KLayout deck, so the sign-off rule and abutment checks judge each trial.
    size::run_in $folder rules.log signoff run $config --only drc,abutment -j 2
    set log [size::read_text [file join $folder rules.log]]
    if {![regexp -line {^PASS\s+drc\M} $log] || ![regexp -line {^PASS\s+abutment\M} $log]} {
        if {[regexp -line {^\s*fail (\S+): ((?:KLayout|Magic): .*)$} $log -> item text]} {
            return [dict create ok 0 refused "" \
                        message "signoff $item: [string range $text 0 80]"]
        }
        error "signoff rule check did not run (see $folder/rules.log)"
    }
    if {[size::run_in $folder extract.log signoff extract $config $cell]} {
        error "signoff extract failed (see $folder/extract.log)"
    }
    set netlist [file join $folder build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "signoff extract wrote no $netlist"
    }

    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set duts {}
    set index 0
    foreach load $loads {
        lappend duts [dict create tag load[incr index] cell $cell netlist $netlist load_ff $load]
    }
    set figures [dict create]
    dict for {corner setting} $corners {
        dict with setting {
            set models ".lib $library $process\n.temp $temp\n.option seed=1"
            set result [tcq::measure [file join $folder tcq_$corner] \
                            "size trial $counter, $cell, $corner" $models $vdd $duts]
        }
        foreach dut $duts {
            set tag [dict get $dut tag]
            dict set figures $corner [dict get $dut load_ff] \
                [list [dict get $result $tag rise_ps] [dict get $result $tag fall_ps]]
        }
    }
    return [dict create ok 1 figures $figures]
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Loads of the -measure option: positive decimals in fF, with commas
proc size::parse_loads {text} {
    if {[string trim $text] eq ""} {
        error "no loads given"
    }
    set loads {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $word] || $word <= 0} {
            error "load '$word' is not a positive number of fF"
        }
        foreach load $loads {
            if {$load == $word} {
                error "load $word fF is given twice"
            }
        }
        lappend loads $word
    }
    return $loads
}

# Lines of a table of rise, fall and (rise - fall) / mean at every corner
# and load, and the slope of each edge from the least load to the greatest.
proc size::table {figures corners loads} {
    set lines [list [format "%-14s %8s %9s %9s %10s" corner "load fF" "rise ps" "fall ps" "imbalance"]]
    set order [lsort -real $loads]
    foreach corner $corners {
        foreach load $order {
            lassign [size::figure $figures $corner $load] rise fall
            lappend lines [format "%-14s %8s %9.2f %9.2f %+8.2f %%" $corner $load $rise $fall \
                               [measure::signed_imbalance_pct $rise $fall]]
        }
        if {[llength $order] > 1} {
            set least [lindex $order 0]
            set most  [lindex $order end]
            lassign [size::figure $figures $corner $least] rise fall
            lassign [size::figure $figures $corner $most] heavy_rise heavy_fall
            set span [expr {$most - $least}]
            lappend lines [format "%-14s slope from %s to %s fF: rise %.2f, fall %.2f ps/fF" \
                               $corner $least $most [expr {($heavy_rise - $rise) / $span}] \
                               [expr {($heavy_fall - $fall) / $span}]]
        }
    }
    return $lines
}

# Comment line of the sizing file: the imbalance at both loads and corners
proc size::summary {cell figures corners loads} {
    lassign $loads reference heavy
    set parts {}
    foreach corner $corners {
        set values {}
        foreach load $loads {
            lassign [size::figure $figures $corner $load] rise fall
            lappend values [format "%+.2f %%" [measure::signed_imbalance_pct $rise $fall]]
        }
        lappend parts "$corner [join $values { and }]"
    }
    return "$cell: (rise - fall) / mean at $reference and $heavy fF, [join $parts {, }]."
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc size::main {arguments} {
    variable root
    variable free
    variable corners
    variable counter 0

    set usage "usage: tclsh scripts/size.tcl ?-cell CELL? ?-trials N? ?-work FOLDER?\
               ?-out FILE? ?-measure LOAD,LOAD,...?"
    set cell    gums_dffr_1
    set trials  [dict get $size::defaults trials]
    set work    ""
    set out     [file join $root gums sizing.tcl]
    set measure ""
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -cell    { set cell $value }
            -trials  { set trials $value }
            -work    { set work [file normalize $value] }
            -out     { set out [file normalize $value] }
            -measure { set measure [size::parse_loads $value] }
            default  { error $usage }
        }
    }
    if {$work eq ""} {
        set work [file join $root build size $cell]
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
    set phases {}
    dict for {pattern entry} $free {
        if {[string match $pattern $cell]} { set phases $entry }
    }
    if {$phases eq ""} {
        error "no free widths are known for $cell"
    }
    set reference [tcq::load $cell]
    set loads [list $reference [expr {$reference * $tcq::heavy_factor}]]
    set names [dict keys $corners]

    # Every trial starts from one copy of the tree, taken now, so that edits
    # made elsewhere during the search do not reach it.
    file delete -force $work
    file mkdir $work
    set base [file join $work tree]
    if {[size::run_in $root [file join $work copy.log] \
             rsync -a --exclude /build --exclude /.git ./ $base/]} {
        error "copy of the tree failed (see $work/copy.log)"
    }

    # Committed widths only
    if {$measure ne ""} {
        puts "size: $cell at its committed widths, [size::describe $start [concat {*}[dict values $phases]]]"
        set result [size::evaluate $cell $base $work $measure $start]
        if {![dict get $result ok]} {
            error "the committed widths do not build: [dict get $result message]"
        }
        foreach line [size::table [dict get $result figures] $names $measure] {
            puts "size: $line"
        }
        return
    }

    puts "size: $cell, output widths [dict get $phases output], internal widths\
          [dict get $phases internal], loads [join $loads { and }] fF,\
          at most $trials trials in $work"
    set result [size::search [list size::evaluate $cell $base $work $loads] $start $phases \
                    $loads $names [dict create trials $trials] puts]

    dict for {knob note} [dict get $result bounds] {
        puts "size: bound: [join $note {; }]"
    }
    dict for {phase reason} [dict get $result phases] {
        puts "size: $phase phase: $reason"
    }
    puts "size: [dict get $result reason]: [size::show [dict get $result terms]]"
    if {![dict get $result converged]} {
        error "no sizing written: [dict get $result reason]"
    }
    set widths [dict get $result widths]
    set figures [dict get $result result figures]
    puts "size: [size::describe $widths [concat {*}[dict values $phases]]]"
    foreach line [size::table $figures $names $loads] {
        puts "size: $line"
    }
    size::write_sizing $out [file join $root gums sizing.tcl] $cell $widths \
        [size::summary $cell $figures $names $loads]
    puts "size: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size: $message"
        exit 1
    }
    exit 0
}
