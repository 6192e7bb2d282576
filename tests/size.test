# ----------------------------------------------------------------------------
# size.test    Two-load width search and the sizing file writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases size]
source [file join $root scripts size.tcl]
source [file join $root gums netlist.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_size_[pid]]
file delete -force $scratch
file mkdir $scratch

set start {
    clk1_n 0.42 clk1_p 0.42 clk2_n 0.42 clk2_p 0.42 min_n 0.42 min_p 0.42
    fwd_n 0.42 fwd_p 0.42 nand_n 0.42 nand_p 0.42 out_n 0.61 out_p 0.52
}
set free {output {out_p out_n} internal {clk1_n clk2_p}}
set loads {5 20}
set corners {tt ss}

# ----------------------------------------------------------------------------
# Linear stand-in of the cell
# ----------------------------------------------------------------------------

# At each corner, with d the widths less the solution in the order out_p,
# out_n, clk1_n, clk2_p and L the load in fF:
#   rise = base + rise . d + L (slope + rise_slope . d)
#   fall = base + fall . d + L (slope + fall_slope . d)
# Both slopes are equal at both corners only where d(out_p) = d(out_n) = 0,
# because the slope rows (-24, 12) at tt and (-12, 18) at ss are
# independent; rise and fall are then equal at the reference load only
# where d(clk1_n) = d(clk2_p) = 0, because the rows (-200, 400) at tt and
# (-450, 300) at ss are independent. The clock inverters do not move the
# slopes, so the internal phase leaves the load terms alone.
set model {
    tt {base 400 slope 6 rise_slope {-24 1 0 0} fall_slope {0 -11 0 0}
        rise {-30 5 -300 0} fall {5 -20 -100 -400}}
    ss {base 700 slope 9 rise_slope {-12 2 0 0} fall_slope {0 -16 0 0}
        rise {-50 8 -600 10} fall {8 -30 -150 -290}}
}
set solution {out_p 0.95 out_n 0.66 clk1_n 0.50 clk2_p 0.55}

# The same, with clk1_n slowing the rise by 20 ps/fF a micron at tt and
# 25 at ss, so that the internal phase spoils the output phase. All four
# terms are still zero at the solution alone.
set spoiling $model
dict set spoiling tt rise_slope {-24 1 -20 0}
dict set spoiling ss rise_slope {-12 2 -25 0}

proc dot {row shift} {
    set sum 0.0
    foreach coefficient $row value $shift {
        set sum [expr {$sum + $coefficient * $value}]
    }
    return $sum
}

proc linear {coefficients solution widths} {
    lappend ::asked $widths
    set shift {}
    foreach knob {out_p out_n clk1_n clk2_p} {
        lappend shift [expr {[dict get $widths $knob] - [dict get $solution $knob]}]
    }
    set figures [dict create]
    dict for {corner entry} $coefficients {
        dict with entry {}
        foreach load {5 20} {
            dict set figures $corner $load [list \
                [expr {$base + [dot $rise $shift] + $load * ($slope + [dot $rise_slope $shift])}] \
                [expr {$base + [dot $fall $shift] + $load * ($slope + [dot $fall_slope $shift])}]]
        }
    }
    return [dict create ok 1 figures $figures]
}

# The linear cell behind a layout that refuses clk2_p above 0.42 by name
# and out_n above 0.64 by a rule error. Its solution is at clk2_p 0.42.
proc bounded {widths} {
    dict with widths {}
    if {$clk2_p > 0.425} {
        lappend ::asked $widths
        return [dict create ok 0 refused clk2_p \
                    message "MP_ck ($clk2_p um) leaves no room for a poly contact in lane H"]
    }
    if {$out_n > 0.645} {
        lappend ::asked $widths
        return [dict create ok 0 refused "" message "Magic finds 1 rule errors"]
    }
    return [linear $::model {out_p 0.85 out_n 0.63 clk1_n 0.50 clk2_p 0.42} $widths]
}

