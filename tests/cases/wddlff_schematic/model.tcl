# ----------------------------------------------------------------------------
# model.tcl    Made-up waveforms of an ideal register
# ----------------------------------------------------------------------------

namespace eval model {
    variable vdd    1.8
    variable period 10e-9
    variable ramp   20e-12

    # Internal clocks after CLK: CKM rises 100 ps after CLK rises and falls
    # 400 ps after CLK falls; CKS falls 200 ps after CLK rises and rises
    # 200 ps after CLK falls.
    variable ckm_rise 0.10e-9
    variable ckm_fall 0.40e-9
    variable cks_edge 0.20e-9

    # Stage nodes move 50 ps (master) and 60 ps (slave) after their clock.
    variable master_delay 0.05e-9
    variable slave_delay  0.06e-9
}

# ----------------------------------------------------------------------------
# Signals as breakpoints
# ----------------------------------------------------------------------------

# A signal that starts at LEVEL and steps to each value of CHANGES ({time
# value ...}) with a ramp centred on its time.
proc model::steps {level changes} {
    variable ramp
    set points [list 0.0 $level]
    foreach {t value} $changes {
        lappend points [expr {$t - $ramp / 2}] $level [expr {$t + $ramp / 2}] $value
        set level $value
    }
    return $points
}

proc model::at {points t} {
    set previous_t ""
    foreach {tp vp} $points {
        if {$tp >= $t} {
            if {$previous_t eq "" || $tp == $previous_t} {
                return $vp
            }
            return [expr {$previous_v + ($vp - $previous_v) * ($t - $previous_t) / ($tp - $previous_t)}]
        }
        set previous_t $tp
        set previous_v $vp
    }
    return $previous_v
}

# POINTS with a triangle to VALUE at T, 10 ps wide each side.
proc model::dip {points t value} {
    set width 10e-12
    set before [model::at $points [expr {$t - $width}]]
    set after  [model::at $points [expr {$t + $width}]]
    set kept {}
    foreach {tp vp} $points {
        if {$tp <= $t - $width || $tp >= $t + $width} {
            lappend kept $tp $vp
        }
    }
    lappend kept [expr {$t - $width}] $before $t $value [expr {$t + $width}] $after
    return [model::sorted $kept]
}

proc model::sorted {points} {
    set pairs {}
    foreach {t v} $points {
        lappend pairs [list $t $v]
    }
    return [concat {*}[lsort -real -index 0 $pairs]]
}

# Vectors sampled at the union of every signal's breakpoints and every ps
# step of GRID, as schematic::read_vectors returns them.
proc model::vectors {signals end {grid 50e-12}} {
    set times {}
    dict for {name points} $signals {
        foreach {t v} $points {
            if {$t >= 0 && $t <= $end} {
                lappend times $t
            }
        }
    }
    for {set t 0.0} {$t <= $end} {set t [expr {$t + $grid}]} {
        lappend times $t
    }
    set times [lsort -real -unique $times]
    set vectors [dict create time $times]
    dict for {name points} $signals {
        dict set vectors $name [lmap t $times {model::at $points $t}]
    }
    return $vectors
}

