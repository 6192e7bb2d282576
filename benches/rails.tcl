# ----------------------------------------------------------------------------
# rails.tcl    Output rail balance bench of the dual-rail register
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gums spice.tcl]

namespace eval rails {
    # Reference point
    variable slew_ps      50.0
    variable period_ns    10.0
    variable release_ns   2.0
    variable stop_ns      31.0
    variable step_ps      2.0
    variable load_ff      5.0

    # Node read for each output; the instance line connects Q to q_TAG and
    # Q_N to q_n_TAG on its own
    variable probes {Q q Q_N q_n}

    # Node of each input and supply port
    variable port_nodes {
        CLK     clk
        D       d
        D_N     dn
        RESET_B rb
        VGND    0
        VNB     0
        VPWR    vdd
        VPB     vdd
    }

    # CLK is high from 0 and falls at 5, 15 and 25 ns. Each rail carries a
    # valid 1 in the low phase that starts at the listed time.
    variable data {
        D   {5 25}
        D_N {15}
    }

    # Timed edges: figure, CLK edge in ns, CLK direction, output, direction
    variable edges {
        q_rise   15 fall Q   rise
        q_fall   20 rise Q   fall
        q_n_rise 25 fall Q_N rise
        q_n_fall 30 rise Q_N fall
    }

    # Levels of Q and Q_N: name, time in ns, Q, Q_N
    variable states {
        reset    7.5   0 1
        spacer1  12.5  0 0
        eval_q   17.5  1 0
        spacer2  22.5  0 0
        eval_q_n 27.5  0 1
        end      31.0  0 0
    }

    # Sweep of the data edges. Bit k is the valid pair of the low phase
    # that starts at 5 + 10k ns and shows on Q and Q_N in the next one. The
    # bits hold every three-bit pattern of previous, present and next bit
    # once among bits 1 to 8, which are timed.
    variable sweep_bits {0 0 0 1 0 1 1 1 0 0}

