# ----------------------------------------------------------------------------
# size.test    Width search steps and the sizing file writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts size.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_size_[pid]]
file delete -force $scratch
file mkdir $scratch

set start {
    clk1_n 0.42 clk1_p 0.42 clk2_n 0.42 clk2_p 0.42 min_n 0.42 min_p 0.42
    fwd_n 0.42 fwd_p 0.42 nand_n 0.42 nand_p 0.42 out_n 0.61 out_p 0.75
}
set knobs {clk1_n out_p clk2_p out_n}

# ----------------------------------------------------------------------------
# Stub models of the cell
# ----------------------------------------------------------------------------

# Linear in out_p alone: (rise - fall) / mean is -7.4 % at tt and -6.7 % at
# ss at out_p = 0.75 um, and each 0.1 um less of out_p adds 3.8 and 3.5
# points. The least-squares zero is out_p = 0.75 - 515.7 / 2669 = 0.557 um.
proc linear {widths} {
    lappend ::asked $widths
    set out_p [dict get $widths out_p]
    return [dict create ok 1 signed [dict create \
        tt [expr {-7.4 - 38.0 * ($out_p - 0.75)}] \
        ss [expr {-6.7 - 35.0 * ($out_p - 0.75)}]]]
}

# The same, with the layout refusing clk2_p above 0.42 by name and out_n
# above 0.68 by a rule error; out_n helps the fall edge.
proc bounded {widths} {
    lappend ::asked $widths
    dict with widths {}
    if {$clk2_p > 0.425} {
        return [dict create ok 0 refused clk2_p \
                    message "MP_ck ($clk2_p um) leaves no room for a poly contact in lane H"]
    }
    if {$out_n > 0.685} {
        return [dict create ok 0 refused "" message "Magic finds 1 rule errors"]
    }
    return [dict create ok 1 signed [dict create \
        tt [expr {-7.4 - 38.0 * ($out_p - 0.75) + 30.0 * ($out_n - 0.61)}] \
        ss [expr {-6.7 - 35.0 * ($out_p - 0.75) + 28.0 * ($out_n - 0.61)}]]]
}

# Wants out_p at 0.30 um to balance
proc too_far {widths} {
    lappend ::asked $widths
    set out_p [dict get $widths out_p]
    set value [expr {-18.0 - 40.0 * ($out_p - 0.75)}]
    return [dict create ok 1 signed [dict create tt $value ss $value]]
}