# Writes VECTORS as ngspice's wrdata does with wr_singlescale and
# wr_vecnames: one time column and a header line.
proc model::write {vectors path} {
    set names [dict keys $vectors]
    set handle [open $path w]
    puts $handle [join $names]
    set columns [lmap name $names {dict get $vectors $name}]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $handle [join [lmap column $columns {format %.9e [lindex $column $i]}]]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Clock and outputs
# ----------------------------------------------------------------------------

# Edge times of COUNT cycles of a 10 ns clock rising at 50 ps, with the high
# and low phases of DICTS HIGH and LOW changed, and every edge delayed by
# DELAY.
proc model::clock_edges {count {high {}} {low {}} {delay 0.0}} {
    variable period
    set t [expr {50e-12 + $delay}]
    set edges {}
    for {set n 0} {$n < $count} {incr n} {
        set up   [expr {[dict exists $high $n] ? [dict get $high $n] : $period / 2}]
        set down [expr {[dict exists $low $n] ? [dict get $low $n] : $period / 2}]
        lappend edges $t [expr {$t + $up}]
        set t [expr {$t + $up + $down}]
    }
    return $edges
}

proc model::clock {edges} {
    variable vdd
    set changes {}
    set level 0
    foreach t $edges {
        set level [expr {!$level}]
        lappend changes $t [expr {$level * $vdd}]
    }
    return [model::steps 0.0 $changes]
}

# Q and QN of a register that shows OUTPUTS (0, 1 or s, one a cycle) in
# evaluation: each rail rises RISE after CLK falls and falls FALL after the
# next rising edge.
proc model::outputs {edges outputs {rise 0.3e-9} {fall 0.3e-9}} {
    variable vdd
    set q {}
    set qn {}
    foreach {up down} $edges value $outputs {next -} [lrange $edges 2 end] {
        if {$value eq "" || $next eq ""} {
            break
        }
        set rail [expr {$value eq "1" ? "q" : ($value eq "0" ? "qn" : "")}]
        if {$rail ne ""} {
            lappend $rail [expr {$down + $rise}] $vdd [expr {$next + $fall}] 0.0
        }
    }
    return [dict create q [model::steps 0.0 $q] qn [model::steps 0.0 $qn]]
}

# ----------------------------------------------------------------------------
# Back-to-back run of the ideal register
# ----------------------------------------------------------------------------

# Signals of a run of COUNT cycles in which the measured register holds
# BITS(n) from the rising edge of cycle n. OPTIONS:
#   charges  {cycle fC ...}  charge of a cycle other than 80 fC
#   dips     {node cycle instant value ...}  a triangle on a node at one
#            instant (ckm_rise, ckm_fall, cks_rise, cks_fall) of a cycle
#   q        {rise fall}, qn {rise fall}  output delays after CKS, s
#   outputs  override of the shown values, one a cycle
proc model::run {bits {options {}}} {
    variable vdd
    variable ckm_rise
    variable ckm_fall
    variable cks_edge
    variable master_delay
    variable slave_delay

    # CLK high 4.8 ns and low 5.2 ns, so that a delay timed from the wrong
    # edge of CLK is off by 4.8 or 5.2 ns and not by a round half period
    set count [llength $bits]
    set high {}
    set low {}
    foreach n [model::indices [expr {$count + 1}]] {
        lappend high $n 4.8e-9
        lappend low $n 5.2e-9
    }
    set edges [model::clock_edges [expr {$count + 1}] $high $low]
    set settings [dict merge {charges {} dips {} q {0.15e-9 0.15e-9} qn {0.15e-9 0.15e-9} outputs {}} $options]
    set signals [dict create v(clk) [model::clock $edges]]

    # Internal clocks and instants
    set ckm {}
    set cks {}
    set instants {}
    foreach {up down} $edges {next -} [concat [lrange $edges 2 end] {Inf Inf}] n [model::indices [expr {$count + 1}]] {
        lappend ckm [expr {$up + $ckm_rise}] $vdd [expr {$down + $ckm_fall}] 0.0
        lappend cks [expr {$up + $cks_edge}] 0.0 [expr {$down + $cks_edge}] $vdd
        dict set instants $n [dict create \
            ckm_rise [expr {$up + $ckm_rise}] ckm_fall [expr {$down + $ckm_fall}] \
            cks_rise [expr {$down + $cks_edge}] \
            cks_fall [expr {$next + $cks_edge}]]
    }
    dict set signals v(xdut.ckm) [model::steps 0.0 $ckm]
    dict set signals v(xdut.cks) [model::steps $vdd $cks]

    # Stage nodes: the master's node of the held bit falls while CKM is
    # high, the slave's while CKS is high; m is the master's inverse.
    foreach node {mb_t mb_f sb_t sb_f} {
        set changes($node) {}
    }
    set changes(q) {}
    set changes(qn) {}
    foreach bit $bits n [model::indices $count] {
        set rail [expr {$bit ? "t" : "f"}]
        set at [dict get $instants $n]
        lappend changes(mb_$rail) [expr {[dict get $at ckm_rise] + $master_delay}] 0.0 \
            [expr {[dict get $at ckm_fall] + $master_delay}] $vdd
        lappend changes(sb_$rail) [expr {[dict get $at cks_rise] + $slave_delay}] 0.0 \
            [expr {[dict get $at cks_fall] + $slave_delay}] $vdd
    }
    foreach stem {mb sb} {
        foreach rail {t f} {
            dict set signals v(xdut.${stem}_$rail) [model::steps $vdd [model::sorted $changes(${stem}_$rail)]]
        }
    }
    foreach rail {t f} {
        set m {}
        foreach {t v} [dict get $signals v(xdut.mb_$rail)] {
            lappend m [expr {$t + 30e-12}] [expr {$vdd - $v}]
        }
        dict set signals v(xdut.m_$rail) [concat {0.0 0.0} $m]
    }

    # Stack nodes at 0 and the NOR nodes at VDD throughout
    foreach node {mi_t mi_f mr_t mr_f mtl si_t si_f stl} {
        dict set signals v(xdut.$node) [list 0.0 0.0 1.0 0.0]
    }
    foreach node {o_t o_f} {
        dict set signals v(xdut.$node) [list 0.0 $vdd 1.0 $vdd]
    }

    # Outputs
    set shown [expr {[dict get $settings outputs] ne "" ? [dict get $settings outputs] : $bits}]
    foreach name {q qn} {
        set changes($name) {}
    }
    foreach value $shown n [model::indices $count] {
        if {$value eq "s"} {
            continue
        }
        set name [expr {$value ? "q" : "qn"}]
        lassign [dict get $settings $name] rise fall
        set at [dict get $instants $n]
        lappend changes($name) [expr {[dict get $at cks_rise] + $rise}] $vdd \
            [expr {[dict get $at cks_fall] + $fall}] 0.0
    }
    dict set signals v(q2) [model::steps 0.0 [model::sorted $changes(q)]]
    dict set signals v(q2n) [model::steps 0.0 [model::sorted $changes(qn)]]
    dict set signals v(q1) [list 0.0 0.0 1.0 0.0]
    dict set signals v(q1n) [list 0.0 0.0 1.0 0.0]

    # Supply current: a triangle from 100 to 500 ps after each rising edge
    # whose area is the cycle's charge; ngspice gives it negative.
    set current [list 0.0 0.0]
    foreach {up down} $edges n [model::indices $count] {
        set fc 80.0
        if {[dict exists [dict get $settings charges] $n]} {
            set fc [dict get [dict get $settings charges] $n]
        }
        set peak [expr {-2.0 * $fc * 1e-15 / 0.4e-9}]
        lappend current [expr {$up + 0.1e-9}] 0.0 [expr {$up + 0.3e-9}] $peak [expr {$up + 0.5e-9}] 0.0
    }
    dict set signals i(vdut) $current

    # Dips at the instants of the options
    foreach {node cycle instant value} [dict get $settings dips] {
        set t [dict get $instants $cycle $instant]
        dict set signals v(xdut.$node) [model::dip [dict get $signals v(xdut.$node)] $t $value]
    }
    return [list $signals [lindex $edges end]]
}

proc model::indices {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}
