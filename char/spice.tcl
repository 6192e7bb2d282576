# ----------------------------------------------------------------------------
# spice.tcl    One ngspice process in pipe mode per cell and corner
# ----------------------------------------------------------------------------

namespace eval char {
    variable sessions
    array set sessions {}
    variable session_count 0

    # Every line ngspice may print besides measurement results. Any other
    # line stops the run, so that a warning is never read as a result.
    variable quiet_lines {
        {^\s*$}
        {^Note: Compatibility modes selected}
        {^Circuit: }
        {^option SCALE: Scale is set to}
        {^Doing analysis at TEMP}
        {^Using KLU as Direct Linear Solver}
        {^\s*Reference value\s*:}
        {^No\. of Data Rows\s*:}
    }
}

proc char::ngspice_command {} {
    global env
    if {[info exists env(GUMS_NGSPICE)] && $env(GUMS_NGSPICE) ne ""} {
        return $env(GUMS_NGSPICE)
    }
    return ngspice
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc char::node {port} {
    switch -- $port {
        VPWR - VPB { return vpwr }
        VGND - VNB { return vgnd }
        default    { return [string tolower $port] }
    }
}

proc char::source_name {pin} {
    return vpin_[string tolower $pin]
}

proc char::load_name {pin} {
    return cload_[string tolower $pin]
}

proc char::deck_text {cell family corner netlist pdk} {
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "* $cell at [dict get $corner name], characterisation session"
    lappend lines ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option seed=1"
    lappend lines "vvpwr vpwr 0 $vdd"
    lappend lines "vvgnd vgnd 0 0"
    foreach pin [char::inputs $family] {
        lappend lines "[char::source_name $pin] [char::node $pin] 0 pwl(0 0 1 0)"
    }
    foreach {pin sense} [dict get $family outputs] {
        lappend lines "[char::load_name $pin] [char::node $pin] 0 1f"
    }
    set nodes {}
    foreach port [dict get $family ports] {
        lappend nodes [char::node $port]
    }
    lappend lines "xdut $nodes $cell"

    # The options of the sign-off re-simulation, so that both integrate alike
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=[char::grid trtol_tables] abstol=1.8e-09"
    lappend lines ".end"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

proc char::open_session {cell corner_name netlist folder} {
    variable sessions
    variable session_count
    global env

    set family [char::family $cell]
    set corner [char::corner $corner_name]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set ports [gums::subckt_ports $netlist $cell]
    if {[string toupper $ports] ne [dict get $family ports]} {
        error "netlist ports '$ports' differ from '[dict get $family ports]'"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }

    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    puts $handle "set ng_nomodcheck"
    close $handle
    set handle [open [file join $folder session.sp] w]
    puts -nonewline $handle [char::deck_text $cell $family $corner \
        [file normalize $netlist] $env(PDK_ROOT)]
    close $handle

    # ngspice reads its commands through readline even from a pipe: a wide
    # screen keeps long lines free of cursor movements, and HOME keeps its
    # command history in the run folder.
    set quoted [char::shell_quote [file normalize $folder]]
    set script "cd $quoted && HOME=$quoted TERM=dumb COLUMNS=100000 exec [char::ngspice_command] -p session.sp"
    if {[catch {open [list | sh -c $script 2>@1] r+} channel]} {
        error "ngspice does not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf

    set id session[incr session_count]
    set sessions($id) [dict create channel $channel cell $cell family $family \
        corner $corner folder $folder marker 0 max_step "" log [open [file join $folder session.log] w]]
    char::command $id ""
    return $id
}

proc char::shell_quote {text} {
    return '[string map {' '\\''} $text]'
}

proc char::session {id key} {
    variable sessions
    return [dict get $sessions($id) $key]
}

# Truncation error and largest time step of the trials that follow; an
# empty step leaves the step to run_trial.
proc char::accuracy {id trtol max_step} {
    variable sessions
    char::command $id "option trtol=$trtol"
    dict set sessions($id) max_step $max_step
}

proc char::close_session {id} {
    variable sessions
    if {![info exists sessions($id)]} {
        return
    }
    set channel [dict get $sessions($id) channel]
    catch {puts $channel quit}
    catch {flush $channel}
    catch {fconfigure $channel -blocking 1}
    catch {read $channel}
    catch {close $channel}
    catch {close [dict get $sessions($id) log]}
    unset sessions($id)
}

# Sends the lines of a command block and returns what ngspice printed, less
# the lines it always prints. An error line, an unknown line or the end of
# the process is an error.
proc char::command {id text} {
    variable sessions
    variable quiet_lines
    set channel [dict get $sessions($id) channel]
    set log [dict get $sessions($id) log]
    set marker [dict get $sessions($id) marker]
    incr marker
    dict set sessions($id) marker $marker
    set end "@@end$marker"

    # A process that has ended refuses the write; what it printed before
    # is read below all the same.
    catch {
        foreach line [split $text \n] {
            puts $log "> $line"
            puts $channel $line
        }
        puts $channel "echo $end"
        flush $channel
    }

    set sent [split $text \n]
    lappend sent "echo $end"
    set result {}
    set problems {}
    while {1} {
        if {[gets $channel line] < 0} {
            lappend problems "ngspice ended before the command finished"
            break
        }
        puts $log $line
        if {$line eq $end} {
            break
        }

        # ngspice echoes each command, after its prompt but the first
        if {[regexp {^ngspice \d+ -> } $line] || $line in $sent} {
            continue
        }
        set known 0
        foreach pattern $quiet_lines {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {$known} {
            continue
        }
        if {[regexp {^(\w+)\s+=\s+\S+} $line]} {
            lappend result $line
            continue
        }
        lappend problems $line
    }
    flush $log
    if {[llength $problems] > 0} {
        error "ngspice: [join [lrange $problems 0 4] { | }]"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Measurement lines
# ----------------------------------------------------------------------------

# Values of the named measurements. A missing name or a value that is not a
# number is an error.
proc char::parse_measures {lines names} {
    set values [dict create]
    foreach line $lines {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "no measurement $name"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "measurement $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}
