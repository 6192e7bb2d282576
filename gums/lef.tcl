# ----------------------------------------------------------------------------
# lef.tcl    Macro sizes of LEF files
# ----------------------------------------------------------------------------

namespace eval gums {}

# Width and height in um of the SIZE statement of macro CELL. The file must
# hold the macro once, closed, with exactly one SIZE line of two positive
# numbers.
proc gums::lef_size {path cell} {
    if {![file isfile $path]} {
        error "no LEF file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set macros 0
    set inside 0
    set sizes {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $cell} {
            incr macros
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "END" && [lindex $words 1] eq $cell} {
            set inside 0
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lappend sizes $line
        }
    }
    if {$macros != 1} {
        error "$path holds $macros macros $cell, not one"
    }
    if {$inside} {
        error "$path macro $cell is never closed"
    }
    if {[llength $sizes] != 1} {
        error "$path macro $cell has [llength $sizes] SIZE lines, not one"
    }
    set line [lindex $sizes 0]
    if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]
        || $width <= 0 || $height <= 0} {
        error "$path macro $cell has a bad SIZE line '[string trim $line]'"
    }
    return [list [expr {double($width)}] [expr {double($height)}]]
}
