* ----------------------------------------------------------------------------
* gums_dffr_1.reference.cdl    Reference netlist of gums_dffr_1
* ----------------------------------------------------------------------------
* Each width is a sizing key in braces. cdl.test fills the keys from the
* sizing table before netgen reads this file.

.SUBCKT gums_dffr_1 CLK D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O

* output inverter
XN01 Q         slave_b  VGND      VNB sky130_fd_pr__nfet_01v8     w={out_n}  l=0.15
XP01 Q         slave_b  VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={out_p}  l=0.15

* slave NAND
XN02 slave_b   slave    nand_mid  VNB sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XN03 nand_mid  RESET_B  VGND      VNB sky130_fd_pr__nfet_01v8     w={nand_n} l=0.15
XP02 slave_b   slave    VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={nand_p} l=0.15
XP03 slave_b   RESET_B  VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15

* slave feedback, on while CLK is low
XN04 slave     clock_b  slave_fn  VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XN05 slave_fn  slave_b  VGND      VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XP04 slave     clock    slave_fp  VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15
XP05 slave_fp  slave_b  VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15

* slave transmission gate, on while CLK is high
XN06 slave     clock    master_b  VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XP06 slave     clock_b  master_b  VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15

* master forward inverter
XN07 master_b  master   VGND      VNB sky130_fd_pr__nfet_01v8     w={fwd_n}  l=0.15
XP07 master_b  master   VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={fwd_p}  l=0.15

* master stage, one gate: input while CLK is low, feedback while it is
* high, and RESET_B at the foot of both stacks and alone on the pull-up
XN08 master    clock    master_f1 VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XN10 master_f1 master_b master_ft VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XN11 master    D        master_in VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XN12 master_in clock_b  master_ft VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XN09 master_ft RESET_B  VGND      VNB sky130_fd_pr__nfet_01v8     w={min_n}  l=0.15
XP08 master    clock_b  master_fp VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15
XP09 master_fp master_b VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15
XP11 master    D        master_ip VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15
XP12 master_ip clock    VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15
XP10 master    RESET_B  VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={min_p}  l=0.15

* clock buffer
XN13 clock_b   CLK      VGND      VNB sky130_fd_pr__nfet_01v8     w={clk1_n} l=0.15
XP13 clock_b   CLK      VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={clk1_p} l=0.15
XN14 clock     clock_b  VGND      VNB sky130_fd_pr__nfet_01v8     w={clk2_n} l=0.15
XP14 clock     clock_b  VPWR      VPB sky130_fd_pr__pfet_01v8_hvt w={clk2_p} l=0.15

.ENDS gums_dffr_1
