* cells for the netlist reader tests

.SUBCKT chain_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u
+ l=150000u $ split over two lines
* a comment between a line and its continuation
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = 1e+06u l=150000u m=2 $X=0.1 $Y=0.2
R1 Y Y_far 12.5 $w=1e-08
C1 Y_far VGND 0.25f
.ENDS

.subckt wire_stub in out gnd
r1 in mid 10
r2 mid out 20
c1 mid gnd 1f
.ends

.subckt two_stage A VGND VNB VPB VPWR X
Xfirst A VGND VNB VPB VPWR inner chain_inv
Xwire inner inner_far VGND wire_stub
X2 X inner_far VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X inner_far VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt bad_number A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4.2.0u l=150000u
.ends

.subckt short_resistor A VGND VNB VPB VPWR Y
R1 Y A
.ends

.subckt short_transistor A VGND VNB VPB VPWR Y
X0 Y A sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt unknown_instance A VGND VNB VPB VPWR Y
X0 A Y no_such_cell
.ends

.subckt wrong_port_count A VGND VNB VPB VPWR Y
Xwire A Y wire_stub
.ends

.subckt diode_cell A VGND VNB VPB VPWR Y
D1 A VGND diode_model
.ends

.subckt joined_ports A VGND VNB VPB VPWR Y
R1 A Y 5
.ends

.subckt loop_a A B
Xagain A B loop_b
.ends

.subckt loop_b A B
Xback A B loop_a
.ends
