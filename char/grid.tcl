# ----------------------------------------------------------------------------
# grid.tcl    Table indices and trial limits
# ----------------------------------------------------------------------------

namespace eval char {
    variable grid
    # Times in ns, loads in pF for drive 1. The reference point of the
    # Verilog specify delays (slew 0.05, load 0.005) is an entry of both.
    # Timing checks are searched with a looser truncation error (trtol)
    # and a time step of at most check_step; a step of 1 ps moved none of
    # them by more than the 1 ps resolution. Delay and slew tables keep the
    # sign-off truncation error and a step of a twentieth of the window.
    # The slew 0.7 holds the bend of the RESET_B to Q transition at ss,
    # which is flat up to about 0.6 ns and then rises.
    set grid [dict create \
        slews           {0.01 0.05 0.15 0.4 0.7 1.0} \
        loads           {0.0005 0.002 0.005 0.012 0.03} \
        constraint      {0.01 0.05 1.0} \
        reference_load  0.005 \
        pulse_slew      0.05 \
        fast_slew       0.01 \
        resolution      0.001 \
        first_step      0.008 \
        trials          40 \
        retries         3 \
        leak_settle     1e-3 \
        trtol_tables    0.15 \
        trtol_checks    1 \
        check_step      0.005 \
    ]
}

proc char::grid {key} {
    variable grid
    return [dict get $grid $key]
}

proc char::loads {cell} {
    set drive [char::drive $cell]
    set result {}
    foreach load [char::grid loads] {
        lappend result [expr {$load * $drive}]
    }
    return $result
}