# The linear cell behind a layout that refuses out_p above 0.75 by name
proc capped {widths} {
    if {[dict get $widths out_p] > 0.755} {
        lappend ::asked $widths
        return [dict create ok 0 refused out_p \
                    message "MP_q ([dict get $widths out_p] um) leaves no room for a poly contact in lane C"]
    }
    return [linear $::model $::solution $widths]
}

# The linear cell with trial CALL of the search spoilt as HOW says
proc spoilt {how call widths} {
    incr ::calls
    set result [linear $::model $::solution $widths]
    if {$::calls != $call} {
        return $result
    }
    switch -- $how {
        heavy     { dict unset result figures ss 20 }
        corner    { dict unset result figures ss }
        word      { dict set result figures tt 5 {458.9 n/a} }
        zero      { dict set result figures tt 20 {0 526.8} }
        negative  { dict set result figures ss 5 {794.4 -791.2} }
        single    { dict set result figures tt 5 {458.9} }
        twice     { dict set result figures tt 5.0 {458.9 459.2} }
        figures   { dict unset result figures }
        verdict   { dict unset result ok }
    }
    return $result
}

proc least {key} {
    set least 99
    foreach widths $::asked {
        set least [expr {min($least, [dict get $widths $key])}]
    }
    return $least
}

proc most {key} {
    set most 0
    foreach widths $::asked {
        set most [expr {max($most, [dict get $widths $key])}]
    }
    return $most
}

# Every free width within one grid step of the solution
proc near {widths solution} {
    dict for {knob width} $solution {
        if {abs([dict get $widths $knob] - $width) > 0.01 + 1e-9} {
            return "$knob [dict get $widths $knob]"
        }
    }
    return near
}

# ----------------------------------------------------------------------------
# Linear algebra and one step
# ----------------------------------------------------------------------------

test size-1.1 {a 2 by 2 system with a worked solution} -body {
    lmap value [size::solve {{2 1} {1 3}} {3 5}] {format %.4f $value}
} -result {0.8000 1.4000}

test size-1.2 {a system that needs a row exchange} -body {
    lmap value [size::solve {{0 1} {1 0}} {2 3}] {format %.4f $value}
} -result {3.0000 2.0000}