    # Run i moves the 50 % point of each rising rail to the i-th time after
    # CLK falls and that of each return to the spacer to the i-th time after
    # CLK rises, in ns. A rise and the next return are more than 4 ns
    # apart, so each run tries one time of each kind. The sweep's time step
    # is 10 ps; a plain deck at 2 ps agrees with it within 0.1 ps
    # (tests/rails.test).
    variable sweep_rise_ns   {0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7}
    variable sweep_return_ns {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65}
    variable sweep_step_ps   10.0
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Node that the measurements read for output PORT of the DUT tagged TAG.
proc rails::probe {tag port} {
    variable probes
    return [dict get $probes $port]_$tag
}

# Piecewise-linear source that rises in the low phases starting at STARTS
# and falls back to the spacer in the following high phase.
proc rails::data_source {name node starts vdd ramp} {
    variable period_ns
    set points [list 0 0]
    foreach start [lsort -real $starts] {
        set rise [expr {($start + $period_ns / 4.0) * 1e-9}]
        set fall [expr {($start + $period_ns * 0.75) * 1e-9}]
        lappend points $rise 0 [expr {$rise + $ramp}] $vdd \
            $fall $vdd [expr {$fall + $ramp}] 0
    }
    return [format "%-5s %-3s 0 pwl(%s)" $name $node \
                [join [lmap point $points {format %.9g $point}]]]
}

# The 0 to 100 % time of every ramp, in s: a straight ramp of 50 ps from
# 20 to 80 % runs 0 to 100 % in 83.33 ps.
proc rails::ramp {} {
    variable slew_ps
    return [expr {$slew_ps / 0.6 * 1e-12}]
}

# The supply, CLK and RESET_B sources of every deck. CLK is high from 0
# and falls at the half period; RESET_B rises at release_ns.
proc rails::clock_lines {vdd} {
    variable period_ns
    variable release_ns
    set ramp [rails::ramp]
    set period [expr {$period_ns * 1e-9}]
    set first [expr {$period / 2.0 - $ramp / 2.0}]
    set low [expr {$period / 2.0 - $ramp}]
    set release [expr {$release_ns * 1e-9}]
    return [list \
        [format "Vdd   vdd 0 %g" $vdd] \
        [format "Vclk  clk 0 pulse(%g 0 %.9g %.9g %.9g %.9g %.9g)" \
             $vdd $first $ramp $ramp $low $period] \
        [format "Vrb   rb  0 pwl(0 0 %.9g 0 %.9g %g)" \
             $release [expr {$release + $ramp}] $vdd]]
}

# Measurement lines of the DUT tagged TAG: a delay from CLK for each of
# EDGES {name at clock port direction}, read from 1 ns before the CLK edge,
# and the levels of Q and Q_N at each of STATES {name at q q_n}.
proc rails::meas_lines {tag edges states vdd} {
    set half [expr {$vdd / 2.0}]
    set lines {}
    foreach {figure at clock port direction} $edges {
        set window [expr {$at - 1.0}]
        lappend lines [format \
            "meas tran %s_%s trig v(clk) val=%g td=%gn %s=1 targ v(%s) val=%g td=%gn %s=1" \
            $tag $figure $half $window $clock [rails::probe $tag $port] \
            $half $window $direction]
    }
    foreach {state at q q_n} $states {
        foreach port {Q Q_N} {
            lappend lines [format "meas tran %s_%s_%s find v(%s) at=%gn" \
                               $tag [string tolower $port] $state \
                               [rails::probe $tag $port] $at]
        }
    }
    return $lines
}

# MODELS is the deck text that loads the models, temperature and options.
# Each DUT is a dict: tag, cell, netlist, load_q_ff, load_q_n_ff.
proc rails::deck {title models vdd duts} {
    variable stop_ns
    variable step_ps
    variable port_nodes
    variable data
    variable edges
    variable states

    # Sources
    set lines [list "* $title" $models {}]
    lappend lines {*}[rails::clock_lines $vdd]
    foreach {port starts} $data {
        set node [dict get $port_nodes $port]
        lappend lines [rails::data_source V$node $node $starts $vdd [rails::ramp]]
    }
    lappend lines {}

    # Registers and loads
    foreach dut $duts {
        dict with dut {
            lappend lines ".include $netlist"
            lappend lines [measure::instance $tag $cell $netlist $port_nodes {Q Q_N}]
            lappend lines [format "Cq_$tag  q_$tag   0 %gf" $load_q_ff]
            lappend lines [format "Cqn_$tag q_n_$tag 0 %gf" $load_q_n_ff]
        }
    }

    # Measurements
    lappend lines {} .control "set num_threads=1" \
        [format "tran %gp %gn" $step_ps $stop_ns]
    foreach dut $duts {
        lappend lines {*}[rails::meas_lines [dict get $dut tag] $edges $states $vdd]
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Levels of Q and Q_N at each state of every DUT, from the log of a deck
# run. A wrong level fails, so that the edge timed as a Q rise is one after
# which Q, and not Q_N, stands high.
proc rails::check_levels {text vdd duts} {
    variable states
    foreach dut $duts {
        rails::check_states $text $vdd [dict get $dut tag] $states
    }
}

# Levels of Q and Q_N of the DUT tagged TAG at each of STATES {name at q
# q_n}, from the log of a deck run.
proc rails::check_states {text vdd tag states} {
    set names {}
    foreach {state at q q_n} $states {
        lappend names ${tag}_q_$state ${tag}_q_n_$state
    }
    set values [measure::values $text $names]
    foreach {state at q q_n} $states {
        foreach port {Q Q_N} expected [list $q $q_n] {
            set name ${tag}_[string tolower $port]_$state
            if {[measure::level $name [dict get $values $name] $vdd] != $expected} {
                error "$name: $port is [expr {1 - $expected}] at $at ns\
                       where the bench expects $expected"
            }
        }
    }
}

# The four delays of every DUT in ps, from the log of a deck run, once the
# levels are right.
proc rails::read_log {text vdd duts} {
    variable period_ns
    variable edges
    rails::check_levels $text $vdd $duts
    set result [dict create]
    foreach dut $duts {
        set tag [dict get $dut tag]
        set names {}
        foreach {figure at clock port direction} $edges {
            lappend names ${tag}_$figure
        }
        set values [measure::values $text $names]
        foreach {figure at clock port direction} $edges {
            set delay [expr {[dict get $values ${tag}_$figure] * 1e12}]
            if {$delay <= 0 || $delay >= $period_ns * 500.0} {
                error "${tag}_$figure = $delay ps is outside the half period after CLK"
            }
            dict set result $tag ${figure}_ps $delay
        }
    }
    return $result
}

# Skews in ps from the delays of one DUT; the signed ones are positive when
# Q is the later rail.
proc rails::skews {delays} {
    set result [dict create]
    foreach {phase edge} {eval rise pre fall} {
        set q   [dict get $delays q_${edge}_ps]
        set q_n [dict get $delays q_n_${edge}_ps]
        foreach value [list $q $q_n] {
            if {![measure::finite $value] || $value <= 0} {
                error "skew_$phase: delay '$value' is not a positive number"
            }
        }
        dict set result skew_${phase}_ps [expr {abs($q - $q_n)}]
        dict set result skew_${phase}_signed_ps [expr {$q - $q_n}]
    }
    return $result
}

# Writes the deck into FOLDER, runs it, and returns the delays of every DUT.
proc rails::measure {folder title models vdd duts} {
    set deck [measure::write_deck $folder rails.sp [rails::deck $title $models $vdd $duts]]

    # A rail read in place of the other usually leaves a timed edge that
    # never comes, and ngspice's failed measurement voids the run. The levels
    # are read from the log all the same, to name the rail.
    if {[catch {measure::run_ngspice $deck $folder} text]} {
        set log [file join $folder rails.log]
        if {[file readable $log]
            && [catch {rails::check_levels [read [set handle [open $log r]]][close $handle] $vdd $duts} level]
            && [string match "*where the bench expects*" $level]} {
            error "$level; $text"
        }
        error $text
    }
    return [rails::read_log $text $vdd $duts]
}

# ----------------------------------------------------------------------------
# Sweep of the data edges
# ----------------------------------------------------------------------------

# The runs of the sweep: a list of {tag rise_ns return_ns}.
proc rails::sweep_runs {} {
    variable sweep_rise_ns
    variable sweep_return_ns
    if {[llength $sweep_rise_ns] != [llength $sweep_return_ns]} {
        error "the sweep has [llength $sweep_rise_ns] rise times and\
               [llength $sweep_return_ns] return times"
    }
    set runs {}
    set index 0
    foreach rise $sweep_rise_ns back $sweep_return_ns {
        lappend runs [list s$index $rise $back]
        incr index
    }
    return $runs
}

# Piecewise-linear source of one rail: it rises RISE ns after each CLK fall
# that starts a bit equal to VALUE and returns RETURN ns after the next CLK
# rise, both at their 50 % points.
proc rails::sweep_source {name node value rise back vdd ramp} {
    variable sweep_bits
    variable period_ns
    set points [list 0 0]
    set index 0
    foreach bit $sweep_bits {
        if {$bit == $value} {
            set start [expr {($period_ns / 2.0 + $index * $period_ns + $rise) * 1e-9 - $ramp / 2.0}]
            set end [expr {($period_ns + $index * $period_ns + $back) * 1e-9 - $ramp / 2.0}]
            lappend points $start 0 [expr {$start + $ramp}] $vdd \
                $end $vdd [expr {$end + $ramp}] 0
        }
        incr index
    }
    return [format "%-7s %-6s 0 pwl(%s)" $name $node \
                [join [lmap point $points {format %.9g $point}]]]
}

# Timed edges and levels of the sweep, from the bits. Edges: name, CLK edge
# in ns, CLK direction, output, direction. Levels: name, time in ns, Q, Q_N.
proc rails::sweep_plan {} {
    variable sweep_bits
    variable period_ns
    set edges {}
    set levels [list reset [expr {$period_ns * 0.75}] 0 1]
    set last [expr {[llength $sweep_bits] - 2}]
    for {set k 0} {$k <= $last} {incr k} {
        set bit [lindex $sweep_bits $k]
        set fall [expr {$period_ns * 1.5 + $k * $period_ns}]
        set rise [expr {$fall + $period_ns / 2.0}]
        set port [expr {$bit ? "Q" : "Q_N"}]
        if {$k >= 1} {
            lappend edges eval_$k $fall fall $port rise pre_$k $rise rise $port fall
        }
        lappend levels spacer_$k [expr {$fall - $period_ns / 4.0}] 0 0 \
            bit_$k [expr {$fall + $period_ns / 4.0}] $bit [expr {1 - $bit}]
    }
    lappend levels end [expr {$period_ns * ($last + 2.25)}] 0 0
    return [list $edges $levels]
}

# Deck of the sweep: one instance of CELL for each of RUNS (from
# sweep_runs), with its own data sources and LOAD_FF on Q and on Q_N, under
# one CLK and RESET_B.
proc rails::sweep_deck {title models vdd cell netlist load_ff runs} {
    variable sweep_step_ps
    variable port_nodes
    lassign [rails::sweep_plan] edges levels
    set stop [expr {[lindex $levels end-2] + 0.5}]

    set lines [list "* $title" $models {}]
    lappend lines {*}[rails::clock_lines $vdd]
    lappend lines ".include [file normalize $netlist]"
    foreach run $runs {
        lassign $run tag rise back
        set nodes [dict merge $port_nodes [list D d_$tag D_N dn_$tag]]
        lappend lines [rails::sweep_source Vd_$tag d_$tag 1 $rise $back $vdd [rails::ramp]]
        lappend lines [rails::sweep_source Vdn_$tag dn_$tag 0 $rise $back $vdd [rails::ramp]]
        lappend lines [measure::instance $tag $cell $netlist $nodes {Q Q_N}]
        lappend lines [format "Cq_$tag  q_$tag   0 %gf" $load_ff]
        lappend lines [format "Cqn_$tag q_n_$tag 0 %gf" $load_ff]
    }

    lappend lines {} .control "set num_threads=1" [format "tran %gp %gn" $sweep_step_ps $stop]
    foreach run $runs {
        lappend lines {*}[rails::meas_lines [lindex $run 0] $edges $levels $vdd]
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Delays of each of RUNS from the log of a sweep deck, once every level is
# right: a dict tag -> {eval_q {ps ...} eval_q_n {...} pre_q {...}
# pre_q_n {...}}, each list in the order of the bits.
proc rails::sweep_read {text vdd runs} {
    variable period_ns
    lassign [rails::sweep_plan] edges levels
    set result [dict create]
    foreach run $runs {
        set tag [lindex $run 0]
        rails::check_states $text $vdd $tag $levels
        set names {}
        foreach {name at clock port direction} $edges {
            lappend names ${tag}_$name
        }
        set values [measure::values $text $names]
        set delays [dict create eval_q {} eval_q_n {} pre_q {} pre_q_n {}]
        foreach {name at clock port direction} $edges {
            set delay [expr {[dict get $values ${tag}_$name] * 1e12}]
            if {$delay <= 0 || $delay >= $period_ns * 500.0} {
                error "${tag}_$name = $delay ps is outside the half period after CLK"
            }
            set key [expr {$clock eq "fall" ? "eval" : "pre"}]_[string tolower $port]
            dict lappend delays $key $delay
        }
        dict set result $tag $delays
    }
    return $result
}

# Skews of one run: the largest difference between a delay of Q and one of
# Q_N, for each edge.
proc rails::sweep_skews {delays} {
    set result [dict create]
    foreach phase {eval pre} {
        set q [dict get $delays ${phase}_q]
        set q_n [dict get $delays ${phase}_q_n]
        if {[llength $q] == 0 || [llength $q_n] == 0} {
            error "skew_$phase: the run has no delay of [expr {[llength $q] ? "Q_N" : "Q"}]"
        }
        foreach value [concat $q $q_n] {
            if {![measure::finite $value] || $value <= 0} {
                error "skew_$phase: delay '$value' is not a positive number"
            }
        }
        set q [lsort -real $q]
        set q_n [lsort -real $q_n]
        dict set result skew_${phase}_ps [expr {max([lindex $q end] - [lindex $q_n 0],
                                                    [lindex $q_n end] - [lindex $q 0])}]
    }
    return $result
}

# The greatest of VALUES (a dict of tag -> number) with its tag, the first
# tag where two are equal.
proc rails::worst {values} {
    if {[dict size $values] == 0} {
        error "no value to take the worst of"
    }
    set best ""
    dict for {tag value} $values {
        if {![measure::finite $value]} {
            error "$tag: '$value' is not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $tag $value]
        }
    }
    return $best
}

# Runs every run of the sweep as a deck of its own in FOLDER/TAG, at most
# WORKERS at once, and returns the times and skews of every run: a dict
# tag -> {rise_ns R return_ns B skew_eval_ps X skew_pre_ps Y}.
proc rails::sweep {folder title models vdd cell netlist load_ff {workers 4}} {
    set queue {}
    foreach run [rails::sweep_runs] {
        set tag [lindex $run 0]
        set sub [file join $folder $tag]
        set deck [measure::write_deck $sub sweep.sp \
                      [rails::sweep_deck "$title, run $tag" $models $vdd $cell $netlist $load_ff [list $run]]]
        lappend queue [list $run $deck $sub]
    }

    # Runs start in order and are read in order; every run is waited for
    # before the first failure is raised, so that none is left behind.
    set running {}
    set result [dict create]
    set failure ""
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < $workers} {
            lassign [lindex $queue 0] run deck sub
            set queue [lrange $queue 1 end]
            if {[catch {measure::start_ngspice $deck $sub} handle]} {
                if {$failure eq ""} { set failure "[lindex $run 0]: $handle" }
                continue
            }
            lappend running [list $run $handle]
        }
        if {[llength $running] == 0} {
            continue
        }
        lassign [lindex $running 0] run handle
        set running [lrange $running 1 end]
        set tag [lindex $run 0]
        if {[catch {
            set text [measure::finish_ngspice $handle]
            dict set result $tag [dict merge [dict create rise_ns [lindex $run 1] return_ns [lindex $run 2]] \
                [rails::sweep_skews [dict get [rails::sweep_read $text $vdd [list $run]] $tag]]]
        } message]} {
            if {$failure eq ""} { set failure "$tag: $message" }
        }
    }
    if {$failure ne ""} {
        error "sweep run $failure"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Wiring capacitance
# ----------------------------------------------------------------------------

# Value of a SPICE number with an optional scale factor and unit (0.86f,
# 8.6e-16, 1.2fF), in farads.
proc rails::farads {word} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} \
              $word -> number suffix]} {
        error "capacitance '$word' is not a number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
        set suffix [string range $suffix 3 end]
    } elseif {$suffix ne "" && [string first [string index $suffix 0] tgkmunpfa] >= 0} {
        set scale [dict get {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} \
                       [string index $suffix 0]]
        set suffix [string range $suffix 1 end]
    }
    if {$suffix ni {"" f}} {
        error "capacitance '$word' has an unknown unit"
    }
    return [expr {$number * $scale}]
}

# Sum in farads of every capacitor of CELL in NETLIST that touches each net
# of NETS, as a dict. Nets are matched without case, as ngspice does. A net
# with no capacitor fails, and so does a resistive extraction, whose pieces
# NET__* this sum would leave out.
proc rails::wiring_caps {netlist cell nets} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set ports [gums::subckt_ports $netlist $cell]
    set wanted [dict create]
    foreach net $nets {
        if {[string toupper $net] ni [lmap port $ports {string toupper $port}]} {
            error "$cell in $netlist has no port $net"
        }
        dict set wanted [string toupper $net] $net
    }

