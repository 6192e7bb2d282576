# ----------------------------------------------------------------------------
# sizing.tcl    Device widths of every cell, in um
# ----------------------------------------------------------------------------
# First widths, set to fit the channel; scripts/size.tcl will rewrite this file.

namespace eval gums {
    variable sizing
    set sizing [dict create]
    dict set sizing gums_dffr_1 {
        clk1_n  0.42   clk1_p  0.42
        clk2_n  0.42   clk2_p  0.42
        min_n   0.42   min_p   0.42
        fwd_n   0.42   fwd_p   0.42
        nand_n  0.42   nand_p  0.42
        out_n   0.61   out_p   0.75
    }
}

proc gums::widths {cell} {
    variable sizing
    if {![dict exists $sizing $cell]} {
        error "gums: no sizing for cell '$cell'"
    }
    return [dict get $sizing $cell]
}