test size-1.3 {a singular system fails} -body {
    size::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

# One knob: dw = -(j.s) / (j.j + mu), mu = 0.01 * (1444 + 1225) / 2
# = 13.345, so dw = -515.7 / 2682.345 = -0.1923, on the grid -0.19.
test size-1.4 {a damped step of one knob, inside the trust length} -body {
    size::step {out_p {tt -38.0 ss -35.0}} {tt -7.4 ss -6.7} {out_p 0.75} \
        {out_p 0.42} {out_p 2.0} 1.0 $size::defaults
} -result {out_p -0.19}

test size-1.5 {the same step cut to the trust length} -body {
    size::step {out_p {tt -38.0 ss -35.0}} {tt -7.4 ss -6.7} {out_p 0.75} \
        {out_p 0.42} {out_p 2.0} 0.1 $size::defaults
} -result {out_p -0.1}

test size-1.6 {a knob at its lower bound is not pushed below it} -body {
    size::step {out_p {tt -38.0 ss -35.0}} {tt -7.4 ss -6.7} {out_p 0.42} \
        {out_p 0.42} {out_p 2.0} 1.0 $size::defaults
} -result {}

test size-1.7 {a step past a bound stops at the bound} -body {
    size::step {out_p {tt -38.0 ss -35.0}} {tt -7.4 ss -6.7} {out_p 0.75} \
        {out_p 0.70} {out_p 2.0} 1.0 $size::defaults
} -result {out_p -0.05}

# ----------------------------------------------------------------------------
# Terms of a trial
# ----------------------------------------------------------------------------

# tt: load term 100 ((170 - 100) - (110 - 80)) / 140 = 28.5714 %,
#     imbalance 100 (100 - 80) / 90 = 22.2222 %
# ss: load term 100 ((290 - 200) - (310 - 250)) / 300 = 10.0000 %,
#     imbalance 100 (200 - 250) / 225 = -22.2222 %
set figures {
    tt {5 {100 80} 20 {170 110}}
    ss {5 {200 250} 20 {290 310}}
}

proc rounded {terms} {
    set result {}
    dict for {key value} $terms {
        lappend result $key [format %.4f $value]
    }
    return $result
}

test size-2.1 {load terms and imbalances of a worked figure set} -body {
    rounded [size::terms $figures {tt ss} {5 20}]
} -result {{load tt} 28.5714 {imbalance tt} 22.2222 {load ss} 10.0000 {imbalance ss} -22.2222}

test size-2.2 {the heavy load listed first gives the same terms} -body {
    set reversed {
        tt {20 {170 110} 5 {100 80}}
        ss {20 {290 310} 5.0 {200 250}}
    }
    rounded [size::terms $reversed {tt ss} {5 20}]
} -result {{load tt} 28.5714 {imbalance tt} 22.2222 {load ss} 10.0000 {imbalance ss} -22.2222}

test size-2.3 {the worse term is the larger magnitude, tt first} -body {
    list [size::worse {tt -3.0 ss 2.0}] [size::worse {tt 2.0 ss -3.0}]
} -result {3.0 3.0}

test size-2.4 {the worse term is the larger magnitude, ss first} -body {
    list [size::worse {ss 1.5 tt -1.25}] [size::worse {ss -1.25 tt 1.5}]
} -result {1.5 1.5}

test size-2.5 {a missing load fails} -body {
    size::terms {tt {5 {100 80}} ss {5 {200 250} 20 {290 310}}} {tt ss} {5 20}
} -returnCodes error -result {no figure pair at 20 fF at tt}

test size-2.6 {a missing corner fails} -body {
    size::terms {tt {5 {100 80} 20 {170 110}}} {tt ss} {5 20}
} -returnCodes error -result {no figures at ss}

test size-2.7 {a delay that is not a number fails} -body {
    size::terms {tt {5 {100 80} 20 {170 nan}} ss {5 {200 250} 20 {290 310}}} {tt ss} {5 20}
} -returnCodes error -result {fall at 20 fF at tt is not a positive delay: 'nan'}

test size-2.8 {a delay of zero fails} -body {
    size::terms {tt {5 {100 80} 20 {170 110}} ss {5 {0 250} 20 {290 310}}} {tt ss} {5 20}
} -returnCodes error -result {rise at 5 fF at ss is not a positive delay: '0'}

test size-2.9 {a load given twice fails} -body {
    size::terms {tt {5 {100 80} 5.0 {100 80} 20 {170 110}} ss {5 {200 250} 20 {290 310}}} \
        {tt ss} {5 20}
} -returnCodes error -result {more than one figure pair at 5 fF at tt}

test size-2.10 {a pair with three figures fails} -body {
    size::terms {tt {5 {100 80 90} 20 {170 110}} ss {5 {200 250} 20 {290 310}}} {tt ss} {5 20}
} -returnCodes error -match glob -result {*not a rise and a fall*}

# ----------------------------------------------------------------------------
# Search on the linear stand-in
# ----------------------------------------------------------------------------

test size-3.1 {both phases find the solution of the linear cell} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners]
    list [dict get $result converged] [dict get $result reason] [dict get $result phases] \
         [near [dict get $result widths] $solution] [expr {[dict get $result worse] < 0.1}]
} -result {1 settled {output settled internal settled} near 1}

test size-3.2 {a spoilt output phase is mended by a joint phase} -body {
    set ::asked {}
    set result [size::search [list linear $spoiling $solution] $start $free $loads $corners]
    list [dict get $result converged] [dict get $result phases] \
         [near [dict get $result widths] $solution] [expr {[dict get $result worse] < 0.1}]
} -result {1 {output settled internal settled joint settled} near 1}

