* cells for the switch-level tests

.subckt pull_down_only A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt fighting A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt mixed_fins A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u nfin=2
X1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
