# ----------------------------------------------------------------------------
# build_cell.tcl    Magic batch script: one cell to mag, GDS, LEF
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {rules sizing netlist devices tracks layout dff cdl} {
    source [file join $root gums $part.tcl]
}

set cell $::env(GUMS_CELL)
set out  [file normalize $::env(GUMS_OUT)]
file mkdir $out
cd $out

if {[catch {
    load ${cell}_work
    switch -glob -- $cell {
        gums_dffr_* { set width [gums::dff::build $cell] }
        default     { error "gums: no family for cell '$cell'" }
    }
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    save $cell
    gds write $cell.gds
    lef write $cell.lef
    puts "gums: $cell width [format %.2f $width] um, magic drc $errors"
} message]} {
    puts stderr "gums: $cell failed: $message"
    exit 1
}
quit -noprompt
