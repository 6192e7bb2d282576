# ----------------------------------------------------------------------------
# measure.tcl    ngspice runs and figures shared by the benches
# ----------------------------------------------------------------------------

namespace eval measure {
    # Log lines that void a run
    variable fatal {
        {(?i)\merror\M}
        {(?i)could not find}
        {(?i)timestep too small}
        {(?i)\maborted\M}
        {(?i)\mfailed\M}
        {(?i)simulation interrupted}
        {(?i)no simulations run}
    }
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# Writes TEXT as the deck NAME in FOLDER and returns its path.
proc measure::write_deck {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

# Makes FOLDER ready for an ngspice run: ngspice on the PATH, and a
# .spiceinit that keeps every run in it single-threaded.
proc measure::run_folder {folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
}

# Runs DECK in batch mode inside FOLDER and returns the log text. The deck
# must set num_threads itself; a .spiceinit in the folder says the same, so
# the run stays single-threaded even if the deck's .control is edited later.
proc measure::run_ngspice {deck folder} {
    return [measure::finish_ngspice [measure::start_ngspice $deck $folder]]
}

# Starts DECK as run_ngspice does, in the background, and returns a handle
# for finish_ngspice.
proc measure::start_ngspice {deck folder} {
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    set text [read [set handle [open $deck r]]][close $handle]
    if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $text]} {
        error "deck [file tail $deck] does not set num_threads=1"
    }
    measure::run_folder $folder

    # The shell runs ngspice in FOLDER and writes the log, so that the pipe
    # that Tcl reads stays empty and the caller's folder does not change
    set log [file join $folder [file rootname [file tail $deck]].log]
    set channel [open |[list sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh \
                             [file normalize $folder] [file normalize $deck] \
                             [file normalize $log]] r]
    return [list $channel $deck $log]
}

# Waits for a run that start_ngspice began and returns its log text. A run
# that fails, writes nothing, or logs a line of the fatal list fails.
proc measure::finish_ngspice {run} {
    variable fatal
    lassign $run channel deck log
    set code [catch {close $channel} message]

    set output ""
    if {[file readable $log]} {
        set output [read [set handle [open $log r]]][close $handle]
    }
    foreach line [split $output \n] {
        foreach pattern $fatal {
            if {[regexp $pattern $line]} {
                error "ngspice: [string trim $line] (see $log)"
            }
        }
    }
    if {$code != 0} {
        error "ngspice failed on [file tail $deck]: $message (see $log)"
    }
    if {[string trim $output] eq ""} {
        error "ngspice wrote nothing for [file tail $deck]"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Reading measurements
# ----------------------------------------------------------------------------

# The values of NAMES from lines "NAME = VALUE ..." of an ngspice log, as a
# dict. Every name must stand exactly once, with a finite number.
proc measure::values {text names} {
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line \
                       "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S*)" $text]
        set count [expr {[llength $found] / 2}]
        if {$count == 0} {
            error "no measurement $name"
        }
        if {$count > 1} {
            error "measurement $name is printed $count times"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            error "measurement $name is not a number: '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {$number == $number && abs($number) < 1e300}]
}

# Logic level of a node voltage: 0 below 10 % of VDD, 1 above 90 %.
proc measure::level {name volts vdd} {
    foreach value [list $volts $vdd] {
        if {![finite $value]} {
            error "level of $name: '$value' is not a number"
        }
    }
    if {$vdd <= 0} {
        error "level of $name: supply $vdd V is not positive"
    }
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    error "$name = $volts V is at neither level of a $vdd V supply"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# abs(rise - fall) / mean(rise, fall), in percent.
proc measure::imbalance_pct {rise fall} {
    foreach value [list $rise $fall] {
        if {![finite $value]} {
            error "imbalance of '$rise' and '$fall': not a number"
        }
        if {$value <= 0} {
            error "imbalance of $rise and $fall: a delay is not positive"
        }
    }
    return [expr {abs($rise - $fall) / (($rise + $fall) / 2.0) * 100.0}]
}

# (rise - fall) / mean(rise, fall), in percent, positive when rise is slower.
proc measure::signed_imbalance_pct {rise fall} {
    set size [measure::imbalance_pct $rise $fall]
    return [expr {$rise >= $fall ? $size : -$size}]
}

# A figure line as signoff reads it.
proc measure::figure {name value {digits 3}} {
    if {![finite $value]} {
        error "figure $name: '$value' is not a number"
    }
    return [format "%s = %.*f" $name $digits $value]
}

# ----------------------------------------------------------------------------
# Benches under signoff
# ----------------------------------------------------------------------------

# The environment that signoff gives a command bench, checked: a dict of
# vdd, header, netlist, dir and corner.
proc measure::signoff_env {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; the bench runs under signoff"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![measure::finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    if {![file isfile $env(SIGNOFF_HEADER)]} {
        error "no model header $env(SIGNOFF_HEADER)"
    }
    if {![file isfile $env(SIGNOFF_NETLIST)]} {
        error "no netlist $env(SIGNOFF_NETLIST)"
    }
    return [dict create vdd $vdd header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
                dir $env(SIGNOFF_DIR) corner $env(SIGNOFF_CORNER)]
}

# Instance line of CELL tagged TAG: every output in OUTPUTS on the node of
# its lower-case name and the tag (q_TAG), every other port on the node
# that PORT_NODES gives it.
proc measure::instance {tag cell netlist port_nodes outputs} {
    set nodes {}
    foreach port [gums::subckt_ports $netlist $cell] {
        if {$port in $outputs} {
            lappend nodes [string tolower $port]_$tag
        } elseif {[dict exists $port_nodes $port]} {
            lappend nodes [dict get $port_nodes $port]
        } else {
            error "$cell has a port $port that the bench cannot drive"
        }
    }
    foreach port $outputs {
        if {"[string tolower $port]_$tag" ni $nodes} {
            error "$cell has no port $port"
        }
    }
    return "X$tag [join $nodes] $cell"
}
