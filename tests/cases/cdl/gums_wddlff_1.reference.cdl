* ----------------------------------------------------------------------------
* gums_wddlff_1.reference.cdl    Reference netlist of gums_wddlff_1
* ----------------------------------------------------------------------------
* Written from the circuit description of doc/wddlff.rst, with its own net
* and device names. The cell carries its own taps, so every bulk is on a
* supply and there is no VNB or VPB port. Each width is a sizing key in
* braces, which cdl.test fills from the sizing table before netgen reads
* this file.

.SUBCKT gums_wddlff_1 CLK D D_N RESET_B VGND VPWR Q Q_N
*.PININFO CLK:I D:I D_N:I RESET_B:I VGND:I VPWR:I Q:O Q_N:O

* reset inverter
XN01 rst       RESET_B  VGND      VGND sky130_fd_pr__nfet_01v8     w={rsti_n} l=0.15
XP01 rst       RESET_B  VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={rsti_p} l=0.15

* clock NOR: clk_bar = not (CLK or rst)
XN02 clk_bar   CLK      VGND      VGND sky130_fd_pr__nfet_01v8     w={nor_n}  l=0.15
XN03 clk_bar   rst      VGND      VGND sky130_fd_pr__nfet_01v8     w={nor_n}  l=0.15
XP02 nor_mid   rst      VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={nor_p}  l=0.15
XP03 clk_bar   CLK      nor_mid   VPWR sky130_fd_pr__pfet_01v8_hvt w={nor_p}  l=0.15

* internal clock, two devices in parallel
XN04 ck        clk_bar  VGND      VGND sky130_fd_pr__nfet_01v8     w={ck_n}   l=0.15
XP04 ck        clk_bar  VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={ck_p}   l=0.15
XN39 ck        clk_bar  VGND      VGND sky130_fd_pr__nfet_01v8     w={ck_n}   l=0.15
XP39 ck        clk_bar  VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={ck_p}   l=0.15

* delay chain: d1 six inverters behind ck, d2 two behind d1, d3 six behind d2
XN05 ck_1      ck       VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP05 ck_1      ck       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN06 ck_2      ck_1     VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP06 ck_2      ck_1     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN19 ck_3      ck_2     VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP19 ck_3      ck_2     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN38 ck_4      ck_3     VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP38 ck_4      ck_3     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN07 d1_bar    ck_4     VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP07 d1_bar    ck_4     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN08 d1        d1_bar   VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP08 d1        d1_bar   VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN09 d2_bar    d1       VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP09 d2_bar    d1       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN10 d2        d2_bar   VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP10 d2        d2_bar   VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN11 t1        d2       VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP11 t1        d2       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN12 t2        t1       VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP12 t2        t1       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN13 t3        t2       VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP13 t3        t2       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN14 t4        t3       VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP14 t4        t3       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN15 d3_bar    t4       VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP15 d3_bar    t4       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15
XN16 d3        d3_bar   VGND      VGND sky130_fd_pr__nfet_01v8     w={clk_n}  l=0.15
XP16 d3        d3_bar   VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={clk_p}  l=0.15

* discharge pulse, low from ck rising to d1_bar falling; two pull-down stacks
XN17 pulse_b   ck       pulse_mid VGND sky130_fd_pr__nfet_01v8     w={p0_n}   l=0.15
XN18 pulse_mid d1_bar   VGND      VGND sky130_fd_pr__nfet_01v8     w={p0_n}   l=0.15
XN58 pulse_b   ck       pulse_m2  VGND sky130_fd_pr__nfet_01v8     w={p0_n}   l=0.15
XN59 pulse_m2  d1_bar   VGND      VGND sky130_fd_pr__nfet_01v8     w={p0_n}   l=0.15
XP17 pulse_b   ck       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={p0_p}   l=0.15
XP18 pulse_b   d1_bar   VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={p0_p}   l=0.15