test size-3.3 {the internal phase holds the output stage} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners]
    set moved {}
    foreach line [dict get $result trail] widths $::asked {
        if {[string match "*(internal:*" $line]} {
            lappend moved [dict get $widths out_p] [dict get $widths out_n]
        }
    }
    lsort -unique $moved
} -result {0.66 0.95}

test size-3.4 {the widths it does not search are left alone} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners]
    dict remove [dict get $result widths] {*}[concat {*}[dict values $free]]
} -result [dict remove $start {*}[concat {*}[dict values $free]]]

# The start line gives the load term of tt worked out below at size-4.8
# and the imbalance 100 (518.00 - 491.60) / 504.80 = 5.2298 %.
test size-3.5 {every trial leaves a line in the trail} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners]
    list [expr {[llength [dict get $result trail]] == [dict get $result trials]}] \
         [expr {[llength $::asked] == [dict get $result trials]}] \
         [string match "trial  1 *load term tt +21.57*imbalance tt  +5.23*(start)" \
              [lindex [dict get $result trail] 0]]
} -result {1 1 1}

test size-3.6 {the output stage is not narrowed below its start} -body {
    set ::asked {}
    size::search [list linear $model {out_p 0.45 out_n 0.66 clk1_n 0.50 clk2_p 0.55}] \
        $start $free $loads $corners
    list [least out_p] [expr {[least out_n] >= 0.61}]
} -result {0.52 1}

test size-3.7 {a bound given to the search lets it narrow the output stage} -body {
    set ::asked {}
    size::search [list linear $model {out_p 0.45 out_n 0.66 clk1_n 0.50 clk2_p 0.55}] \
        $start $free $loads $corners {bounds {out_p {0.42 2.0}}}
    expr {[least out_p] < 0.52}
} -result 1

# ----------------------------------------------------------------------------
# Refused widths and the target
# ----------------------------------------------------------------------------

test size-4.1 {refused widths become bounds, and the search says so} -body {
    set ::asked {}
    set result [size::search bounded $start $free $loads $corners]
    set notes [dict get $result bounds]
    list [dict get $result converged] [dict get $result widths clk2_p] \
         [expr {[dict get $result widths out_n] <= 0.64}] \
         [string match "*clk2_p 0.47 refused by the layout, bound 0.42*" $notes] \
         [string match "*out_n * refused by the layout*" $notes]
} -result {1 0.42 1 1 1}

test size-4.2 {a refused width is not asked for again} -body {
    set ::asked {}
    size::search bounded $start $free $loads $corners
    list [most clk2_p] [llength [lsearch -all -exact \
        [lmap widths $::asked {dict get $widths clk2_p}] 0.47]]
} -result {0.47 1}

test size-4.3 {a capped output stage stops the search in the output phase} -body {
    set ::asked {}
    set result [size::search capped $start $free $loads $corners]
    set refused {}
    foreach widths $::asked {
        if {[dict get $widths out_p] > 0.755} {
            lappend refused [dict get $widths out_p]
        }
    }
    list [dict get $result converged] [dict get $result reason] \
         [expr {[dict get $result widths out_p] <= 0.75}] \
         [expr {[llength $refused] > 0 && [llength [lsort -unique $refused]] == [llength $refused]}] \
         [dict exists [dict get $result phases] internal]
} -result {0 {output: no free width can move further} 1 1 0}

# With out_p held at 0.80 um and out_n at 0.61 um (clk1_n and clk2_p at
# 0.42 um), tt gives rise 476.00 and 619.25 ps, fall 493.00 and 591.25 ps
# at 5 and 20 fF, a load term of 100 (143.25 - 98.25) / 605.25 = 7.4349 %;
# ss gives 807.30 and 967.80 ps, 799.00 and 946.00 ps, 100 (160.5 -
# 147.0) / 956.9 = 1.4108 %. Swapping the coefficients of the corners makes
# ss the worse one.
set held {bounds {out_p {0.52 0.80} out_n {0.61 0.61}}}
set swapped [dict create tt [dict get $model ss] ss [dict get $model tt]]

