# ----------------------------------------------------------------------------
# wddlff_schematic.tcl    Schematic study of the sense-amplifier register
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizing netlist devices cdl} {
    source [file join $root gums $part.tcl]
}
source [file join $root benches measure.tcl]

namespace eval schematic {
    variable cell    gums_wddlff_1
    variable circuit sabl

    # Corners
    variable corners {
        ss {process ss vdd 1.60 temp 100}
        tt {process tt vdd 1.80 temp 25}
    }

    # Stimulus
    variable period_ns    10.0
    variable slew_ps      50.0
    variable release_ns   2.2
    variable data_rise_ns 0.5
    variable data_fall_ns 0.3
    variable settle_bits  {0 1 0 1}
    variable sequence     {0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1}
    variable trail_bits   {0}
    variable load_ff      5
    variable heavy_factor 4
    variable node_ff      0.5

    # Transient steps {step max} in ps. Trials judge levels and pass or
    # fail, so they run with a looser truncation error and longer steps,
    # which move a clock-to-Q by about 2 ps against the run's settings.
    variable run_steps     {5 5}
    variable trial_steps   {5 50}
    variable trial_options {trtol=1}

    # Output samples: precharge at rise + 1.0 ns and fall - 0.5 ns,
    # evaluation at fall + 2.0 ns and the next rise - 0.1 ns
    variable sample_ns {1.0 0.5 2.0 0.1}

    # Clock nets of the table, which carry no data
    variable clock_nodes {RST CKB CK c1 c2 CKS c4 c5 CKM nm}

    # Reset reading: each data node at the end of the phase in which its
    # stage resets it, against the level that the circuit gives it then
    variable reset_reading {
        mb_t  ckm_rise 1   mb_f  ckm_rise 1
        m_t   ckm_rise 0   m_f   ckm_rise 0
        mi_t  ckm_fall 0   mi_f  ckm_fall 0
        mr_t  ckm_fall 0   mr_f  ckm_fall 0
        mtl   ckm_fall 0
        sb_t  cks_rise 1   sb_f  cks_rise 1
        si_t  cks_fall 0   si_f  cks_fall 0
        stl   cks_fall 0
        o_t   cks_fall 1   o_f   cks_fall 1
    }

    # Limits of the study: figure, bound, limit
    variable limits {
        charge_spread_pct      max  2
        discharge_reset_pct    max 10
        discharge_resolved_pct max 10
        tcq_imbalance_pct      max  2.5
    }

    # Searches in ps: first and last point, the coarse step, and the finer
    # steps taken between neighbours whose trials differ
    variable hold_grid    {0 800 40 5 1}
    variable release_grid {-1000 1000 25 5 1}
    variable width_grid   {100 2000 100 10 1}