* ---- true rail -------------------------------------------------------------
* master: pfet pass gate, clear stack, keeper while the load runs
XP20 mt        ck       D         VPWR sky130_fd_pr__pfet_01v8_hvt w={tg_p}   l=0.15
XN20 mt        d3       mt_clr    VGND sky130_fd_pr__nfet_01v8     w={clr_n}  l=0.15
XN21 mt_clr    ck       VGND      VGND sky130_fd_pr__nfet_01v8     w={clr_n}  l=0.15
XP21 mt        gt_b     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={keep_p} l=0.15
* slave load gate: gt = mt and d1 and ck
XN22 gt_b      mt       gt_1      VGND sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XN23 gt_1      d1       gt_2      VGND sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XN24 gt_2      ck       VGND      VGND sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XP22 gt_b      mt       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={nand_p} l=0.15
XP23 gt_b      d1       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={nand_p} l=0.15
XP24 gt_b      ck       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={nand_p} l=0.15
XN25 gt        gt_b     VGND      VGND sky130_fd_pr__nfet_01v8     w={x_n}    l=0.15
XP25 gt        gt_b     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={x_p}    l=0.15
* slave: st_b = not (st and pulse_b), st = not st_b, loaded by gt
XN26 st_b      gt       VGND      VGND sky130_fd_pr__nfet_01v8     w={load_n} l=0.15
XN27 st_b      st       st_mid    VGND sky130_fd_pr__nfet_01v8     w={keep_n} l=0.15
XN28 st_mid    pulse_b  VGND      VGND sky130_fd_pr__nfet_01v8     w={keep_n} l=0.15
XP26 st_b      st       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={keep_p} l=0.15
XP27 st_b      pulse_b  VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={pre_p}  l=0.15
XN29 st        st_b     VGND      VGND sky130_fd_pr__nfet_01v8     w={inv_n}  l=0.15
XP28 st        st_b     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={inv_p}  l=0.15
* reset: st pulled low by rst; the stacked device on st_b is the dummy
XN30 st        rst      VGND      VGND sky130_fd_pr__nfet_01v8     w={rst_n}  l=0.15
XN31 st_b      VGND     st_rst    VGND sky130_fd_pr__nfet_01v8     w={rst_n}  l=0.15
XN32 st_rst    d1       VGND      VGND sky130_fd_pr__nfet_01v8     w={rst_n}  l=0.15
* output clock of this rail, two inverters behind ck
XN36 qt_ck1    ck       VGND      VGND sky130_fd_pr__nfet_01v8     w={ckc_n}  l=0.15
XP31 qt_ck1    ck       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={ckc_p}  l=0.15
XN37 qt_ck     qt_ck1   VGND      VGND sky130_fd_pr__nfet_01v8     w={ckq_n}  l=0.15
XP32 qt_ck     qt_ck1   VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={ckq_p}  l=0.15
* output: Q = not (st_b or qt_ck), inner node cleared while qt_ck is high
XN33 Q         st_b     VGND      VGND sky130_fd_pr__nfet_01v8     w={out_n}  l=0.15
XN34 Q         qt_ck    VGND      VGND sky130_fd_pr__nfet_01v8     w={out_n}  l=0.15
XP29 qt_mid    qt_ck    VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={out_p}  l=0.15
XP30 Q         st_b     qt_mid    VPWR sky130_fd_pr__pfet_01v8_hvt w={out_p}  l=0.15
XN35 qt_mid    qt_ck    VGND      VGND sky130_fd_pr__nfet_01v8     w={or_n}   l=0.15

* ---- false rail ------------------------------------------------------------
XP40 mf        ck       D_N       VPWR sky130_fd_pr__pfet_01v8_hvt w={tg_p}   l=0.15
XN40 mf        d3       mf_clr    VGND sky130_fd_pr__nfet_01v8     w={clr_n}  l=0.15
XN41 mf_clr    ck       VGND      VGND sky130_fd_pr__nfet_01v8     w={clr_n}  l=0.15
XP41 mf        gf_b     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={keep_p} l=0.15
XN42 gf_b      mf       gf_1      VGND sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XN43 gf_1      d1       gf_2      VGND sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XN44 gf_2      ck       VGND      VGND sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XP42 gf_b      mf       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={nand_p} l=0.15
XP43 gf_b      d1       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={nand_p} l=0.15
XP44 gf_b      ck       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={nand_p} l=0.15
XN45 gf        gf_b     VGND      VGND sky130_fd_pr__nfet_01v8     w={x_n}    l=0.15
XP45 gf        gf_b     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={x_p}    l=0.15
XN46 sf_b      gf       VGND      VGND sky130_fd_pr__nfet_01v8     w={load_n} l=0.15
XN47 sf_b      sf       sf_mid    VGND sky130_fd_pr__nfet_01v8     w={keep_n} l=0.15
XN48 sf_mid    pulse_b  VGND      VGND sky130_fd_pr__nfet_01v8     w={keep_n} l=0.15
XP46 sf_b      sf       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={keep_p} l=0.15
XP47 sf_b      pulse_b  VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={pre_p}  l=0.15
XN49 sf        sf_b     VGND      VGND sky130_fd_pr__nfet_01v8     w={inv_n}  l=0.15
XP48 sf        sf_b     VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={inv_p}  l=0.15
* reset: sf_b pulled low by rst once d1 is high; the device on sf is the dummy
XN50 sf        VGND     VGND      VGND sky130_fd_pr__nfet_01v8     w={rst_n}  l=0.15
XN51 sf_b      rst      sf_rst    VGND sky130_fd_pr__nfet_01v8     w={rst_n}  l=0.15
XN52 sf_rst    d1       VGND      VGND sky130_fd_pr__nfet_01v8     w={rst_n}  l=0.15
XN56 qf_ck1    ck       VGND      VGND sky130_fd_pr__nfet_01v8     w={ckc_n}  l=0.15
XP51 qf_ck1    ck       VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={ckc_p}  l=0.15
XN57 qf_ck     qf_ck1   VGND      VGND sky130_fd_pr__nfet_01v8     w={ckq_n}  l=0.15
XP52 qf_ck     qf_ck1   VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={ckq_p}  l=0.15
XN53 Q_N       sf_b     VGND      VGND sky130_fd_pr__nfet_01v8     w={out_n}  l=0.15
XN54 Q_N       qf_ck    VGND      VGND sky130_fd_pr__nfet_01v8     w={out_n}  l=0.15
XP49 qf_mid    qf_ck    VPWR      VPWR sky130_fd_pr__pfet_01v8_hvt w={out_p}  l=0.15
XP50 Q_N       sf_b     qf_mid    VPWR sky130_fd_pr__pfet_01v8_hvt w={out_p}  l=0.15
XN55 qf_mid    qf_ck    VGND      VGND sky130_fd_pr__nfet_01v8     w={or_n}   l=0.15

.ENDS gums_wddlff_1