test size-4.4 {a load term just past the target stops the search, tt worse} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners \
                    [dict merge $held {target_pct 7.43}]]
    list [dict get $result converged] [dict get $result reason] \
         [format %.4f [dict get $result terms {load tt}]]
} -result {0 {output: no free width can move further} 7.4349}

test size-4.5 {a load term just within the target ends the output phase, tt worse} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners \
                    [dict merge $held {target_pct 7.44}]]
    lindex [dict get $result phases] 1
} -result settled

test size-4.6 {a load term just past the target stops the search, ss worse} -body {
    set ::asked {}
    set result [size::search [list linear $swapped $solution] $start $free $loads $corners \
                    [dict merge $held {target_pct 7.43}]]
    list [dict get $result converged] [dict get $result reason] \
         [format %.4f [dict get $result terms {load ss}]]
} -result {0 {output: no free width can move further} 7.4349}

test size-4.7 {a load term just within the target ends the output phase, ss worse} -body {
    set ::asked {}
    set result [size::search [list linear $swapped $solution] $start $free $loads $corners \
                    [dict merge $held {target_pct 7.44}]]
    lindex [dict get $result phases] 1
} -result settled

# At the start widths the load term of the worse corner is 100 ((762.05 -
# 518.00) - (589.85 - 491.60)) / 675.95 = 21.5696 %, at tt with the model
# and at ss with the corners swapped.
foreach {number coefficients target expected} [list \
    8  $model   21.57 {met at its start} \
    9  $model   21.56 settled \
    10 $swapped 21.57 {met at its start} \
    11 $swapped 21.56 settled] {
    test size-4.$number "a start at or just past a target of $target %" -body {
        set ::asked {}
        set result [size::search [list linear $coefficients $solution] $start $free $loads \
                        $corners [list target_pct $target]]
        lindex [dict get $result phases] 1
    } -result $expected
}

test size-4.12 {the search stops at the trial count with a message} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners \
                    {trials 5}]
    list [dict get $result converged] [dict get $result reason] [llength $::asked] \
         [llength [dict get $result trail]]
} -result {0 {output: not converged after 5 trials} 5 5}

test size-4.13 {a search out of trials within the target says so} -body {
    set ::asked {}
    set result [size::search [list linear $model $solution] $start $free $loads $corners \
                    {trials 6 target_pct 9}]
    list [dict get $result converged] [dict get $result reason] \
         [expr {[dict get $result worse] <= 9}]
} -result {0 {within the target but not settled after 6 trials} 1}

test size-4.14 {start widths that do not build stop the search} -body {
    size::search bounded [dict replace $start clk2_p 0.50] $free $loads $corners
} -returnCodes error -match glob -result {*start widths do not build*}

# ----------------------------------------------------------------------------
# A missing or garbled figure from a trial
# ----------------------------------------------------------------------------

foreach {number how call expected} {
    1  heavy     1  {trial 1 (*): no figure pair at 20 fF at ss}
    2  heavy     3  {trial 3 (*): no figure pair at 20 fF at ss}
    3  corner    2  {trial 2 (*): no figures at ss}
    4  word      1  {trial 1 (*): fall at 5 fF at tt is not a positive delay: 'n/a'}
    5  word      4  {trial 4 (*): fall at 5 fF at tt is not a positive delay: 'n/a'}
    6  zero      3  {trial 3 (*): rise at 20 fF at tt is not a positive delay: '0'}
    7  negative  2  {trial 2 (*): fall at 5 fF at ss is not a positive delay: '-791.2'}
    8  single    1  {trial 1 (*): figures at 5 fF at tt are not a rise and a fall: '458.9'}
    9  twice     3  {trial 3 (*): more than one figure pair at 5 fF at tt}
    10 figures   2  {trial 2 (*) gave no figures}
    11 verdict   1  {trial 1 (*) gave no verdict: *}
} {
    test size-5.$number "a trial with figures spoilt ($how, trial $call) stops the search" -body {
        set ::calls 0
        size::search [list spoilt $how $call] $start $free $loads $corners
    } -returnCodes error -match glob -result $expected
}

