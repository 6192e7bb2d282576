# ----------------------------------------------------------------------------
# netlist.tcl    Device tables of the dff family
# ----------------------------------------------------------------------------

namespace eval gums {
    variable device_model
    array set device_model {
        n  sky130_fd_pr__nfet_01v8
        p  sky130_fd_pr__pfet_01v8_hvt
    }
    variable gate_length 0.15
}

# ----------------------------------------------------------------------------
# Ports, in the kit's order
# ----------------------------------------------------------------------------

proc gums::ports {cell} {
    switch -glob -- $cell {
        gums_dffr_* { return {CLK D RESET_B VGND VNB VPB VPWR Q} }
        default     { error "gums: no port list for cell '$cell'" }
    }
}

proc gums::port_directions {cell} {
    set dirs {}
    foreach port [gums::ports $cell] {
        switch -- $port {
            VPWR - VPB  { dict set dirs $port {inout power} }
            VGND - VNB  { dict set dirs $port {inout ground} }
            Q - Q_N     { dict set dirs $port {output signal} }
            default     { dict set dirs $port {input signal} }
        }
    }
    return $dirs
}

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
# One row a device: name, type (n or p), drain, gate, source, width key.
# Bulk is VNB for n and VPB for p. Widths come from gums/sizing.tcl.

proc gums::dffr_table {} {
    return {
        MN_ckb  n  CKB  CLK      VGND  clk1_n
        MP_ckb  p  CKB  CLK      VPWR  clk1_p
        MN_ck   n  CK   CKB      VGND  clk2_n
        MP_ck   p  CK   CKB      VPWR  clk2_p

        MN_mi   n  n1   CKB      VGND  min_n
        MN_di   n  M    D        n1    min_n
        MP_mi   p  p1   CK       VPWR  min_p
        MP_di   p  M    D        p1    min_p

        MN_mb   n  MB   M        VGND  fwd_n
        MP_mb   p  MB   M        VPWR  fwd_p

        MN_mf   n  M    CK       n2    min_n
        MN_mfr  n  n2   RESET_B  n3    min_n
        MN_mfb  n  n3   MB       VGND  min_n
        MP_mf   p  M    CKB      p2    min_p
        MP_mfb  p  p2   MB       VPWR  min_p
        MP_mfr  p  p2   RESET_B  VPWR  min_p

        MN_st   n  S    CK       MB    min_n
        MP_st   p  S    CKB      MB    min_p

        MN_ss   n  SB   S        n4    nand_n
        MN_sr   n  n4   RESET_B  VGND  nand_n
        MP_ss   p  SB   S        VPWR  nand_p
        MP_sr   p  SB   RESET_B  VPWR  min_p

        MN_sf   n  n5   CKB      S     min_n
        MN_sfb  n  n5   SB       VGND  min_n
        MP_sf   p  p3   CK       S     min_p
        MP_sfb  p  p3   SB       VPWR  min_p

        MN_q    n  Q    SB       VGND  out_n
        MP_q    p  Q    SB       VPWR  out_p
    }
}

# The table of a cell with its widths filled in: a list of dicts.
proc gums::netlist {cell} {
    variable gate_length
    switch -glob -- $cell {
        gums_dffr_* { set table [gums::dffr_table] }
        default     { error "gums: no device table for cell '$cell'" }
    }
    set widths [gums::widths $cell]
    set devices {}
    foreach {name type drain gate source key} $table {
        if {![dict exists $widths $key]} {
            error "gums: $cell has no width '$key' in gums/sizing.tcl"
        }
        set bulk [expr {$type eq "n" ? "VNB" : "VPB"}]
        lappend devices [dict create name $name type $type \
            d $drain g $gate s $source b $bulk \
            w [dict get $widths $key] l $gate_length]
    }
    return $devices
}

proc gums::device {cell name} {
    foreach device [gums::netlist $cell] {
        if {[dict get $device name] eq $name} { return $device }
    }
    error "gums: $cell has no device '$name'"
}