    set handle [open $netlist r]
    set text [read $handle]
    close $handle

    # Continuation lines joined, each logical line with its first number
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $logical] > 0} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
        } else {
            lappend logical [list $number $line]
        }
    }

    set sums [dict create]
    set inside 0
    foreach entry $logical {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }

        # Cname net net value, and only a comment after it
        set comment [lsearch -regexp $words {^[*$;]}]
        if {$comment >= 0} {
            set words [lrange $words 0 $comment-1]
        }
        if {[llength $words] != 4} {
            error "[file tail $netlist] line $number: capacitor '[string trim $line]'\
                   is not 'Cname net net value'"
        }
        lassign $words name net1 net2 value
        if {[catch {rails::farads $value} farads]} {
            error "[file tail $netlist] line $number: $farads"
        }
        if {$farads < 0} {
            error "[file tail $netlist] line $number: capacitor $name is negative"
        }
        foreach net [lsort -unique [list [string toupper $net1] [string toupper $net2]]] {
            foreach key [dict keys $wanted] {
                if {[string match ${key}__* $net]} {
                    error "$net of [file tail $netlist] is a piece of $key; the bench\
                           reads a capacitance-only extraction"
                }
            }
            if {[dict exists $wanted $net]} {
                if {![dict exists $sums $net]} {
                    dict set sums $net 0.0
                }
                dict set sums $net [expr {[dict get $sums $net] + $farads}]
            }
        }
    }

    set result [dict create]
    dict for {key net} $wanted {
        if {![dict exists $sums $key] || [dict get $sums $key] <= 0} {
            error "$net has no wiring capacitance in [file tail $netlist]"
        }
        dict set result $net [dict get $sums $key]
    }
    return $result
}

