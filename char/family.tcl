# ----------------------------------------------------------------------------
# family.tcl    Pin roles of each flop family and corners
# ----------------------------------------------------------------------------

namespace eval char {
    variable families
    variable corners

    # Asynchronous pins are active low. Outputs map to the storage variable
    # IQ, or to IQ_N when inverted. When clear and preset are both asserted
    # the pair (var1 var2) is written as clear_preset_var1 and _var2.
    set families [dict create]
    dict set families dffr {
        pattern  gums_dffr_*
        ports    {CLK D RESET_B VGND VNB VPB VPWR Q}
        clock    CLK
        data     D
        clear    RESET_B
        preset   {}
        outputs  {Q true}
        both     {}
    }
    dict set families dffs {
        pattern  gums_dffs_*
        ports    {CLK D SET_B VGND VNB VPB VPWR Q}
        clock    CLK
        data     D
        clear    {}
        preset   SET_B
        outputs  {Q true}
        both     {}
    }
    dict set families dffrs {
        pattern  gums_dffrs_*
        ports    {CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N}
        clock    CLK
        data     D
        clear    RESET_B
        preset   SET_B
        outputs  {Q true Q_N inverted}
        both     {L H}
    }

    set corners [dict create]
    dict set corners tt_025C_1v80 {process tt vdd 1.80 temp 25}
    dict set corners ss_100C_1v60 {process ss vdd 1.60 temp 100}
}

# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

proc char::family {cell} {
    variable families
    dict for {name description} $families {
        if {[string match [dict get $description pattern] $cell]} {
            return [dict merge $description [dict create name $name]]
        }
    }
    error "no flop family matches cell '$cell'"
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'"
    }
    return [dict merge [dict get $corners $name] [dict create name $name]]
}

# Drive strength from the cell name suffix, which scales the load grid.
proc char::drive {cell} {
    if {![regexp {_([124])$} $cell -> drive]} {
        error "cell '$cell' has no drive suffix _1, _2 or _4"
    }
    return $drive
}

# Inputs in port order: clock, data and the asynchronous pins.
proc char::inputs {family} {
    set result {}
    foreach port [dict get $family ports] {
        if {$port in {VGND VNB VPB VPWR} || [dict exists [dict get $family outputs] $port]} {
            continue
        }
        lappend result $port
    }
    return $result
}

proc char::asynchronous {family} {
    set result {}
    foreach role {clear preset} {
        set pin [dict get $family $role]
        if {$pin ne ""} {
            lappend result $role $pin
        }
    }
    return $result
}
