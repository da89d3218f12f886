* a cell of two outputs in the port order of fa_1, for the playback deck tests

.subckt nand_and_inverter A B CIN VGND VNB VPB VPWR COUT SUM
X0 COUT A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 COUT B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 COUT A stack VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 SUM CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 SUM CIN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