# abs(C_Q - C_Q_N) / mean(C_Q, C_Q_N), in percent.
proc rails::cap_mismatch_pct {c_q c_q_n} {
    foreach value [list $c_q $c_q_n] {
        if {![measure::finite $value] || $value <= 0} {
            error "capacitance mismatch of '$c_q' and '$c_q_n': a value is not positive"
        }
    }
    return [expr {abs($c_q - $c_q_n) / (($c_q + $c_q_n) / 2.0) * 100.0}]
}

# ----------------------------------------------------------------------------
# Hand calculation of a met1 wire
# ----------------------------------------------------------------------------

# Area and perimeter coefficients of metal1 over the substrate in aF/um^2
# and aF/um, from the nominal variant () of the extract style of a Magic
# tech file. The file must state "units microns"; without it Magic reads the
# same numbers per lambda.
proc rails::met1_coefficients {tech} {
    if {![file isfile $tech]} {
        error "no tech file $tech"
    }
    set handle [open $tech r]
    set lines [split [read $handle] \n]
    close $handle

    set section ""
    set styles 0
    set variants {*}
    set microns 0
    set found [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
        if {[llength $words] == 0} {
            continue
        }
        if {$section eq ""} {
            if {[llength $words] == 1 && [lindex $words 0] ne "end"} {
                set section [lindex $words 0]
            }
            continue
        }
        if {$words eq "end"} {
            set section ""
            continue
        }
        if {$section ne "extract"} {
            continue
        }

        # Only the first style, which Magic takes by default
        switch -- [lindex $words 0] {
            style {
                incr styles
                set variants {*}
                continue
            }
            variants {
                set variants [split [join [lrange $words 1 end] ""] ,]
                continue
            }
        }
        if {$styles != 1 || ("()" ni $variants && "*" ni $variants)} {
            continue
        }
        if {$words eq {units microns}} {
            set microns 1
        }
        if {[llength $words] == 4 && [lrange $words 1 2] eq {allm1 metal1}} {
            switch -- [lindex $words 0] {
                defaultareacap   { set key area_af_um2 }
                defaultperimeter { set key perimeter_af_um }
                default          { continue }
            }
            if {[dict exists $found $key]} {
                error "[file tail $tech] gives metal1 [lindex $words 0] twice"
            }
            if {![measure::finite [lindex $words 3]] || [lindex $words 3] <= 0} {
                error "[file tail $tech]: metal1 [lindex $words 0] '[lindex $words 3]' is not a positive number"
            }
            dict set found $key [expr {double([lindex $words 3])}]
        }
    }
    if {$styles == 0} {
        error "[file tail $tech] has no extract style"
    }
    if {!$microns} {
        error "[file tail $tech] does not give its extract values in microns"
    }
    foreach key {area_af_um2 perimeter_af_um} {
        if {![dict exists $found $key]} {
            error "[file tail $tech] gives no metal1 [dict get {area_af_um2 defaultareacap perimeter_af_um defaultperimeter} $key]"
        }
    }
    return $found
}

