#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# char.tcl    Characterise cells and write one Liberty per corner
# ----------------------------------------------------------------------------

set char_dir [file dirname [file normalize [info script]]]
foreach part {spice lef} {
    source [file join [file dirname $char_dir] gums $part.tcl]
}
foreach part {family grid spice trial scenario arcs bisect constraint leakage cell liberty between} {
    source [file join $char_dir $part.tcl]
}

set usage "usage: tclsh char/char.tcl ?-netlists DIR? ?-lef DIR? ?-out DIR? ?-work DIR?\
 ?-jobs N? ?-corners LIST? ?-between yes|no? CELL ..."

proc fail {text} {
    puts stderr $text
    exit 1
}

# ----------------------------------------------------------------------------
# Worker: one cell at one corner
# ----------------------------------------------------------------------------

if {[lindex $argv 0] eq "-worker"} {
    lassign [lrange $argv 1 end] cell corner netlist lef folder output between
    if {[catch {
        set result [char::characterise $cell $corner $netlist $lef $folder $between]
        set handle [open $output.part w]
        puts $handle $result
        close $handle
        file rename -force $output.part $output
    } message]} {
        fail "char: $cell $corner: $message"
    }
    exit 0
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set options [dict create -netlists build/extracted -lef lef -out build/lib -work build/char \
    -jobs "" -corners {tt_025C_1v80 ss_100C_1v60} -between no]
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    if {![dict exists $options $option] || [llength $argv] < 2} {
        fail $usage
    }
    dict set options $option [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set cells $argv
if {[llength $cells] == 0} {
    fail $usage
}
set jobs [dict get $options -jobs]
if {$jobs eq ""} {
    if {[catch {exec nproc} jobs]} {
        set jobs 1
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "char: -jobs '$jobs' is not a positive whole number"
}
if {[dict get $options -between] ni {yes no}} {
    fail $usage
}
set corners [dict get $options -corners]
foreach corner $corners {
    if {[catch {char::corner $corner} message]} {
        fail "char: $message"
    }
}
foreach cell $cells {
    if {[catch {char::family $cell; char::drive $cell} message]} {
        fail "char: $cell: $message"
    }
}

set out_dir [file normalize [dict get $options -out]]
set work_dir [file normalize [dict get $options -work]]
set targets {}
foreach corner $corners {
    lappend targets [file join $out_dir gums__$corner.lib]
}

# A failed run leaves no Liberty file of its corners, not even an old one.
proc give_up {messages} {
    global targets
    foreach target $targets {
        file delete -force $target $target.part
    }
    foreach message $messages {
        puts stderr $message
    }
    exit 1
}

# ----------------------------------------------------------------------------
# Workers, at most -jobs at a time
# ----------------------------------------------------------------------------

set queue {}
foreach cell $cells {
    foreach corner $corners {
        lappend queue [list $cell $corner]
    }
}
file mkdir $out_dir $work_dir
set running [dict create]
set failures {}

proc start_next {} {
    global queue running options work_dir char_dir failures
    if {[llength $failures] > 0 || [llength $queue] == 0} {
        return 0
    }
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $job cell corner
    set folder [file join $work_dir $cell.$corner]
    file delete -force $folder
    file mkdir $folder
    set netlist [file normalize [file join [dict get $options -netlists] $cell.spice]]
    set lef [file normalize [file join [dict get $options -lef] $cell.lef]]
    set output [file join $folder result.tcl]
    set command [list [info nameofexecutable] [file join $char_dir char.tcl] -worker \
        $cell $corner $netlist $lef $folder $output [dict get $options -between]]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create job $job text {} output $output]
    fileevent $channel readable [list collect $channel]
    return 1
}

proc collect {channel} {
    global running failures done
    set entry [dict get $running $channel]
    dict append entry text [read $channel]
    dict set running $channel $entry
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text [string trim [dict get $entry text]]
    lassign [dict get $entry job] cell corner
    if {$status || ![file isfile [dict get $entry output]]} {
        if {$text eq ""} {
            set text "char: $cell $corner: the worker stopped without a result ($message)"
        }
        lappend failures $text
    } else {
        if {$text ne ""} {
            puts $text
        }
        puts "char: $cell $corner done"
    }
    dict unset running $channel
    set done 1
}

for {set count 0} {$count < $jobs} {incr count} {
    start_next
}
while {[dict size $running] > 0} {
    vwait done
    while {[dict size $running] < $jobs && [start_next]} {}
}
if {[llength $failures] > 0} {
    give_up $failures
}

# ----------------------------------------------------------------------------
# Liberty files
# ----------------------------------------------------------------------------

set written {}
if {[catch {
    foreach corner $corners target $targets {
        set results {}
        foreach cell $cells {
            set handle [open [file join $work_dir $cell.$corner result.tcl] r]
            lappend results [read $handle]
            close $handle
        }
        set text [char::liberty_text $corner $results]
        set handle [open $target.part w]
        fconfigure $handle -translation lf
        puts -nonewline $handle $text
        close $handle
        lappend written $target
    }
} message]} {
    give_up [list "char: writing the Liberty files: $message"]
}
foreach target $written {
    file rename -force $target.part $target
    puts "char: wrote $target"
}
