# ----------------------------------------------------------------------------
# spice.tcl    Port lists of SPICE netlists
# ----------------------------------------------------------------------------

namespace eval gums {}

# Ports of the .subckt line of a cell, continuation lines joined and
# parameters (name=value) left out.
proc gums::subckt_ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
            && [string tolower [lindex $words 1]] eq [string tolower $cell]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} { break }
                lappend ports $word
            }
            return $ports
        }
    }
    error "netlist $netlist has no subcircuit $cell"
}