# Capacitance to the substrate of a lone met1 rectangle, in fF.
proc rails::met1_cap_ff {width_um length_um tech} {
    foreach value [list $width_um $length_um] {
        if {![measure::finite $value] || $value <= 0} {
            error "met1 wire of '$width_um' by '$length_um' um: a side is not positive"
        }
    }
    set coefficients [rails::met1_coefficients $tech]
    set area [expr {$width_um * $length_um}]
    set perimeter [expr {2.0 * ($width_um + $length_um)}]
    return [expr {([dict get $coefficients area_af_um2] * $area
                   + [dict get $coefficients perimeter_af_um] * $perimeter) * 1e-3}]
}

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

# tclsh benches/rails.tcl CELL, started by signoff in the project root.
proc rails::main {arguments} {
    variable load_ff

    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/rails.tcl CELL"
    }
    set cell [lindex $arguments 0]
    set run [measure::signoff_env]
    set netlist [dict get $run netlist]

    # Timing
    set duts [list [dict create tag dut cell $cell netlist $netlist \
                        load_q_ff $load_ff load_q_n_ff $load_ff]]
    set models ".include [dict get $run header]"
    set title "rails bench, $cell, [dict get $run corner]"
    set delays [dict get [rails::measure [dict get $run dir] $title $models [dict get $run vdd] $duts] dut]
    foreach name {q_rise_ps q_n_rise_ps q_fall_ps q_n_fall_ps} {
        puts [measure::figure $name [dict get $delays $name]]
    }
    set reference [rails::skews $delays]
    foreach phase {eval pre} {
        puts [measure::figure skew_${phase}_ref_ps [dict get $reference skew_${phase}_ps]]
        puts [measure::figure skew_${phase}_ref_signed_ps [dict get $reference skew_${phase}_signed_ps]]
    }

    # Sweep of the data edges. Each skew is the worst of the reference
    # point and every run of the sweep.
    set sweep [rails::sweep [file join [dict get $run dir] sweep] "rails sweep, $cell,\
                   [dict get $run corner]" $models [dict get $run vdd] $cell $netlist $load_ff]
    foreach phase {eval pre} edge {rise return} {
        set values [dict create]
        dict for {tag run} $sweep {
            dict set values $tag [dict get $run skew_${phase}_ps]
        }
        lassign [rails::worst $values] tag value
        puts [measure::figure skew_${phase}_sweep_ps $value]
        puts [measure::figure skew_${phase}_sweep_${edge}_ns [dict get $sweep $tag ${edge}_ns] 2]
        puts [measure::figure skew_${phase}_ps \
                  [lindex [rails::worst [dict create ref [dict get $reference skew_${phase}_ps] sweep $value]] 1]]
    }

    # Wiring capacitance. The skews stand printed above when the netlist
    # holds no capacitors, as a schematic does, but the bench still fails.
    set caps [rails::wiring_caps $netlist $cell {Q Q_N}]
    set c_q [dict get $caps Q]
    set c_q_n [dict get $caps Q_N]
    puts [measure::figure c_q_ff [expr {$c_q * 1e15}] 4]
    puts [measure::figure c_q_n_ff [expr {$c_q_n * 1e15}] 4]
    puts [measure::figure cap_mismatch_pct [rails::cap_mismatch_pct $c_q $c_q_n] 4]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rails::main $argv} message]} {
        puts stderr "rails: $message"
        exit 1
    }
    exit 0
}
