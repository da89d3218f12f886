* an M-instance cell with an extracted pin network, written like the ASAP7 netlist

.subckt PM_fin_inv%A vss 5 2 3
c1 2 vss 0.01f $X=0.081 $Y=0.135
r1 5 2 4.5 $w=1.3e-08 $l=1.92e-08 $layer=M1
+ $X=0.018 $Y=0.151
r2 2 3 6.25 $w=1.3e-08
.ends

.subckt fin_inv VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_fin_inv%A vss A N_M0_g N_M1_g
+ PM_fin_inv%A
cc_1 Y A 0.002f $X=0.135 $Y=0.0795
.ends
