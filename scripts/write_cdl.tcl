# ----------------------------------------------------------------------------
# write_cdl.tcl    Schematic netlists of the named cells
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizing netlist devices cdl} {
    source [file join $root gums $part.tcl]
}

lassign $argv folder
if {$folder eq "" || [llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/write_cdl.tcl FOLDER CELL..."
    exit 2
}
file mkdir $folder
foreach cell [lrange $argv 1 end] {
    if {[catch {gums::write_cdl $cell [file join $folder $cell.cdl]} message]} {
        puts stderr "gums: $cell: $message"
        exit 1
    }
}