# ----------------------------------------------------------------------------
# Arguments of the search
# ----------------------------------------------------------------------------

test size-6.1 {a start width below 0.42 um is refused} -body {
    size::search [list linear $model $solution] [dict replace $start min_n 0.41] \
        $free $loads $corners
} -returnCodes error -match glob -result {*min_n = 0.41*below*0.42*}

test size-6.2 {a minimum below 0.42 um is refused} -body {
    size::search [list linear $model $solution] $start $free $loads $corners {minimum 0.36}
} -returnCodes error -match glob -result {*0.36*below 0.42*}

test size-6.3 {a lower bound below 0.42 um is refused} -body {
    size::search [list linear $model $solution] $start $free $loads $corners \
        {bounds {out_p {0.40 0.77}}}
} -returnCodes error -match glob -result {*0.40*out_p*below*}

test size-6.4 {a free width that is not in the table is refused} -body {
    size::search [list linear $model $solution] $start {output {out_p out_x} internal {clk1_n}} \
        $loads $corners
} -returnCodes error -match glob -result {*out_x*}

test size-6.5 {a phase without widths is refused} -body {
    size::search [list linear $model $solution] $start {output {out_p out_n}} $loads $corners
} -returnCodes error -result {no internal widths to search}

test size-6.6 {a width free in both phases is refused} -body {
    size::search [list linear $model $solution] $start \
        {output {out_p out_n} internal {clk1_n out_p}} $loads $corners
} -returnCodes error -match glob -result {a width is free in both phases*}

test size-6.7 {loads in the wrong order are refused} -body {
    size::search [list linear $model $solution] $start $free {20 5} $corners
} -returnCodes error -result {the heavy load 5 fF is not above the reference load 20 fF}

test size-6.8 {a single load is refused} -body {
    size::search [list linear $model $solution] $start $free {5} $corners
} -returnCodes error -match glob -result {two loads are needed*}

test size-6.9 {a load that is not a number is refused} -body {
    size::search [list linear $model $solution] $start $free {5 twenty} $corners
} -returnCodes error -result {load 'twenty' is not a positive number of fF}

test size-6.10 {a search without corners is refused} -body {
    size::search [list linear $model $solution] $start $free $loads {}
} -returnCodes error -result {no corners to measure}

# ----------------------------------------------------------------------------
# Loads, tables and the configuration
# ----------------------------------------------------------------------------

test size-7.1 {loads of the measure option} -body {
    list [size::parse_loads 5,12,20] [size::parse_loads 2.5] [size::parse_loads " 5, 20"]
} -result {{5 12 20} 2.5 {5 20}}

foreach {number text expected} {
    2  ""      {no loads given}
    3  5,,20   {load '' is not a positive number of fF}
    4  5,x     {load 'x' is not a positive number of fF}
    5  0       {load '0' is not a positive number of fF}
    6  -5      {load '-5' is not a positive number of fF}
    7  0x10    {load '0x10' is not a positive number of fF}
    8  5,5.0   {load 5.0 fF is given twice}
} {
    test size-7.$number "loads '$text' are refused" -body {
        size::parse_loads $text
    } -returnCodes error -result $expected
}

