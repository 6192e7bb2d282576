# ----------------------------------------------------------------------------
# devices.tcl    Device limits and gencell parameters
# ----------------------------------------------------------------------------

namespace eval gums {
    # The ngspice models of nfet_01v8 start at W = 0.42 um; narrower devices
    # stop every simulation, so the generator refuses them.
    variable min_width
    array set min_width {n 0.42 p 0.42}
}

proc gums::check_width {type width} {
    variable min_width
    if {![info exists min_width($type)]} {
        error "gums: unknown device type '$type'"
    }
    if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $width]} {
        error "gums: device width '$width' is not a number"
    }
    # A small tolerance keeps 0.42 from failing on float error without
    # letting 0.4199 through.
    if {$width < $min_width($type) - 1e-9} {
        error "gums: $type device width $width um is below the minimum $min_width($type) um"
    }
    return $width
}

# Parameters for magic::gencell: no guard ring, no contacts or vias that the
# router draws itself.
proc gums::gencell_params {type width length {fingers 1}} {
    gums::check_width $type $width
    return [list w $width l $length nf $fingers m 1 guard 0 \
                topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
}