    # Length of the stopped clock phases
    variable stop_ns 1000
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc schematic::netlist {} {
    variable cell
    variable circuit
    return [gums::netlist $cell $circuit]
}

proc schematic::ports {} {
    variable cell
    variable circuit
    return [gums::ports $cell $circuit]
}

# Nets of the device table that are not ports, in table order.
proc schematic::internal_nodes {devices ports} {
    set nodes {}
    foreach device $devices {
        foreach key {d g s} {
            set net [dict get $device $key]
            if {$net ni $ports && $net ni $nodes} {
                lappend nodes $net
            }
        }
    }
    return $nodes
}

# Internal nodes that carry data, each of which the reset reading must name.
proc schematic::data_nodes {devices ports} {
    variable clock_nodes
    set nodes {}
    foreach node [schematic::internal_nodes $devices $ports] {
        if {$node ni $clock_nodes} {
            lappend nodes $node
        }
    }
    return $nodes
}

# The CDL subcircuit with a capacitor from each node in NODES to VGND.
proc schematic::stand_in {text cell nodes farads} {
    set lines [split $text \n]
    set ends [lsearch -all -regexp $lines "(?i)^\\.ends\\M"]
    if {[llength $ends] != 1
        || [llength [lsearch -all -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]] != 1} {
        error "the CDL of $cell is not one subcircuit"
    }
    set caps [lmap node $nodes {format "Cw_%s %s VGND %g" $node $node $farads}]
    set end [lindex $ends 0]
    return [join [concat [lrange $lines 0 $end-1] $caps [lrange $lines $end end]] \n]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# A straight ramp of the bench slew (20 to 80 %) runs 0 to 100 % in this time.
proc schematic::ramp {} {
    variable slew_ps
    return [expr {$slew_ps / 0.6 * 1e-12}]
}

proc schematic::pwl {points} {
    return "pwl([join [lmap point $points {format %.9g $point}]])"
}

# Points of a signal that starts low and changes at each time of EDGES,
# every ramp centred on its time.
proc schematic::edge_points {edges vdd} {
    set half [expr {[schematic::ramp] / 2.0}]
    set points {}
    set level 0
    set last 0.0
    foreach edge $edges {
        if {$edge - $half < $last - 1e-15 || ($points ne "" && $edge - $half <= $last)} {
            error [format "edge at %.4f ns is too close to the one before" [expr {$edge * 1e9}]]
        }
        if {$points eq "" && $edge - $half > 1e-15} {
            set points {0 0}
        }
        set next [expr {$level ? 0 : $vdd}]
        lappend points [expr {$edge - $half}] [expr {$level ? $vdd : 0}] \
            [expr {$edge + $half}] $next
        set level [expr {!$level}]
        set last [expr {$edge + $half}]
    }
    return $points
}

# Edge times of a clock of COUNT cycles: the 50 % rising edge of cycle N at
# N periods plus half a ramp, as a pulse source starting at 0 gives it.
# HIGH and LOW are dicts of cycle numbers to phase widths in seconds, and
# every later cycle is shifted by the change.
proc schematic::clock_edges {count {high {}} {low {}} {delay 0.0}} {
    variable period_ns
    set half [expr {$period_ns * 1e-9 / 2.0}]
    set t [expr {[schematic::ramp] / 2.0 + $delay}]
    set edges {}
    for {set n 0} {$n < $count} {incr n} {
        set width_high [expr {[dict exists $high $n] ? [dict get $high $n] : $half}]
        set width_low  [expr {[dict exists $low $n] ? [dict get $low $n] : $half}]
        lappend edges $t [expr {$t + $width_high}]
        set t [expr {$t + $width_high + $width_low}]
    }
    return $edges
}

# Rising edges of a clock, from its edge list.
proc schematic::rises {edges} {
    return [lmap {rise fall} $edges {set rise}]
}

# Points of one data rail: high in the evaluation of every cycle whose bit
# is RAIL, rising DATA_RISE_NS after CLK falls and back at the spacer
# DATA_FALL_NS after the next rising edge.
proc schematic::data_points {edges bits rail vdd} {
    variable data_rise_ns
    variable data_fall_ns
    set ramp [schematic::ramp]
    set points {0 0}
    foreach bit $bits {rise fall} $edges {next -} [lrange $edges 2 end] {
        if {$bit eq ""} {
            break
        }
        if {$next eq ""} {
            error "data of [llength $bits] bits need more clock cycles"
        }
        if {$bit == $rail} {
            set up   [expr {$fall + $data_rise_ns * 1e-9}]
            set down [expr {$next + $data_fall_ns * 1e-9}]
            lappend points $up 0 [expr {$up + $ramp}] $vdd $down $vdd [expr {$down + $ramp}] 0
        }
    }
    return $points
}

# RESET_B low from the start and released at RELEASE, in seconds; a second
# pair {ASSERT RELEASE} pulls it low again.
proc schematic::reset_points {vdd release {again {}}} {
    set ramp [schematic::ramp]
    set half [expr {$ramp / 2.0}]
    set points [list 0 0 [expr {$release - $half}] 0 [expr {$release + $half}] $vdd]
    if {[llength $again] == 2} {
        lassign $again assert back
        lappend points [expr {$assert - $half}] $vdd [expr {$assert + $half}] 0 \
            [expr {$back - $half}] 0 [expr {$back + $half}] $vdd
    }
    return $points
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc schematic::bits {} {
    variable settle_bits
    variable sequence
    variable trail_bits
    return [concat $settle_bits $sequence $trail_bits]
}

# Bit shown by the measured register of the back-to-back run in the
# evaluation of cycle N. Both registers store 0 in reset, so cycles 0 and 1
# show 0, and bit K of the driver arrives in cycle K + 2.
proc schematic::expected_bit {n} {
    if {$n < 2} {
        return 0
    }
    return [lindex [schematic::bits] $n-2]
}

proc schematic::instance {tag nodes} {
    variable cell
    set connections [lmap port [schematic::ports] {
        if {![dict exists $nodes $port]} {
            error "$cell has a port $port that the deck does not drive"
        }
        dict get $nodes $port
    }]
    return "X$tag [join $connections] $cell"
}

proc schematic::vectors_wanted {tag nodes {extra {}}} {
    set names {v(clk)}
    foreach name $extra {
        lappend names $name
    }
    foreach node $nodes {
        lappend names "v(x$tag.[string tolower $node])"
    }
    return $names
}

# Head of a deck: title, models, subcircuit and supply.
proc schematic::head {corner title subckt {options ""}} {
    variable cell
    variable corners
    global env
    set process [dict get $corners $corner process]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [list \
        "* $cell $title, $corner, generated by scripts/wddlff_schematic.tcl" \
        ".lib $library $process" \
        ".temp [dict get $corners $corner temp]" \
        [string trimright ".option method=gear seed=1 $options"] {} $subckt {} \
        [format "Vdd vdd 0 %g" [dict get $corners $corner vdd]]]
}

# Tail of a deck: one transient and vector file for each trial, each trial
# a list of {source points} pairs altered before its run.
proc schematic::control {trials stop steps names} {
    lassign $steps step max
    set lines [list {} .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    set number 0
    foreach trial $trials {
        foreach {source points} $trial {
            lappend lines "alter @$source\[pwl\] = \[ [join [lmap point $points {format %.9g $point}]] \]"
        }
        lappend lines [format "tran %gp %.9g 0 %gp" $step $stop $max] \
            "wrdata trial$number.txt [join $names]" "destroy all"
        incr number
    }
    lappend lines .endc .end
    return $lines
}

# Sources, registers and loads of a first register fed with BITS, whose
# outputs drive a second one, named TAG, on the clock net CLOCK and the
# supply net SUPPLY.
proc schematic::pair_lines {vdd edges bits tag clock supply} {
    variable load_ff
    variable release_ns
    set lines [list \
        "Vclk clk 0 [schematic::pwl [schematic::edge_points $edges $vdd]]" \
        "Vrb rb 0 [schematic::pwl [schematic::reset_points $vdd [expr {$release_ns * 1e-9}]]]" \
        "Vd d 0 [schematic::pwl [schematic::data_points $edges $bits 1 $vdd]]" \
        "Vdn dn 0 [schematic::pwl [schematic::data_points $edges $bits 0 $vdd]]" \
        [schematic::instance drive {CLK clk D d D_N dn RESET_B rb VGND 0 VNB 0
            VPB vdd VPWR vdd Q q1 Q_N q1n}] \
        [schematic::instance $tag [list CLK $clock D q1 D_N q1n RESET_B rb VGND 0 VNB 0 \
            VPB $supply VPWR $supply Q q2 Q_N q2n]]]
    foreach node {q1 q1n q2 q2n} {
        lappend lines [format "C%s %s 0 %gf" $node $node $load_ff]
    }
    return $lines
}

# Back-to-back run: the sequence enters a first register, whose outputs
# drive the measured one, which has a supply of its own.
proc schematic::run_deck {corner subckt nodes} {
    variable corners
    variable run_steps
    set vdd [dict get $corners $corner vdd]
    set bits [schematic::bits]
    set edges [schematic::clock_edges [expr {[llength $bits] + 3}]]
    set stop [expr {[lindex $edges end-1] + 0.1e-9}]
    set lines [schematic::head $corner "back-to-back run" $subckt]
    lappend lines [format "Vdut vdd_dut 0 %g" $vdd]
    lappend lines {*}[schematic::pair_lines $vdd $edges $bits dut clk vdd_dut]
    set names [schematic::run_names $nodes]
    return [join [concat $lines [schematic::control {{}} $stop $run_steps $names]] \n]\n
}

proc schematic::run_names {nodes} {
    return [schematic::vectors_wanted dut [concat $nodes CKM CKS] {v(q1) v(q1n) v(q2) v(q2n) i(vdut)}]
}

# A register whose outputs feed its own inputs crossed (D = Q_N, D_N = Q),
# so that it toggles every cycle once it leaves reset.
proc schematic::toggle_deck {corner title subckt nodes clock reset stop trials} {
    variable corners
    variable load_ff
    variable trial_steps
    variable trial_options
    set vdd [dict get $corners $corner vdd]
    set lines [schematic::head $corner $title $subckt $trial_options]
    lappend lines "Vclk clk 0 [schematic::pwl $clock]"
    lappend lines "Vrb rb 0 [schematic::pwl $reset]"
    lappend lines [schematic::instance reg {CLK clk D qn D_N q RESET_B rb VGND 0 VNB 0
        VPB vdd VPWR vdd Q q Q_N qn}]
    foreach node {q qn} {
        lappend lines [format "C%s %s 0 %gf" $node $node $load_ff]
    }
    set names [schematic::vectors_wanted reg [concat $nodes CKM CKS] {v(q) v(qn)}]
    return [join [concat $lines [schematic::control $trials $stop $trial_steps $names]] \n]\n
}

# Hold: a driver register on clk feeds a receiver on clkr, which lags it.
proc schematic::hold_deck {corner subckt bits stop trials} {
    variable corners
    variable trial_steps
    variable trial_options
    set vdd [dict get $corners $corner vdd]
    set edges [schematic::clock_edges [expr {[llength $bits] + 3}]]
    set lines [schematic::head $corner "hold run" $subckt $trial_options]
    lappend lines "Vclkr clkr 0 [schematic::pwl [schematic::edge_points $edges $vdd]]"
    lappend lines {*}[schematic::pair_lines $vdd $edges $bits rcv clkr vdd]
    set names {v(clk) v(clkr) v(q2) v(q2n)}
    return [join [concat $lines [schematic::control $trials $stop $trial_steps $names]] \n]\n
}

# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------

# Reads a wrdata file (one time column, names on the first line) and returns
# a dict of time and every name in NAMES, each a list of doubles.
proc schematic::read_vectors {path names} {
    if {![file isfile $path]} {
        error "no vector file $path"
    }
    set text [read [set handle [open $path r]]][close $handle]
    set lines [split [string trimright $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "[file tail $path] does not start with a time column"
    }
    set columns [dict create time 0]
    foreach name $names {
        set found [lsearch -all -exact $header $name]
        if {[llength $found] == 0} {
            error "[file tail $path] has no vector $name"
        }
        if {[llength $found] > 1} {
            error "[file tail $path] has vector $name [llength $found] times"
        }
        dict set columns $name [lindex $found 0]
    }

    set width [llength $header]
    set data [dict map {name column} $columns { list }]
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "[file tail $path]:$number: [llength $fields] fields where the header has $width"
        }
        foreach field $fields {
            if {![measure::finite $field]} {
                error "[file tail $path]:$number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "[file tail $path]:$number: time runs backwards"
        }
        set last $time
        dict for {name column} $columns {
            dict lappend data $name [expr {double([lindex $fields $column])}]
        }
    }
    if {[llength [dict get $data time]] < 2} {
        error "[file tail $path] holds fewer than two time points"
    }
    return $data
}

proc schematic::vector {vectors name} {
    if {![dict exists $vectors $name]} {
        error "no vector $name"
    }
    return [dict get $vectors $name]
}

# Index I of the interval times(I) <= T <= times(I+1).
proc schematic::locate {times t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t s is outside the run"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc schematic::value_at {vectors name t} {
    set times  [schematic::vector $vectors time]
    set values [schematic::vector $vectors $name]
    set i [schematic::locate $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Every time in FROM..TO at which NAME passes LEVEL in DIRECTION (rise or
# fall), interpolated between samples.
proc schematic::crossings {vectors name level direction from to} {
    if {$direction ni {rise fall}} {
        error "crossing direction '$direction' is neither rise nor fall"
    }
    set times  [schematic::vector $vectors time]
    set values [schematic::vector $vectors $name]
    set count [llength $times]
    set found {}
    set i [schematic::locate $times [expr {max($from, [lindex $times 0])}]]
    for {} {$i < $count - 1} {incr i} {
        set t0 [lindex $times $i]
        if {$t0 > $to} {
            break
        }
        set t1 [lindex $times $i+1]
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level)
                                 : ($v0 > $level && $v1 <= $level)} {
            set t [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$t >= $from && $t <= $to} {
                lappend found $t
            }
        }
    }
    return $found
}

# The first such crossing; none is an error.
proc schematic::crossing {vectors name level direction from to} {
    set found [schematic::crossings $vectors $name $level $direction $from $to]
    if {[llength $found] == 0} {
        error [format "%s does not %s through %g V between %.4f and %.4f ns" \
                   $name $direction $level [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return [lindex $found 0]
}

# Charge drawn from a supply between FROM and TO: minus the integral of its
# branch current, which ngspice gives as negative when the source delivers.
proc schematic::charge {vectors name from to} {
    if {$to <= $from} {
        error "charge window $from to $to s is empty"
    }
    set times  [schematic::vector $vectors time]
    set values [schematic::vector $vectors $name]
    set first [schematic::locate $times $from]
    set last  [schematic::locate $times $to]

    set points [list $from [schematic::value_at $vectors $name $from]]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        if {[lindex $times $i] > $from && [lindex $times $i] < $to} {
            lappend points [lindex $times $i] [lindex $values $i]
        }
    }
    lappend points $to [schematic::value_at $vectors $name $to]

    set sum 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set sum [expr {$sum + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
    }
    return [expr {-$sum}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# (max - min) / max in percent.
proc schematic::spread_pct {values} {
    if {[llength $values] < 2} {
        error "a spread needs at least two values"
    }
    foreach value $values {
        if {![measure::finite $value]} {
            error "spread of '$value': not a number"
        }
    }
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]
    if {$high <= 0} {
        error "spread: the greatest value $high is not positive"
    }
    return [expr {($high - $low) / $high * 100.0}]
}

# Rising and falling 50 % crossings of CLK: a list of {rise fall} pairs,
# the first rise no later than 1 ns into the run.
proc schematic::clock_phases {vectors vdd {name v(clk)}} {
    set times [schematic::vector $vectors time]
    set end [lindex $times end]
    set half [expr {$vdd / 2.0}]
    set rises [schematic::crossings $vectors $name $half rise [lindex $times 0] $end]
    set falls [schematic::crossings $vectors $name $half fall [lindex $times 0] $end]
    if {[llength $rises] == 0 || [lindex $rises 0] > 2e-9} {
        error "$name does not rise in the first 2 ns"
    }
    set phases {}
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        lappend phases [list $rise $fall]
    }
    return $phases
}

# Problems of the outputs Q and QN in the cycles of PHASES, each expected to
# show the bit of EXPECTED (0, 1, or s for the spacer) in evaluation and the
# spacer in precharge, judged at 10 % and 90 % of VDD. A cycle needs the
# next rising edge; EXTRA_NS adds samples every so many ns in long phases.
proc schematic::function_errors {vectors vdd phases expected q qn {extra_ns 0}} {
    if {[llength $phases] < [llength $expected] + 1} {
        error "[llength $expected] cycles to check, but [llength $phases] clock cycles in the run"
    }
    set problems {}
    foreach phase [lrange $phases 0 end-1] next [lrange $phases 1 end] bit $expected {
        if {$bit eq ""} {
            break
        }
        lassign $phase rise fall
        set next [lindex $next 0]
        if {$fall eq "" || $next eq ""} {
            error "a cycle has no falling or next rising edge of CLK"
        }
        lappend problems {*}[schematic::level_problems $vectors $vdd \
            [schematic::cycle_checks $rise $fall $next $bit $extra_ns] $q $qn]
    }
    return $problems
}

# Sample times and expected outputs of one cycle: {time want ...}.
proc schematic::cycle_checks {rise fall next bit {extra_ns 0}} {
    variable sample_ns
    lassign $sample_ns pre_after pre_before eval_after eval_before
    set checks {}
    foreach t [schematic::samples $rise $fall $pre_after $pre_before $extra_ns] {
        lappend checks $t s
    }
    foreach t [schematic::samples $fall $next $eval_after $eval_before $extra_ns] {
        lappend checks $t $bit
    }
    return $checks
}

# Problems of Q and QN at each {time want} of CHECKS, want being 0, 1 or s.
proc schematic::level_problems {vectors vdd checks q qn} {
    set problems {}
    foreach {t want} $checks {
        switch -- $want {
            s       { set levels {0 0} }
            0       { set levels {0 1} }
            1       { set levels {1 0} }
            default { error "expected output '$want' is neither 0, 1 nor s" }
        }
        foreach name [list $q $qn] level $levels {
            set volts [schematic::value_at $vectors $name $t]
            if {[catch {measure::level $name $volts $vdd} seen] || $seen != $level} {
                lappend problems [format "%s = %.3f V at %.3f ns, %s expected" \
                    $name $volts [expr {$t * 1e9}] [expr {$want eq "s" ? "spacer" : $level}]]
            }
        }
    }
    return $problems
}

# Sample times of a phase FROM..TO: AFTER ns in, BEFORE ns before its end,
# and every EXTRA ns between them.
proc schematic::samples {from to after before extra} {
    set first [expr {$from + $after * 1e-9}]
    set last  [expr {$to - $before * 1e-9}]
    if {$last < $first} {
        error [format "a phase of %.3f ns is too short to sample" [expr {($to - $from) * 1e9}]]
    }
    set times [list $first]
    if {$extra > 0} {
        for {set t [expr {$first + $extra * 1e-9}]} {$t < $last} {set t [expr {$t + $extra * 1e-9}]} {
            lappend times $t
        }
    }
    lappend times $last
    return $times
}

# Instants of the internal clocks in the cycle starting at RISE: CKM rising
# (end of the master's precharge), CKM falling (end of its evaluation), CKS
# rising (end of the slave's precharge) and CKS falling after NEXT (end of
# the slave's evaluation).
proc schematic::stage_instants {vectors vdd prefix rise fall next following} {
    set half [expr {$vdd / 2.0}]
    set ckm v(${prefix}ckm)
    set cks v(${prefix}cks)
    set ckm_rise [schematic::crossing $vectors $ckm $half rise $rise $next]
    set ckm_fall [schematic::crossing $vectors $ckm $half fall [expr {max($fall, $ckm_rise)}] $following]
    set cks_rise [schematic::crossing $vectors $cks $half rise $fall $following]
    set cks_fall [schematic::crossing $vectors $cks $half fall [expr {max($next, $cks_rise)}] $following]
    return [dict create ckm_rise $ckm_rise ckm_fall $ckm_fall cks_rise $cks_rise cks_fall $cks_fall]
}

# Distance of a node from the level it must hold, in percent of VDD.
proc schematic::residual_pct {volts level vdd} {
    return [expr {($level ? $vdd - $volts : $volts) / $vdd * 100.0}]
}

# Worst node of a reading, a list of {node instant level}, in one cycle.
# Returns {percent node}.
proc schematic::reading_residual {vectors vdd prefix instants reading} {
    set worst -Inf
    set where ""
    foreach {node instant level} $reading {
        if {![dict exists $instants $instant]} {
            error "no instant $instant for node $node"
        }
        set volts [schematic::value_at $vectors v(${prefix}$node) [dict get $instants $instant]]
        set pct [schematic::residual_pct $volts $level $vdd]
        if {$pct > $worst} {
            set worst $pct
            set where $node
        }
    }
    return [list $worst $where]
}

# Resolved reading of a cycle that holds BIT: the master's stage nodes as
# the slave starts to evaluate, the slave's at the end of its evaluation,
# the node that fell against 0 and the other against VDD.
proc schematic::resolved_reading {bit} {
    set low  [expr {$bit ? "t" : "f"}]
    set high [expr {$bit ? "f" : "t"}]
    return [list mb_$low cks_rise 0 mb_$high cks_rise 1 sb_$low cks_fall 0 sb_$high cks_fall 1]
}

# Worst of VALUES by PICK (max or min) with the matching entry of LABELS.
proc schematic::worst {values labels pick} {
    if {[llength $values] == 0 || [llength $values] != [llength $labels]} {
        error "worst of [llength $values] values and [llength $labels] labels"
    }
    set best [lindex $values 0]
    set label [lindex $labels 0]
    foreach value $values item $labels {
        if {$pick eq "max" ? $value > $best : $value < $best} {
            set best $value
            set label $item
        }
    }
    return [list $best $label]
}

# Clock-to-Q of one output over the cycles in which it carries a 1: CLK
# falling to its rise and the next CLK rise to its fall, mean of the cycles.
proc schematic::output_delays {vectors vdd phases cycles bits name} {
    set half [expr {$vdd / 2.0}]
    set rises {}
    set falls {}
    foreach n $cycles bit $bits {
        if {!$bit} {
            continue
        }
        lassign [lindex $phases $n] rise fall
        set next [lindex $phases $n+1 0]
        set after [lindex $phases $n+1 1]
        set up [schematic::crossing $vectors $name $half rise $fall $next]
        set down [schematic::crossing $vectors $name $half fall $next $after]
        lappend rises [expr {($up - $fall) * 1e12}]
        lappend falls [expr {($down - $next) * 1e12}]
    }
    if {[llength $rises] == 0} {
        error "$name carries no 1 in the measured cycles"
    }
    return [list [expr {[tcl::mathop::+ 0.0 {*}$rises] / [llength $rises]}] \
                 [expr {[tcl::mathop::+ 0.0 {*}$falls] / [llength $falls]}]]
}

# 0 to COUNT - 1
proc schematic::indices {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# Every figure of the back-to-back run.
proc schematic::analyse_run {vectors vdd} {
    variable settle_bits
    variable sequence
    variable reset_reading

    set phases [schematic::clock_phases $vectors $vdd]
    set count [llength [schematic::bits]]
    if {[llength $phases] < $count + 3} {
        error "the run holds [llength $phases] clock cycles, [expr {$count + 3}] expected"
    }

    # Function of every cycle up to the last counted one, cycle COUNT
    set expected [lmap n [schematic::indices [expr {$count + 1}]] {schematic::expected_bit $n}]
    set problems [schematic::function_errors $vectors $vdd [lrange $phases 0 $count+1] \
                      $expected v(q2) v(q2n)]
    dict set figures function_errors [llength $problems]
    dict set figures function_problems $problems

    # Measured cycles
    set first [expr {[llength $settle_bits] + 2}]
    set cycles [lmap k [schematic::indices [llength $sequence]] {expr {$first + $k}}]
    set charges {}
    set resets {}
    set reset_labels {}
    set resolved {}
    set resolved_labels {}
    set clock_problems {}
    foreach n $cycles {
        lassign [lindex $phases $n] rise fall
        set next [lindex $phases $n+1 0]
        set following [lindex $phases $n+1 1]
        set bit [schematic::expected_bit $n]
        lappend charges [schematic::charge $vectors i(vdut) $rise $next]
        if {[catch {schematic::stage_instants $vectors $vdd xdut. $rise $fall $next $following} instants]} {
            lappend clock_problems "cycle $n: $instants"
            continue
        }
        lassign [schematic::reading_residual $vectors $vdd xdut. $instants $reset_reading] pct node
        lappend resets $pct
        lappend reset_labels "$node in cycle $n"
        lassign [schematic::reading_residual $vectors $vdd xdut. $instants \
                     [schematic::resolved_reading $bit]] pct node
        lappend resolved $pct
        lappend resolved_labels "$node in cycle $n"
    }

    # Charge, given only when every cycle is right
    dict set figures charges_fc [lmap charge $charges {expr {$charge * 1e15}}]
    dict set figures charge_mean_fc [expr {[tcl::mathop::+ 0.0 {*}$charges] / [llength $charges] * 1e15}]
    if {[llength $problems] == 0} {
        dict set figures charge_spread_pct [schematic::spread_pct $charges]
    }

    # Discharge readings, given only when every cycle has its clock edges
    if {[llength $clock_problems] > 0} {
        dict set figures clock_problems $clock_problems
    } else {
        lassign [schematic::worst $resets $reset_labels max] pct label
        dict set figures discharge_reset_pct $pct
        dict set figures discharge_reset_at $label
        lassign [schematic::worst $resolved $resolved_labels max] pct label
        dict set figures discharge_resolved_pct $pct
        dict set figures discharge_resolved_at $label
    }

    # Clock-to-Q, where every edge is there to be timed
    if {[catch {schematic::clock_to_q $vectors $vdd $phases $cycles} delays]} {
        dict set figures tcq_problem $delays
        return $figures
    }
    return [dict merge $figures $delays]
}

proc schematic::clock_to_q {vectors vdd phases cycles} {
    set bits [lmap n $cycles {schematic::expected_bit $n}]
    set inverse [lmap bit $bits {expr {1 - $bit}}]
    lassign [schematic::output_delays $vectors $vdd $phases $cycles $bits v(q2)] q_rise q_fall
    lassign [schematic::output_delays $vectors $vdd $phases $cycles $inverse v(q2n)] qn_rise qn_fall
    dict set figures tcq_rise_q_ps  $q_rise
    dict set figures tcq_fall_q_ps  $q_fall
    dict set figures tcq_rise_qn_ps $qn_rise
    dict set figures tcq_fall_qn_ps $qn_fall
    lassign [schematic::worst \
        [list [measure::imbalance_pct $q_rise $q_fall] [measure::imbalance_pct $qn_rise $qn_fall]] \
        {Q Q_N} max] pct output
    dict set figures tcq_imbalance_pct $pct
    dict set figures tcq_imbalance_at $output
    dict set figures skew_eval_ps [expr {abs($q_rise - $qn_rise)}]
    dict set figures skew_pre_ps  [expr {abs($q_fall - $qn_fall)}]
    return $figures
}

# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

# Reset release: the toggle leaves reset at RELEASE_PS from the rising edge
# of cycle 2. Before the edge, the pair (0,1) must stand at the edge and
# the toggle continue (1,0), (0,1); at or after it, the edge stores (0,1)
# for cycle 2 and the toggle continues (1,0).
proc schematic::release_problems {vectors vdd release_ps} {
    set phases [schematic::clock_phases $vectors $vdd]
    if {[llength $phases] < 5} {
        error "a release trial needs five clock cycles"
    }
    set edge [lindex $phases 2 0]
    set problems {}
    if {$release_ps < 0} {
        foreach name {v(q) v(qn)} level {0 1} {
            set volts [schematic::value_at $vectors $name $edge]
            if {[catch {measure::level $name $volts $vdd} seen] || $seen != $level} {
                lappend problems [format "%s = %.3f V at the edge, %d expected" $name $volts $level]
            }
        }
        set expected {1 0}
    } else {
        set expected {0 1}
    }
    lappend problems {*}[schematic::function_errors $vectors $vdd [lrange $phases 2 4] \
                             $expected v(q) v(qn)]
    return $problems
}

# Failing windows of a sweep: a sorted dict of point to pass (1) or fail
# (0) gives a list of {first last} failing runs.
proc schematic::failing_windows {results} {
    set windows {}
    set open ""
    set last ""
    foreach point [lsort -real [dict keys $results]] {
        set pass [dict get $results $point]
        if {!$pass && $open eq ""} {
            set open $point
        }
        if {$pass && $open ne ""} {
            lappend windows [list $open $last]
            set open ""
        }
        set last $point
    }
    if {$open ne ""} {
        lappend windows [list $open $last]
    }
    return $windows
}

# Points of a finer pass: every STEP ps strictly between neighbours whose
# results differ.
proc schematic::refine {results step} {
    set points [lsort -real [dict keys $results]]
    set fine {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[dict get $results $a] != [dict get $results $b]} {
            for {set p [expr {$a + $step}]} {$p < $b} {incr p $step} {
                lappend fine $p
            }
        }
    }
    return $fine
}

# Recovery and removal from the release sweep: the latest failing release
# before the edge and the latest failing one at or after it, in ps. A
# failing point at either end of the sweep leaves the figure undecided.
proc schematic::recovery_removal {results} {
    set points [lsort -real [dict keys $results]]
    if {![dict get $results [lindex $points 0]] || ![dict get $results [lindex $points end]]} {
        error "a release at the end of the sweep fails, so the window is wider than the sweep"
    }
    set recovery 0
    set removal 0
    foreach point $points {
        if {[dict get $results $point]} {
            continue
        }
        if {$point < 0} {
            set recovery [expr {max($recovery, -$point + 1)}]
        } else {
            set removal [expr {max($removal, $point + 1)}]
        }
    }
    # Every release outside the windows passes.
    foreach point $points {
        if {(($point < 0 && -$point >= $recovery) || ($point >= 0 && $point >= $removal))
            && ![dict get $results $point]} {
            error "release at $point ps fails outside the windows"
        }
    }
    return [list $recovery $removal]
}

# The run of passing points that starts at one end of a sweep, from the
# greatest point down (FROM high) or from the least point up (FROM low),
# and its last point. A failure at the end, or no failure at all, leaves
# the figure undecided.
proc schematic::passing_run {results from} {
    set order [expr {$from eq "high" ? "-decreasing" : "-increasing"}]
    set points [lsort -real $order [dict keys $results]]
    if {![dict get $results [lindex $points 0]]} {
        error "the trial at [lindex $points 0] ps, the end of the sweep, fails"
    }
    set last [lindex $points 0]
    foreach point $points {
        if {![dict get $results $point]} {
            break
        }
        set last $point
    }
    if {$last == [lindex $points end]} {
        error "every trial from [lindex $points 0] to $last ps passes, so the figure lies beyond the sweep"
    }
    return $last
}

# Least width: every wider trial passes.
proc schematic::least_passing {results} {
    return [schematic::passing_run $results high]
}

# Greatest hold lag: every shorter lag passes.
proc schematic::greatest_passing {results} {
    return [schematic::passing_run $results low]
}

# Width trial problems. KIND is high or low; cycle 3 has the narrow phase.
# The toggle must show 0, 1, 0, 1, 0, 1 in cycles 0 to 5 (cycle 3 is not
# sampled), and the readings of the narrow cycle hold: for CLK high, the
# master's resolved node below 10 % and both slave stage nodes above 90 %
# of VDD as the slave starts to evaluate; for CLK low, both master stage
# nodes above 90 % as the master evaluates again, and the slave's resolved
# node below 10 % at the end of its evaluation.
proc schematic::width_problems {vectors vdd kind} {
    set phases [schematic::clock_phases $vectors $vdd]
    if {[llength $phases] < 7} {
        error "a width trial needs seven clock cycles"
    }
    set problems [schematic::function_errors $vectors $vdd [lrange $phases 0 3] {0 1 0} v(q) v(qn)]
    lappend problems {*}[schematic::function_errors $vectors $vdd [lrange $phases 4 6] {0 1} v(q) v(qn)]

    lassign [lindex $phases 3] rise fall
    set next [lindex $phases 4 0]
    set following [lindex $phases 4 1]
    set instants [schematic::stage_instants $vectors $vdd xreg. $rise $fall $next $following]
    set bit 1
    set fell [expr {$bit ? "t" : "f"}]
    if {$kind eq "high"} {
        set checks [list mb_$fell cks_rise 0 sb_t cks_rise 1 sb_f cks_rise 1]
    } elseif {$kind eq "low"} {
        # the master's next evaluation starts at CKM rising after NEXT
        set half [expr {$vdd / 2.0}]
        dict set instants ckm_next [schematic::crossing $vectors v(xreg.ckm) $half rise $next $following]
        set checks [list mb_t ckm_next 1 mb_f ckm_next 1 sb_$fell cks_fall 0]
    } else {
        error "width kind '$kind' is neither high nor low"
    }
    foreach {node instant level} $checks {
        set volts [schematic::value_at $vectors v(xreg.$node) [dict get $instants $instant]]
        set pct [schematic::residual_pct $volts $level $vdd]
        if {$pct > 10.0} {
            lappend problems [format "%s %.1f %% of VDD from its level at %s" $node $pct $instant]
        }
    }
    return $problems
}

# Hold trial: the receiver must show the driver's bits one cycle later.
proc schematic::hold_problems {vectors vdd bits} {
    set phases [schematic::clock_phases $vectors $vdd v(clkr)]
    set expected [concat {0 0} $bits]
    return [schematic::function_errors $vectors $vdd $phases $expected v(q2) v(q2n)]
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# One line for every broken limit, none when all hold.
proc schematic::broken_limits {figures} {
    variable limits
    set broken {}
    if {![dict exists $figures function_errors]} {
        lappend broken "function: no result"
    } elseif {[dict get $figures function_errors] != 0} {
        lappend broken "function: [dict get $figures function_errors] wrong output samples"
    }
    foreach {name bound limit} $limits {
        if {![dict exists $figures $name] || ![measure::finite [dict get $figures $name]]} {
            lappend broken "no figure $name"
            continue
        }
        set value [dict get $figures $name]
        if {$bound eq "min" ? $value < $limit : $value > $limit} {
            lappend broken [format "%s = %.3f, must be %s %s" $name $value \
                                [expr {$bound eq "min" ? ">=" : "<="}] $limit]
        }
    }
    return $broken
}

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

# Netlist of the study: the table's CDL with NODE_FF from every internal
# node to VGND. Returns {subckt data_nodes}.
proc schematic::subcircuit {folder} {
    variable cell
    variable circuit
    variable node_ff
    set cdl [gums::write_cdl $cell [file join $folder $cell.cdl] $circuit]
    set text [read [set handle [open $cdl r]]][close $handle]
    set devices [schematic::netlist]
    set ports [schematic::ports]
    set subckt [schematic::stand_in $text $cell [schematic::internal_nodes $devices $ports] \
                    [expr {$node_ff * 1e-15}]]
    return [list $subckt [schematic::data_nodes $devices $ports]]
}

# Runs a deck of COUNT trials in FOLDER and returns the vector files.
proc schematic::run_trials {folder name text count} {
    set deck [measure::write_deck $folder $name $text]
    set files [lmap number [schematic::indices $count] {file join $folder trial$number.txt}]
    file delete {*}$files
    measure::run_ngspice $deck $folder
    return $files
}

# Pass (1) or fail (0) of each point: JUDGE, a command prefix, is given
# the vectors and the point and returns the problems. A trial whose
# analysis fails is a failing trial; the first problem of each failure is
# kept in the variable named by NOTES.
proc schematic::judge {files points names judge notes} {
    upvar 1 $notes kept
    set results [dict create]
    foreach file $files point $points {
        set vectors [schematic::read_vectors $file $names]
        if {[catch {{*}$judge $vectors $point} problems]} {
            set problems [list "analysis: $problems"]
        }
        dict set results $point [expr {[llength $problems] == 0}]
        if {[llength $problems] > 0} {
            dict set kept $point [lindex $problems 0]
        }
    }
    return $results
}

proc schematic::grid {spec} {
    lassign $spec first last step
    if {![string is integer -strict $step] || $step <= 0 || $last < $first} {
        error "grid $spec is empty"
    }
    set points {}
    for {set p $first} {$p <= $last} {incr p $step} {
        lappend points $p
    }
    return $points
}

# Coarse grid, then every 1 ps between neighbours that differ. DECK, TRIAL
# and JUDGE are command prefixes: DECK takes the trials and gives the deck
# text, TRIAL takes a point and gives its {source points} pairs.
proc schematic::search {folder name grid deck trial names judge notes} {
    upvar 1 $notes kept
    set results [dict create]
    set points [schematic::grid $grid]
    set pass 0
    foreach step [lrange $grid 3 end] {
        if {[llength $points] > 0} {
            set trials [lmap point $points {{*}$trial $point}]
            set files [schematic::run_trials [file join $folder pass$pass] $name.sp \
                           [{*}$deck $trials] [llength $points]]
            set results [dict merge $results [schematic::judge $files $points $names $judge kept]]
        }
        set points [schematic::refine $results $step]
        incr pass
    }
    if {[llength $points] > 0} {
        set trials [lmap point $points {{*}$trial $point}]
        set files [schematic::run_trials [file join $folder pass$pass] $name.sp \
                       [{*}$deck $trials] [llength $points]]
        set results [dict merge $results [schematic::judge $files $points $names $judge kept]]
    }
    return $results
}

# The kept problem of each of POINTS.
proc schematic::print_notes {notes points} {
    foreach point $points {
        if {[dict exists $notes $point]} {
            puts "# $point ps: [dict get $notes $point]"
        }
    }
}

proc schematic::toggle_names {nodes} {
    return [schematic::vectors_wanted reg [concat $nodes CKM CKS] {v(q) v(qn)}]
}

# ----------------------------------------------------------------------------
# Back-to-back run
# ----------------------------------------------------------------------------

proc schematic::part_run {corner folder} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    lassign [schematic::subcircuit $folder] subckt nodes
    set text [schematic::run_deck $corner $subckt $nodes]
    set files [schematic::run_trials $folder run.sp $text 1]
    set names [schematic::run_names $nodes]
    set figures [schematic::analyse_run [schematic::read_vectors [lindex $files 0] $names] $vdd]

    foreach problem [lrange [dict get $figures function_problems] 0 4] {
        puts "# $problem"
    }
    puts [measure::figure function_errors [dict get $figures function_errors] 0]
    puts [measure::figure charge_mean_fc [dict get $figures charge_mean_fc] 2]
    if {[dict exists $figures charge_spread_pct]} {
        puts [measure::figure charge_spread_pct [dict get $figures charge_spread_pct] 3]
    } else {
        puts "# no charge spread: a cycle is wrong"
    }
    foreach {name digits} {
        discharge_reset_pct    2
        discharge_resolved_pct 2
        tcq_rise_q_ps          1
        tcq_fall_q_ps          1
        tcq_rise_qn_ps         1
        tcq_fall_qn_ps         1
        tcq_imbalance_pct      2
        skew_eval_ps           1
        skew_pre_ps            1
    } {
        if {[dict exists $figures $name]} {
            puts [measure::figure $name [dict get $figures $name] $digits]
        }
    }
    foreach {key text} {
        discharge_reset_at    "worst reset reading"
        discharge_resolved_at "worst resolved reading"
        tcq_imbalance_at      "worse imbalance"
        clock_problems        "no discharge readings"
        tcq_problem           "no clock-to-Q"
    } {
        if {[dict exists $figures $key]} {
            puts "# $text: [dict get $figures $key]"
        }
    }
    return [schematic::broken_limits $figures]
}

# The same run with four times the load on every output: clock-to-Q and
# function only.
proc schematic::part_heavy {corner folder} {
    variable corners
    variable load_ff
    variable heavy_factor
    set vdd [dict get $corners $corner vdd]
    set saved $load_ff
    set load_ff [expr {$saved * $heavy_factor}]
    try {
        lassign [schematic::subcircuit $folder] subckt nodes
        set text [schematic::run_deck $corner $subckt $nodes]
    } finally {
        set load_ff $saved
    }
    set files [schematic::run_trials $folder run.sp $text 1]
    set figures [schematic::analyse_run \
        [schematic::read_vectors [lindex $files 0] [schematic::run_names $nodes]] $vdd]
    puts "# [format %g [expr {$load_ff * $heavy_factor}]] fF on every output"
    foreach problem [lrange [dict get $figures function_problems] 0 4] {
        puts "# $problem"
    }
    puts [measure::figure function_errors [dict get $figures function_errors] 0]
    foreach {name digits} {
        tcq_rise_q_ps 1  tcq_fall_q_ps 1  tcq_rise_qn_ps 1  tcq_fall_qn_ps 1  tcq_imbalance_pct 2
    } {
        if {[dict exists $figures $name]} {
            puts [measure::figure heavy_$name [dict get $figures $name] $digits]
        }
    }
    set broken {}
    if {[dict get $figures function_errors] != 0} {
        lappend broken "heavy load: [dict get $figures function_errors] wrong output samples"
    }
    if {![dict exists $figures tcq_imbalance_pct]} {
        lappend broken "heavy load: no clock-to-Q"
    } elseif {[dict get $figures tcq_imbalance_pct] > 2.5} {
        lappend broken [format "heavy load: tcq_imbalance_pct = %.3f, must be <= 2.5" \
                            [dict get $figures tcq_imbalance_pct]]
    }
    return $broken
}

# ----------------------------------------------------------------------------
# Hold
# ----------------------------------------------------------------------------

variable schematic::hold_bits {1 0}

proc schematic::hold_trial {vdd count lag_ps} {
    return [list Vclkr [schematic::edge_points \
        [schematic::clock_edges $count {} {} [expr {$lag_ps * 1e-12}]] $vdd]]
}

proc schematic::hold_judge {vdd bits vectors lag_ps} {
    return [schematic::hold_problems $vectors $vdd $bits]
}

proc schematic::part_hold {corner folder} {
    variable corners
    variable hold_grid
    variable hold_bits
    set vdd [dict get $corners $corner vdd]
    set count [expr {[llength $hold_bits] + 3}]
    lassign [schematic::subcircuit $folder] subckt nodes
    set stop [expr {[lindex [schematic::clock_edges $count] end] + 1.2e-9}]
    set results [schematic::search $folder hold $hold_grid \
        [list schematic::hold_deck $corner $subckt $hold_bits $stop] \
        [list schematic::hold_trial $vdd $count] \
        {v(clk) v(clkr) v(q2) v(q2n)} \
        [list schematic::hold_judge $vdd $hold_bits] notes]
    set margin [schematic::greatest_passing $results]
    schematic::print_notes $notes [expr {$margin + 1}]
    puts [measure::figure hold_margin_ps $margin 0]
    return {}
}

# ----------------------------------------------------------------------------
# Reset release sweep
# ----------------------------------------------------------------------------

proc schematic::release_trial {vdd edge release_ps} {
    return [list Vrb [schematic::reset_points $vdd [expr {$edge + $release_ps * 1e-12}]]]
}

proc schematic::release_judge {vdd vectors release_ps} {
    return [schematic::release_problems $vectors $vdd $release_ps]
}

proc schematic::part_release {corner folder} {
    variable corners
    variable release_grid
    set vdd [dict get $corners $corner vdd]
    lassign [schematic::subcircuit $folder] subckt nodes
    set edges [schematic::clock_edges 6]
    set edge [lindex $edges 4]
    set stop [expr {[lindex $edges 8] + 0.5e-9}]
    set results [schematic::search $folder release $release_grid \
        [list schematic::toggle_deck $corner "reset release sweep" $subckt $nodes \
             [schematic::edge_points $edges $vdd] [schematic::reset_points $vdd 2.2e-9] \
             $stop] \
        [list schematic::release_trial $vdd $edge] \
        [schematic::toggle_names $nodes] \
        [list schematic::release_judge $vdd] notes]
    set windows [schematic::failing_windows $results]
    schematic::print_notes $notes [concat {*}$windows]
    puts "# failing windows (ps from the rising edge): $windows"
    lassign [schematic::recovery_removal $results] recovery removal
    puts [measure::figure recovery_ps $recovery 0]
    puts [measure::figure removal_ps $removal 0]
    return {}
}

# ----------------------------------------------------------------------------
# Reset in each clock phase
# ----------------------------------------------------------------------------

# Instants of the phase trials: RESET_B pulled low in cycle 3 and let go in
# cycle 5, each 2.5 ns into CLK high or CLK low.
proc schematic::phase_times {edges assert release} {
    set offset 2.5e-9
    set index [dict create high 0 low 1]
    return [list \
        [expr {[lindex $edges [expr {6 + [dict get $index $assert]}]] + $offset}] \
        [expr {[lindex $edges [expr {10 + [dict get $index $release]}]] + $offset}]]
}

# The toggle shows 0, 1, 0, 1 in cycles 0 to 3, the spacer from 1 ns after
# RESET_B falls until it rises, and (0,1), (1,0), (0,1) in the evaluations
# of cycles 5 to 7. Samples within 1 ns after either change are skipped.
proc schematic::phase_problems {vectors vdd assert release} {
    set phases [schematic::clock_phases $vectors $vdd]
    if {[llength $phases] < 9} {
        error "a phase trial needs nine clock cycles"
    }
    set checks {}
    foreach phase [lrange $phases 0 7] next [lrange $phases 1 8] bit {0 1 0 1 s 0 1 0} {
        lassign $phase rise fall
        foreach {t want} [schematic::cycle_checks $rise $fall [lindex $next 0] $bit] {
            if {($t >= $assert && $t < $assert + 1e-9) || ($t >= $release && $t < $release + 1e-9)} {
                continue
            }
            if {$t >= $assert + 1e-9 && $t < $release} {
                set want s
            }
            lappend checks $t $want
        }
    }
    return [schematic::level_problems $vectors $vdd $checks v(q) v(qn)]
}

proc schematic::part_phases {corner folder} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    lassign [schematic::subcircuit $folder] subckt nodes
    set edges [schematic::clock_edges 10]
    set stop [expr {[lindex $edges 16] + 0.5e-9}]
    set cases {high high high low low high low low}
    set trials {}
    foreach {assert release} $cases {
        lassign [schematic::phase_times $edges $assert $release] down up
        lappend trials [list Vrb [schematic::reset_points $vdd 2.2e-9 [list $down $up]]]
    }
    set text [schematic::toggle_deck $corner "reset in each clock phase" $subckt $nodes \
        [schematic::edge_points $edges $vdd] [lindex $trials 0 1] $stop $trials]
    set files [schematic::run_trials $folder phases.sp $text [llength $trials]]
    set failed 0
    foreach {assert release} $cases file $files {
        lassign [schematic::phase_times $edges $assert $release] down up
        set vectors [schematic::read_vectors $file [schematic::toggle_names $nodes]]
        set problems [schematic::phase_problems $vectors $vdd $down $up]
        puts "# asserted in CLK $assert, released in CLK $release:\
              [expr {[llength $problems] ? [lindex $problems 0] : "right"}]"
        incr failed [expr {[llength $problems] > 0}]
    }
    puts [measure::figure phase_trials_failed $failed 0]
    return [expr {$failed ? [list "reset: $failed phase trials fail"] : {}}]
}

# ----------------------------------------------------------------------------
# Clock stopped
# ----------------------------------------------------------------------------

# CLK stays high for STOP_NS in cycle 3 and low for STOP_NS in cycle 6; the
# toggle must go on through both, sampled every 100 ns in the long phases.
proc schematic::part_stop {corner folder} {
    variable corners
    variable stop_ns
    set vdd [dict get $corners $corner vdd]
    lassign [schematic::subcircuit $folder] subckt nodes
    set long [expr {$stop_ns * 1e-9}]
    set edges [schematic::clock_edges 10 [list 3 $long] [list 6 $long]]
    set stop [expr {[lindex $edges 18] + 0.5e-9}]
    set text [schematic::toggle_deck $corner "clock stopped" $subckt $nodes \
        [schematic::edge_points $edges $vdd] [schematic::reset_points $vdd 2.2e-9] $stop {{}}]
    set files [schematic::run_trials $folder stop.sp $text 1]
    set vectors [schematic::read_vectors [lindex $files 0] [schematic::toggle_names $nodes]]
    set phases [schematic::clock_phases $vectors $vdd]
    set problems [schematic::function_errors $vectors $vdd $phases {0 1 0 1 0 1 0 1 0} \
                      v(q) v(qn) 100]
    lappend problems {*}[schematic::stopped_reset $corner [file join $folder reset] $subckt $nodes]
    foreach problem [lrange $problems 0 4] {
        puts "# $problem"
    }
    puts [measure::figure stop_errors [llength $problems] 0]
    return [expr {[llength $problems] ? [list "clock stopped: [llength $problems] wrong samples"] : {}}]
}

# The slave holds its pair without its keepers while RESET_B is low, so
# reset is also held through CLK stopped low: RESET_B falls in the
# evaluation of cycle 2, the edge of cycle 3 stores (0,1), and RESET_B
# rises halfway through a CLK low phase of STOP_NS. The outputs show the
# spacer until then, (0,1) for the rest of the phase, and the toggle after.
proc schematic::stopped_reset {corner folder subckt nodes} {
    variable corners
    variable stop_ns
    set vdd [dict get $corners $corner vdd]
    set long [expr {$stop_ns * 1e-9}]
    set edges [schematic::clock_edges 8 {} [list 3 $long]]
    set down [expr {[lindex $edges 5] + 2.5e-9}]
    set up   [expr {[lindex $edges 7] + $long / 2.0}]
    set stop [expr {[lindex $edges 14] + 0.5e-9}]
    set text [schematic::toggle_deck $corner "reset through a stopped clock" $subckt $nodes \
        [schematic::edge_points $edges $vdd] [schematic::reset_points $vdd 2.2e-9 [list $down $up]] \
        $stop {{}}]
    set files [schematic::run_trials $folder stop.sp $text 1]
    set vectors [schematic::read_vectors [lindex $files 0] [schematic::toggle_names $nodes]]
    set phases [schematic::clock_phases $vectors $vdd]
    set checks {}
    foreach t [schematic::samples $down $up 1.0 0.1 100] {
        lappend checks $t s
    }
    foreach t [schematic::samples $up [lindex $phases 4 0] 1.0 0.1 100] {
        lappend checks $t 0
    }
    set problems [schematic::function_errors $vectors $vdd [lrange $phases 0 2] {0 1} v(q) v(qn)]
    lappend problems {*}[schematic::level_problems $vectors $vdd $checks v(q) v(qn)]
    lappend problems {*}[schematic::function_errors $vectors $vdd [lrange $phases 4 7] {1 0 1} v(q) v(qn)]
    return $problems
}

# ----------------------------------------------------------------------------
# Least CLK widths
# ----------------------------------------------------------------------------

proc schematic::width_trial {vdd kind width_ps} {
    set width [expr {$width_ps * 1e-12}]
    set high [expr {$kind eq "high" ? [list 3 $width] : {}}]
    set low  [expr {$kind eq "low"  ? [list 3 $width] : {}}]
    return [list Vclk [schematic::edge_points [schematic::clock_edges 7 $high $low] $vdd]]
}

proc schematic::width_judge {vdd kind vectors width_ps} {
    return [schematic::width_problems $vectors $vdd $kind]
}

proc schematic::least_width {kind corner folder} {
    variable corners
    variable width_grid
    set vdd [dict get $corners $corner vdd]
    lassign [schematic::subcircuit $folder] subckt nodes
    set edges [schematic::clock_edges 7]
    set stop [expr {[lindex $edges 12] + 0.5e-9}]
    set results [schematic::search $folder width $width_grid \
        [list schematic::toggle_deck $corner "CLK $kind width" $subckt $nodes \
             [schematic::edge_points $edges $vdd] [schematic::reset_points $vdd 2.2e-9] $stop] \
        [list schematic::width_trial $vdd $kind] \
        [schematic::toggle_names $nodes] \
        [list schematic::width_judge $vdd $kind] notes]
    set least [schematic::least_passing $results]
    set below [lindex [lsort -real [lmap point [dict keys $notes] {
        expr {$point < $least ? $point : [continue]}}]] end]
    if {$below ne ""} {
        puts "# $below ps: [dict get $notes $below]"
    }
    puts [measure::figure clk_${kind}_min_ps $least 0]
    return {}
}

proc schematic::part_high {corner folder} {
    return [schematic::least_width high $corner $folder]
}

proc schematic::part_low {corner folder} {
    return [schematic::least_width low $corner $folder]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

variable schematic::parts {run heavy hold release phases stop high low}

proc schematic::main {arguments} {
    variable corners
    variable parts
    global env

    set corner ss
    set chosen $parts
    set work [file join $::root build schematic]
    set usage "usage: tclsh scripts/wddlff_schematic.tcl ?-corner ss|tt? ?-part PART? ?-work DIR?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -corner { set corner $value }
            -part   { set chosen $value }
            -work   { set work $value }
            default { error $usage }
        }
    }
    if {![dict exists $corners $corner]} {
        error "no corner '$corner'; the study knows [join [dict keys $corners] { and }]"
    }
    foreach part $chosen {
        if {$part ni $parts} {
            error "no part '$part'; the study has [join $parts {, }]"
        }
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library $library"
    }

    puts "# gums_wddlff_1 sense-amplifier schematic, $corner,\
          [format %.2f [dict get $corners $corner vdd]] V, [dict get $corners $corner temp] C"
    set broken {}
    foreach part $chosen {
        set started [clock milliseconds]
        puts "# part $part"
        lappend broken {*}[schematic::part_$part $corner \
                               [file normalize [file join $work $corner $part]]]
        puts "# part $part took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    }
    if {[llength $broken] > 0} {
        error "broken: [join $broken {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {schematic::main $argv} message]} {
        puts stderr "wddlff_schematic: $message"
        exit 1
    }
    exit 0
}
