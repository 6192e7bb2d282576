* Made-up kit netlist for the floorplan cases
.subckt nokit_a A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A n1 VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt nokit_garbled A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u
.ends
.subckt nokit_unknown A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=650000u l=150000u
.ends
.subckt nokit_open A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