# Linear down to 0.60 um, then a jump to +9 % below 0.595 um, as a layout
# change might give. The least worse corner on the grid is 2.0 % at 0.60 um.
proc kink {widths} {
    lappend ::asked $widths
    set out_p [dict get $widths out_p]
    set value [expr {$out_p < 0.595 ? 9.0 : -8.0 + 40.0 * (0.75 - $out_p)}]
    return [dict create ok 1 signed [dict create tt $value ss $value]]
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
# Search on the stubs
# ----------------------------------------------------------------------------

# Start and four probes; the first step of -0.19 um is cut to the trust
# length of 0.1 um (0.65 um, tt -3.6 %, ss -3.2 %); the second is
# -(38 * 3.6 + 35 * 3.2) / 2682.345 = -0.093 um, to 0.56 um (tt -0.18 %,
# ss -0.05 %); the third is under half a grid step, so the widths settle.
test size-2.1 {the search converges on the linear stub and settles} -body {
    set ::asked {}
    set result [size::search linear $start $knobs]
    list [dict get $result converged] [dict get $result reason] \
         [dict get $result widths out_p] [dict get $result trials] \
         [format %.2f [dict get $result signed tt]] [format %.2f [dict get $result signed ss]]
} -result {1 settled 0.56 7 -0.18 -0.05}

test size-2.2 {the widths it does not search are left alone} -body {
    set ::asked {}
    set result [size::search linear $start $knobs]
    dict remove [dict get $result widths] {*}$knobs
} -result [dict remove $start {*}$knobs]

test size-2.3 {refused widths become bounds, and the search says so} -body {
    set ::asked {}
    set result [size::search bounded $start $knobs]
    set notes [dict get $result bounds]
    list [dict get $result converged] [dict get $result widths clk2_p] \
         [expr {[dict get $result widths out_n] <= 0.68}] \
         [string match "*clk2_p 0.47 refused by the layout, bound 0.42*" $notes] \
         [string match "*out_n * refused by the layout*" $notes]
} -result {1 0.42 1 1 1}

test size-2.4 {a refused width is not asked for again} -body {
    set ::asked {}
    size::search bounded $start $knobs
    list [most clk2_p] [llength [lsearch -all -exact \
        [lmap widths $::asked {dict get $widths clk2_p}] 0.47]]
} -result {0.47 1}

test size-2.5 {every trial leaves a line in the trail} -body {
    set ::asked {}
    set result [size::search bounded $start $knobs]
    list [expr {[llength [dict get $result trail]] == [dict get $result trials]}] \
         [expr {[llength $::asked] == [dict get $result trials]}] \
         [string match "trial  1 *(start)" [lindex [dict get $result trail] 0]]
} -result {1 1 1}

test size-2.6 {a step that makes the worse corner worse is not kept} -body {
    set ::asked {}
    set result [size::search kink $start {out_p}]
    list [dict get $result converged] [dict get $result widths out_p] \
         [format %.2f [dict get $result worse]] [expr {[least out_p] < 0.595}]
} -result {1 0.6 2.00 1}

# ----------------------------------------------------------------------------
# Refusals and limits
# ----------------------------------------------------------------------------

test size-3.1 {a start width below 0.42 um is refused} -body {
    size::search linear [dict replace $start min_n 0.41] $knobs
} -returnCodes error -match glob -result {*min_n = 0.41*below*0.42*}

test size-3.2 {a minimum below 0.42 um is refused} -body {
    size::search linear $start $knobs {minimum 0.36}
} -returnCodes error -match glob -result {*0.36*below 0.42*}

test size-3.3 {a lower bound below 0.42 um is refused} -body {
    size::search linear $start $knobs {bounds {out_p {0.40 0.77}}}
} -returnCodes error -match glob -result {*0.40*out_p*below*}

test size-3.4 {a search that wants out_p below 0.42 um stops there, unconverged} -body {
    set ::asked {}
    set result [size::search too_far $start $knobs]
    list [dict get $result converged] [least out_p] [dict get $result widths out_p] \
         [dict get $result reason]
} -result {0 0.42 0.42 {no free width can move further}}

test size-3.5 {the search stops at the trial count with a message} -body {
    set ::asked {}
    set result [size::search linear $start $knobs {trials 5}]
    list [dict get $result converged] [dict get $result reason] [llength $::asked] \
         [llength [dict get $result trail]]
} -result {0 {not converged after 5 trials} 5 5}

test size-3.6 {a free width that is not in the table is refused} -body {
    size::search linear $start {out_p out_x}
} -returnCodes error -match glob -result {*out_x*}

test size-3.7 {start widths that do not build stop the search} -body {
    size::search bounded [dict replace $start clk2_p 0.50] $knobs
} -returnCodes error -match glob -result {*start widths do not build*}

# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

set template [file join $root gums sizing.tcl]
set template_widths [size::read_sizing $template]

test size-4.1 {a written sizing file gives the same widths back} -body {
    set widths [dict replace [dict get $template_widths gums_dffr_1] out_p 0.55 out_n 0.67]
    set path [file join $scratch sizing_a.tcl]
    size::write_sizing $path $template gums_dffr_1 $widths "test"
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

test size-4.2 {the written file keeps the widths procedure of the template} -body {
    set text [read [set handle [open $template]]][close $handle]
    set written [read [set handle [open [file join $scratch sizing_a.tcl]]]][close $handle]
    expr {[string range $text [string first "proc gums::widths" $text] end]
          eq [string range $written [string first "proc gums::widths" $written] end]}
} -result 1

test size-4.3 {the written file says it is generated} -body {
    set written [read [set handle [open [file join $scratch sizing_a.tcl]]]][close $handle]
    regexp -line {^# Generated by scripts/size.tcl} $written
} -result 1

test size-4.4 {an unknown cell is still refused by the written file} -body {
    set child [interp create]
    $child eval [list source [file join $scratch sizing_a.tcl]]
    set code [catch {$child eval {gums::widths nokit_dff_1}} message]
    interp delete $child
    list $code $message
} -result {1 {gums: no sizing for cell 'nokit_dff_1'}}

test size-4.5 {widths with a key missing are not written} -body {
    size::write_sizing [file join $scratch sizing_b.tcl] $template gums_dffr_1 \
        [dict remove [dict get $template_widths gums_dffr_1] out_n] "test"
} -returnCodes error -match glob -result {*keys*differ*}

test size-4.6 {a width below 0.42 um is not written} -body {
    size::write_sizing [file join $scratch sizing_b.tcl] $template gums_dffr_1 \
        [dict replace [dict get $template_widths gums_dffr_1] out_p 0.41] "test"
} -returnCodes error -match glob -result {*out_p = 0.41*}

test size-4.7 {a template without the widths procedure is refused} -body {
    set bare [file join $scratch bare.tcl]
    set handle [open $bare w]
    puts $handle "namespace eval gums { variable sizing {gums_dffr_1 {out_p 0.75}} }"
    close $handle
    size::write_sizing [file join $scratch sizing_b.tcl] $bare gums_dffr_1 {out_p 0.75} "test"
} -returnCodes error -match glob -result {*no procedure gums::widths*}

test size-4.8 {a refused file leaves no file behind} -body {
    file exists [file join $scratch sizing_b.tcl]
} -result 0

cleanupTests
file delete -force $scratch