# tt at 20 fF: 100 (170 - 110) / 140 = +42.86 %; ss at 20 fF: 100 (290 -
# 310) / 300 = -6.67 %. Slopes: tt 70 / 15 = 4.67 and 30 / 15 = 2.00
# ps/fF, ss 90 / 15 = 6.00 and 60 / 15 = 4.00 ps/fF.
test size-7.9 {the table of the measure option} -body {
    join [size::table $figures {tt ss} {20 5}] \n
} -result [join {
    {corner          load fF   rise ps   fall ps  imbalance}
    {tt                    5    100.00     80.00   +22.22 %}
    {tt                   20    170.00    110.00   +42.86 %}
    {tt             slope from 5 to 20 fF: rise 4.67, fall 2.00 ps/fF}
    {ss                    5    200.00    250.00   -22.22 %}
    {ss                   20    290.00    310.00    -6.67 %}
    {ss             slope from 5 to 20 fF: rise 6.00, fall 4.00 ps/fF}
} \n]

test size-7.10 {the comment line of the sizing file} -body {
    size::summary gums_dffr_1 $figures {tt ss} {5 20}
} -result {gums_dffr_1: (rise - fall) / mean at 5 and 20 fF, tt +22.22 % and +42.86 %, ss -22.22 % and -6.67 %.}

test size-7.11 {the table fails on a missing load} -body {
    size::table $figures {tt ss} {5 12 20}
} -returnCodes error -result {no figure pair at 12 fF at tt}

test size-7.12 {cells of the library section} -body {
    size::library_cells [file join $cases library.toml]
} -result {gums_dffr_1 gums_wddlff_1}

test size-7.13 {a configuration without a library section fails} -body {
    size::library_cells [file join $cases no_library.toml]
} -returnCodes error -match glob -result {*has no \[library\] section}

test size-7.14 {a library section without cells fails} -body {
    size::library_cells [file join $cases no_cells.toml]
} -returnCodes error -match glob -result {*has no list of cells}

test size-7.15 {an empty list of cells fails} -body {
    size::library_cells [file join $cases empty_cells.toml]
} -returnCodes error -match glob -result {*lists no cells}

test size-7.16 {a missing configuration fails} -body {
    size::library_cells [file join $cases nokit.toml]
} -returnCodes error -match glob -result {*has no \[library\] section}

test size-7.17 {the command refuses garbled loads before it builds anything} -body {
    size::main {-measure 5,x -work /nonexistent/size}
} -returnCodes error -result {load 'x' is not a positive number of fF}

test size-7.18 {the command refuses an option without a value} -body {
    size::main {-cell gums_dffr_1 -measure}
} -returnCodes error -match glob -result {usage: *-measure LOAD,LOAD,...?}

proc build_log {name} {
    size::read_text [file join $::cases $name.log]
}

test size-7.19 {a device the generator cannot draw names its width key} -body {
    size::refusal gums_dffr_1 [build_log refused_out_p] "make failed"
} -result {ok 0 refused out_p message {MP_q (1.62 um) leaves no room for a poly contact in lane O}}

