# ----------------------------------------------------------------------------
# netlist.tcl    Device tables and ports of every cell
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
# The dual-rail register is wider than two tap reaches (15 um each, LU.2 and
# LU.3), so it carries its own taps, and its wells are its supplies: like
# the kit's tap cell it has no VNB or VPB port.

# CIRCUIT names a second table of a cell: sabl is the sense-amplifier
# register that replaces the drawn gums_wddlff table, studied as a
# schematic before it is drawn.
proc gums::ports {cell {circuit ""}} {
    switch -glob -- $circuit/$cell {
        /gums_dffr_*       { return {CLK D RESET_B VGND VNB VPB VPWR Q} }
        /gums_wddlff_*     { return {CLK D D_N RESET_B VGND VPWR Q Q_N} }
        sabl/gums_wddlff_* { return {CLK D D_N RESET_B VGND VNB VPB VPWR Q Q_N} }
        default            { error "gums: no port list for cell '$cell'[gums::circuit_text $circuit]" }
    }
}

proc gums::circuit_text {circuit} {
    return [expr {$circuit eq "" ? "" : ", circuit '$circuit'"}]
}

proc gums::port_directions {cell {circuit ""}} {
    set dirs {}
    foreach port [gums::ports $cell $circuit] {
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
# Bulk is VNB for n and VPB for p, or VGND and VPWR in a cell with taps
# (gums::bulk). Widths come from gums/sizing.tcl.

# The master's input and feedback stacks share the RESET_B nfet at their
# foot (x), and the RESET_B pfet pulls M up on its own, so the master is
# cleared in both clock phases. A release after the rising edge then finds
# the master already cleared and cannot take the edge.

proc gums::dffr_table {} {
    return {
        MN_ckb  n  CKB  CLK      VGND  clk1_n
        MP_ckb  p  CKB  CLK      VPWR  clk1_p
        MN_ck   n  CK   CKB      VGND  clk2_n
        MP_ck   p  CK   CKB      VPWR  clk2_p

        MN_mi   n  n1   CKB      x     min_n
        MN_di   n  M    D        n1    min_n
        MP_mi   p  p1   CK       VPWR  min_p
        MP_di   p  M    D        p1    min_p

        MN_mb   n  MB   M        VGND  fwd_n
        MP_mb   p  MB   M        VPWR  fwd_p

        MN_mf   n  M    CK       n2    min_n
        MN_mfb  n  n2   MB       x     min_n
        MP_mf   p  M    CKB      p2    min_p
        MP_mfb  p  p2   MB       VPWR  min_p

        MN_mr   n  x    RESET_B  VGND  min_n
        MP_mr   p  M    RESET_B  VPWR  min_p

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

# ----------------------------------------------------------------------------
# Dual-rail register
# ----------------------------------------------------------------------------

# Clock column: RST, the NOR2 that keeps CK and CKB complementary while
# RESET_B is low, the delay chain CK -> CKD1 -> CKD2 -> CKD3, and P0B, low
# from CK rising to CKD1B falling. CKD1B is five inverters behind CK, so
# that P0 lasts as long as it did when the chain also drove both output
# stages; each half now makes its own output clock CKQ_@. CK and the
# pull-down of P0B are doubled, because their wires cross the whole cell:
# with one stack, P0B fell too slowly in the extracted netlist to clear the
# slave before P0 ended.
proc gums::wddlff_clock_table {} {
    return {
        MN_rst   n  RST    RESET_B  VGND   rsti_n
        MP_rst   p  RST    RESET_B  VPWR   rsti_p

        MN_ckbc  n  CKB    CLK      VGND   nor_n
        MN_ckbr  n  CKB    RST      VGND   nor_n
        MP_ckbr  p  ckr    RST      VPWR   nor_p
        MP_ckbc  p  CKB    CLK      ckr    nor_p

        MN_ck    n  CK     CKB      VGND   ck_n
        MP_ck    p  CK     CKB      VPWR   ck_p
        MN_ckx   n  CK     CKB      VGND   ck_n
        MP_ckx   p  CK     CKB      VPWR   ck_p

        MN_c1    n  ckc1   CK       VGND   clk_n
        MP_c1    p  ckc1   CK       VPWR   clk_p
        MN_c2    n  ckc2   ckc1     VGND   clk_n
        MP_c2    p  ckc2   ckc1     VPWR   clk_p
        MN_c3    n  ckc3   ckc2     VGND   clk_n
        MP_c3    p  ckc3   ckc2     VPWR   clk_p
        MN_c4    n  ckc4   ckc3     VGND   clk_n
        MP_c4    p  ckc4   ckc3     VPWR   clk_p
        MN_d1b   n  CKD1B  ckc4     VGND   clk_n
        MP_d1b   p  CKD1B  ckc4     VPWR   clk_p
        MN_d1    n  CKD1   CKD1B    VGND   clk_n
        MP_d1    p  CKD1   CKD1B    VPWR   clk_p
        MN_d2b   n  CKD2B  CKD1     VGND   clk_n
        MP_d2b   p  CKD2B  CKD1     VPWR   clk_p
        MN_d2    n  CKD2   CKD2B    VGND   clk_n
        MP_d2    p  CKD2   CKD2B    VPWR   clk_p
        MN_e1    n  cke1   CKD2     VGND   clk_n
        MP_e1    p  cke1   CKD2     VPWR   clk_p
        MN_e2    n  cke2   cke1     VGND   clk_n
        MP_e2    p  cke2   cke1     VPWR   clk_p
        MN_e3    n  cke3   cke2     VGND   clk_n
        MP_e3    p  cke3   cke2     VPWR   clk_p
        MN_e4    n  cke4   cke3     VGND   clk_n
        MP_e4    p  cke4   cke3     VPWR   clk_p
        MN_d3b   n  CKD3B  cke4     VGND   clk_n
        MP_d3b   p  CKD3B  cke4     VPWR   clk_p
        MN_d3    n  CKD3   CKD3B    VGND   clk_n
        MP_d3    p  CKD3   CKD3B    VPWR   clk_p

        MN_p0a   n  P0B    CK       p0     p0_n
        MN_p0b   n  p0     CKD1B    VGND   p0_n
        MN_p0c   n  P0B    CK       p0x    p0_n
        MN_p0d   n  p0x    CKD1B    VGND   p0_n
        MP_p0a   p  P0B    CK       VPWR   p0_p
        MP_p0b   p  P0B    CKD1B    VPWR   p0_p
    }
}

# One rail. @ is the rail letter (t or f), DATA and OUT its pins, and
# RS and RSB the gates of the reset nfets on s_@ and sb_@: RST on the
# device that stores the rail's reset value, VGND on its dummy. CKQ_@, two
# inverters behind CK, is made in the half, so that only five clock nets
# (CK, CKD1, CKD3, P0B, RST) cross the clock column of the layout.
proc gums::wddlff_half_table {} {
    return {
        MP_tg_@   p  m_@    CK     DATA   tg_p
        MN_clr_@  n  m_@    CKD3   c_@    clr_n
        MN_clk_@  n  c_@    CK     VGND   clr_n
        MP_mk_@   p  m_@    xb_@   VPWR   keep_p

        MN_x1_@   n  xb_@   m_@    a_@    nand_n
        MN_x2_@   n  a_@    CKD1   b_@    nand_n
        MN_x3_@   n  b_@    CK     VGND   nand_n
        MP_x1_@   p  xb_@   m_@    VPWR   nand_p
        MP_x2_@   p  xb_@   CKD1   VPWR   nand_p
        MP_x3_@   p  xb_@   CK     VPWR   nand_p
        MN_x_@    n  x_@    xb_@   VGND   x_n
        MP_x_@    p  x_@    xb_@   VPWR   x_p

        MN_ld_@   n  sb_@   x_@    VGND   load_n
        MN_sb_@   n  sb_@   s_@    k_@    keep_n
        MN_sp_@   n  k_@    P0B    VGND   keep_n
        MP_sb_@   p  sb_@   s_@    VPWR   keep_p
        MP_sp_@   p  sb_@   P0B    VPWR   pre_p
        MN_s_@    n  s_@    sb_@   VGND   inv_n
        MP_s_@    p  s_@    sb_@   VPWR   inv_p
        MN_rs_@   n  s_@    RS     VGND   rst_n
        MN_rsb_@  n  sb_@   RSB    r_@    rst_n
        MN_rsd_@  n  r_@    CKD1   VGND   rst_n

        MN_cq1_@  n  cq_@   CK     VGND   ckc_n
        MP_cq1_@  p  cq_@   CK     VPWR   ckc_p
        MN_cq2_@  n  CKQ_@  cq_@   VGND   ckq_n
        MP_cq2_@  p  CKQ_@  cq_@   VPWR   ckq_p

        MN_q1_@   n  OUT    sb_@   VGND   out_n
        MN_q2_@   n  OUT    CKQ_@  VGND   out_n
        MP_q2_@   p  o_@    CKQ_@  VPWR   out_p
        MP_q1_@   p  OUT    sb_@   o_@    out_p
        MN_or_@   n  o_@    CKQ_@  VGND   or_n
    }
}

proc gums::wddlff_table {} {
    set table [gums::wddlff_clock_table]
    foreach rail {t f} data {D D_N} out {Q Q_N} rs {RST VGND} rsb {VGND RST} {
        set map [list @ $rail DATA $data OUT $out RSB $rsb RS $rs]
        foreach {name type drain gate source key} [gums::wddlff_half_table] {
            lappend table {*}[lmap field [list $name $type $drain $gate $source] {
                string map $map $field
            }] $key
        }
    }
    return $table
}

# ----------------------------------------------------------------------------
# Dual-rail register, sense-amplifier stages
# ----------------------------------------------------------------------------

# Clock column. CKS, three inverters behind CK, is high while CLK is low and
# clocks the slave. CKM = NAND(CKB, c5) = CK OR CKD with CKD = NOT c5, six
# inverters behind CK: it rises with CK and falls five inverters after CK,
# so the master stays resolved while the slave evaluates. The NAND takes the
# place of an OR2 on CKD and saves the sixth inverter and the OR2's inverter.
proc gums::sabl_clock_table {} {
    return {
        MN_rst   n  RST    RESET_B  VGND   rst_n
        MP_rst   p  RST    RESET_B  VPWR   rst_p

        MN_ckb   n  CKB    CLK      VGND   ckb_n
        MP_ckb   p  CKB    CLK      VPWR   ckb_p
        MN_ck    n  CK     CKB      VGND   ck_n
        MP_ck    p  CK     CKB      VPWR   ck_p

        MN_c1    n  c1     CK       VGND   chain_n
        MP_c1    p  c1     CK       VPWR   chain_p
        MN_c2    n  c2     c1       VGND   chain_n
        MP_c2    p  c2     c1       VPWR   chain_p
        MN_cks   n  CKS    c2       VGND   cks_n
        MP_cks   p  CKS    c2       VPWR   cks_p
        MN_c4    n  c4     CKS      VGND   chain_n
        MP_c4    p  c4     CKS      VPWR   chain_p
        MN_c5    n  c5     c4       VGND   chain_n
        MP_c5    p  c5     c4       VPWR   chain_p

        MN_ckmb  n  CKM    CKB      nm     ckm_n
        MN_ckmd  n  nm     c5       VGND   ckm_n
        MP_ckmb  p  CKM    CKB      VPWR   ckm_p
        MP_ckmd  p  CKM    c5       VPWR   ckm_p
    }
}

# One rail. @ is the rail letter, ~ the other rail's, DATA and OUT its pins.
# RSER gates the series reset nfet of the input and RPAR the parallel one on
# the inner node: RESET_B and VGND on the true rail, VPWR and RST on the
# false rail, so each rail carries the other's device as a dummy.
proc gums::sabl_half_table {} {
    return {
        MP_mpre_@  p  mb_@   CKM    VPWR   mpre_p
        MP_mx_@    p  mb_@   mb_~   VPWR   mx_p
        MN_mx_@    n  mb_@   mb_~   mi_@   mx_n
        MN_min_@   n  mi_@   DATA   mr_@   min_n
        MN_mrs_@   n  mr_@   RSER   mtl    mrs_n
        MN_mkp_@   n  mi_@   m_@    mtl    mkp_n
        MN_mrp_@   n  mi_@   RPAR   mtl    mrp_n
        MN_mo_@    n  m_@    mb_@   VGND   mo_n
        MP_mo_@    p  m_@    mb_@   VPWR   mo_p

        MP_spre_@  p  sb_@   CKS    VPWR   spre_p
        MP_sx_@    p  sb_@   sb_~   VPWR   sx_p
        MN_sx_@    n  sb_@   sb_~   si_@   sx_n
        MN_sin_@   n  si_@   m_@    stl    sin_n
        MN_skp_@   n  si_@   OUT    stl    skp_n

        MP_or_@    p  o_@    RST    VPWR   nor_p
        MP_oq_@    p  OUT    sb_@   o_@    nor_p
        MN_oq_@    n  OUT    sb_@   VGND   nor_n
        MN_or_@    n  OUT    RST    VGND   norr_n
    }
}

# Bridges and tails, shared by the rails
proc gums::sabl_centre_table {} {
    return {
        MN_mbr   n  mi_t   VPWR     mi_f   mbr_n
        MN_mtl   n  mtl    CKM      VGND   mtl_n
        MN_sbr   n  si_t   VPWR     si_f   sbr_n
        MN_stl   n  stl    CKS      VGND   stl_n
    }
}

proc gums::sabl_table {} {
    set table [concat [gums::sabl_clock_table] [gums::sabl_centre_table]]
    foreach rail {t f} other {f t} data {D D_N} out {Q Q_N} \
            series {RESET_B VPWR} parallel {VGND RST} {
        set map [list @ $rail ~ $other DATA $data OUT $out RSER $series RPAR $parallel]
        foreach {name type drain gate source key} [gums::sabl_half_table] {
            lappend table {*}[lmap field [list $name $type $drain $gate $source] {
                string map $map $field
            }] $key
        }
    }
    return $table
}

# Bulk net of a device type: the well port, or the supply where the cell
# has no well port
proc gums::bulk {cell type {circuit ""}} {
    set ports [gums::ports $cell $circuit]
    if {$type eq "n"} {
        return [expr {"VNB" in $ports ? "VNB" : "VGND"}]
    }
    return [expr {"VPB" in $ports ? "VPB" : "VPWR"}]
}

# The table of a cell with its widths filled in: a list of dicts.
proc gums::netlist {cell {circuit ""}} {
    variable gate_length
    switch -glob -- $circuit/$cell {
        /gums_dffr_*       { set table [gums::dffr_table] }
        /gums_wddlff_*     { set table [gums::wddlff_table] }
        sabl/gums_wddlff_* { set table [gums::sabl_table] }
        default {
            error "gums: no device table for cell '$cell'[gums::circuit_text $circuit]"
        }
    }
    set widths [gums::widths [gums::sizing_name $cell $circuit]]
    set devices {}
    foreach {name type drain gate source key} $table {
        if {![dict exists $widths $key]} {
            error "gums: $cell has no width '$key' in gums/sizing.tcl"
        }
        set bulk [gums::bulk $cell $type $circuit]
        lappend devices [dict create name $name type $type \
            d $drain g $gate s $source b $bulk \
            w [dict get $widths $key] l $gate_length]
    }
    return $devices
}

# Entry of a cell's table in gums/sizing.tcl
proc gums::sizing_name {cell circuit} {
    return [expr {$circuit eq "" ? $cell : "$cell/$circuit"}]
}

proc gums::device {cell name {circuit ""}} {
    foreach device [gums::netlist $cell $circuit] {
        if {[dict get $device name] eq $name} { return $device }
    }
    error "gums: $cell has no device '$name'"
}
