# ----------------------------------------------------------------------------
# tcq.tcl    Clock-to-Q bench of a flop and its kit neighbour
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gums spice.tcl]

namespace eval tcq {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Reference point
    variable slew_ps      50.0
    variable period_ns    10.0
    variable edges_ns     {5 15 25}
    variable stop_ns      28.0
    variable step_ps      2.0
    variable reset_ns     1.0
    variable load_ff      {1 5 2 10 4 20}
    variable heavy_factor 4

    # Node of each port name
    variable port_nodes {
        CLK     clk
        D       d
        RESET_B rb
        SET_B   vdd
        VGND    0
        VNB     0
        VPWR    vdd
        VPB     vdd
    }
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Load on Q from the drive suffix of the cell name, in fF.
proc tcq::load {cell} {
    variable load_ff
    if {![regexp {_(\d+)$} $cell -> drive] || ![dict exists $load_ff $drive]} {
        error "cell $cell has no drive suffix _1, _2 or _4"
    }
    return [dict get $load_ff $drive]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# MODELS is the deck text that loads the models, temperature and options.
# Each DUT is a dict: tag, cell, netlist, load_ff. Q of each DUT is the node
# q_TAG, and its figures are TAG_rise and TAG_fall.
proc tcq::deck {title models vdd duts} {
    variable slew_ps
    variable period_ns
    variable edges_ns
    variable stop_ns
    variable step_ps
    variable reset_ns
    variable port_nodes

    # A straight ramp of 50 ps from 20 to 80 % runs 0 to 100 % in 83.33 ps.
    set ramp [expr {$slew_ps / 0.6 * 1e-12}]
    set period [expr {$period_ns * 1e-9}]
    set first [expr {[lindex $edges_ns 0] * 1e-9 - $ramp / 2.0}]
    set high [expr {$period / 2.0 - $ramp}]
    set half [expr {$vdd / 2.0}]

    # D moves in the middle of the high phase before each measured edge,
    # while the master is closed, so the second edge captures 1 and the third
    # captures 0.
    lassign $edges_ns edge1 edge2 edge3
    set d_rise [expr {($edge1 + $period_ns / 4.0) * 1e-9}]
    set d_fall [expr {($edge2 + $period_ns / 4.0) * 1e-9}]
    set reset [expr {$reset_ns * 1e-9}]

    set lines [list "* $title" $models {}]
    lappend lines [format "Vdd  vdd 0 %g" $vdd]
    lappend lines [format "Vclk clk 0 pulse(0 %g %.9g %.9g %.9g %.9g %.9g)" \
                       $vdd $first $ramp $ramp $high $period]
    lappend lines [format "Vd   d   0 pwl(0 0 %.9g 0 %.9g %g %.9g %g %.9g 0)" \
                       $d_rise [expr {$d_rise + $ramp}] $vdd \
                       $d_fall $vdd [expr {$d_fall + $ramp}]]
    lappend lines [format "Vrb  rb  0 pwl(0 0 %.9g 0 %.9g %g)" \
                       $reset [expr {$reset + $ramp}] $vdd]
    lappend lines {}

    set included {}
    foreach dut $duts {
        dict with dut {
            if {$netlist ni $included} {
                lappend lines ".include $netlist"
                lappend included $netlist
            }
            lappend lines [measure::instance $tag $cell $netlist $port_nodes {Q}]
            lappend lines [format "C$tag q_$tag 0 %gf" $load_ff]
        }
    }

    # Q is read just before each measured edge and at the end, so a
    # measurement of the wrong edge cannot pass.
    lappend lines {} .control "set num_threads=1" \
        [format "tran %gp %gn" $step_ps $stop_ns]
    set before_rise [expr {$edge2 - 0.1}]
    set before_fall [expr {$edge3 - 0.1}]
    set window_rise [expr {$edge2 - 1.0}]
    set window_fall [expr {$edge3 - 1.0}]
    foreach dut $duts {
        set tag [dict get $dut tag]
        lappend lines \
            [format "meas tran %s_rise trig v(clk) val=%g td=%gn rise=1 targ v(q_%s) val=%g td=%gn rise=1" \
                 $tag $half $window_rise $tag $half $window_rise] \
            [format "meas tran %s_fall trig v(clk) val=%g td=%gn rise=1 targ v(q_%s) val=%g td=%gn fall=1" \
                 $tag $half $window_fall $tag $half $window_fall] \
            [format "meas tran %s_before_rise find v(q_%s) at=%gn" $tag $tag $before_rise] \
            [format "meas tran %s_before_fall find v(q_%s) at=%gn" $tag $tag $before_fall] \
            [format "meas tran %s_end find v(q_%s) at=%gn" $tag $tag $stop_ns]
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Rise and fall clock-to-Q of every DUT in ps, from the log of a deck run.
proc tcq::read_log {text vdd duts} {
    variable period_ns
    set result [dict create]
    foreach dut $duts {
        set tag [dict get $dut tag]
        set names [list ${tag}_rise ${tag}_fall ${tag}_before_rise \
                       ${tag}_before_fall ${tag}_end]
        set values [measure::values $text $names]

        foreach {name expected} [list ${tag}_before_rise 0 ${tag}_before_fall 1 ${tag}_end 0] {
            if {[measure::level $name [dict get $values $name] $vdd] != $expected} {
                error "$name: Q is [expr {1 - $expected}] where the bench expects $expected"
            }
        }
        foreach edge {rise fall} {
            set delay [expr {[dict get $values ${tag}_$edge] * 1e12}]
            if {$delay <= 0 || $delay >= $period_ns * 500.0} {
                error "${tag}_$edge = $delay ps is outside the clock high phase"
            }
            dict set result $tag ${edge}_ps $delay
        }
    }
    return $result
}

# Writes the deck into FOLDER, runs it, and returns the figures of every DUT.
proc tcq::measure {folder title models vdd duts} {
    set deck [measure::write_deck $folder tcq.sp [tcq::deck $title $models $vdd $duts]]
    set text [measure::run_ngspice $deck $folder]
    return [tcq::read_log $text $vdd $duts]
}

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

# tclsh benches/tcq.tcl CELL KIT_CELL, started by signoff in the project root.
proc tcq::main {arguments} {
    variable root
    variable heavy_factor

    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/tcq.tcl CELL KIT_CELL"
    }
    lassign $arguments cell kit_cell
    set run [measure::signoff_env]

    set kit_netlist [file join $root build extracted $kit_cell.spice]
    if {![file isfile $kit_netlist]} {
        error "no kit netlist $kit_netlist; make it with\
               'signoff extract signoff/gums.toml $kit_cell'"
    }
    # Reference load and four times it, for both cells
    set load [tcq::load $cell]
    set heavy [expr {$load * $heavy_factor}]
    set duts [list \
        [dict create tag gums       cell $cell     netlist [dict get $run netlist] load_ff $load] \
        [dict create tag kit        cell $kit_cell netlist $kit_netlist          load_ff $load] \
        [dict create tag gums_heavy cell $cell     netlist [dict get $run netlist] load_ff $heavy] \
        [dict create tag kit_heavy  cell $kit_cell netlist $kit_netlist          load_ff $heavy]]

    set models ".include [dict get $run header]"
    set title "tcq bench, $cell and $kit_cell, [dict get $run corner]"
    set figures [tcq::measure [dict get $run dir] $title $models [dict get $run vdd] $duts]

    foreach {tag prefix} {gums "" kit kit_ gums_heavy heavy_ kit_heavy kit_heavy_} {
        set rise [dict get $figures $tag rise_ps]
        set fall [dict get $figures $tag fall_ps]
        puts [measure::figure ${prefix}rise_ps $rise]
        puts [measure::figure ${prefix}fall_ps $fall]
        puts [measure::figure ${prefix}imbalance_pct [measure::imbalance_pct $rise $fall] 4]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tcq::main $argv} message]} {
        puts stderr "tcq: $message"
        exit 1
    }
    exit 0
}