test size-7.26 {a finger wider than the row names its width key too} -body {
    size::refusal gums_dffr_1 [build_log refused_row] "make failed"
} -result {ok 0 refused out_p message {MP_q (0.965 um) reaches past the template's implant edge}}

test size-7.20 {rule errors in the cell are a refusal without a key} -body {
    size::refusal gums_dffr_1 [build_log rule_errors] "make failed"
} -result {ok 0 refused {} message {Magic finds 2 rule errors}}

test size-7.21 {a device of another cell is no refusal} -body {
    size::refusal gums_dffr_1 [build_log other_cell] "make failed"
} -returnCodes error -match glob -result {make failed:*MP_ck*}

test size-7.22 {rule errors in another cell are no refusal} -body {
    size::refusal gums_dffr_1 [build_log other_rule_errors] "make failed"
} -returnCodes error -match glob -result {make failed:*gums_wddlff_1*}

test size-7.23 {a device the table lacks fails} -body {
    size::refusal gums_dffr_1 [build_log unknown_device] "make failed"
} -returnCodes error -result {the generator refused device MP_qx, which the table of gums_dffr_1 lacks}

test size-7.24 {any other failure of the build fails} -body {
    size::refusal gums_dffr_1 [build_log schematic_failed] "make failed"
} -returnCodes error -match glob -result {make failed:*write_cdl*}

test size-7.25 {an empty log fails} -body {
    size::refusal gums_dffr_1 "" "make failed"
} -returnCodes error -result "make failed:\n"

# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

set template [file join $root gums sizing.tcl]
set template_widths [size::read_sizing $template]

test size-8.1 {a written sizing file gives the same widths back} -body {
    set widths [dict replace [dict get $template_widths gums_dffr_1] out_p 0.55 out_n 0.67]
    set path [file join $scratch sizing_a.tcl]
    size::write_sizing $path $template gums_dffr_1 $widths \
        [size::summary gums_dffr_1 $figures {tt ss} {5 20}]
    set child [interp create]
    $child eval [list source $path]
    set back [$child eval {gums::widths gums_dffr_1}]
    interp delete $child
    set same 1
    dict for {key value} $widths {
        if {![dict exists $back $key] || abs([dict get $back $key] - $value) > 1e-9} {
            set same 0
        }
    }
    list $same [expr {[dict size $back] == [dict size $widths]}] \
         [dict get $back out_p] [dict get $back out_n]
} -result {1 1 0.55 0.67}

test size-8.2 {the written file keeps the widths procedure of the template} -body {
    set text [read [set handle [open $template]]][close $handle]
    set written [read [set handle [open [file join $scratch sizing_a.tcl]]]][close $handle]
    expr {[string range $text [string first "proc gums::widths" $text] end]
          eq [string range $written [string first "proc gums::widths" $written] end]}
} -result 1

test size-8.3 {the written file says it is generated} -body {
    set written [read [set handle [open [file join $scratch sizing_a.tcl]]]][close $handle]
    regexp -line {^# Generated by scripts/size.tcl} $written
} -result 1

test size-8.4 {the written file gives both loads in one comment line} -body {
    set written [read [set handle [open [file join $scratch sizing_a.tcl]]]][close $handle]
    regexp -line {^# gums_dffr_1: \(rise - fall\) / mean at 5 and 20 fF, tt \+22\.22 % and \+42\.86 %, ss -22\.22 % and -6\.67 %\.$} $written
} -result 1

test size-8.5 {an unknown cell is still refused by the written file} -body {
    set child [interp create]
    $child eval [list source [file join $scratch sizing_a.tcl]]
    set code [catch {$child eval {gums::widths nokit_dff_1}} message]
    interp delete $child
    list $code $message
} -result {1 {gums: no sizing for cell 'nokit_dff_1'}}

test size-8.6 {widths with a key missing are not written} -body {
    size::write_sizing [file join $scratch sizing_b.tcl] $template gums_dffr_1 \
        [dict remove [dict get $template_widths gums_dffr_1] out_n] "test"
} -returnCodes error -match glob -result {*keys*differ*}

test size-8.7 {a width below 0.42 um is not written} -body {
    size::write_sizing [file join $scratch sizing_b.tcl] $template gums_dffr_1 \
        [dict replace [dict get $template_widths gums_dffr_1] out_p 0.41] "test"
} -returnCodes error -match glob -result {*out_p = 0.41*}

test size-8.8 {a template without the widths procedure is refused} -body {
    set bare [file join $scratch bare.tcl]
    set handle [open $bare w]
    puts $handle "namespace eval gums { variable sizing {gums_dffr_1 {out_p 0.75}} }"
    close $handle
    size::write_sizing [file join $scratch sizing_b.tcl] $bare gums_dffr_1 {out_p 0.75} "test"
} -returnCodes error -match glob -result {*no procedure gums::widths*}

test size-8.9 {a refused file leaves no file behind} -body {
    file exists [file join $scratch sizing_b.tcl]
} -result 0

cleanupTests
file delete -force $scratch
