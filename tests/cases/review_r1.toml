# a kit grid point on the lightest-load row where the first landing's written rise_transition read 41.04 ps
# against 38.80 ps from ngspice; the simulated value is that run's
cell = "sky130_fd_sc_hd__a21oi_1"
related_pin = "A1"
output = "Y"
sense = "negative_unate"
side = { A2 = 1, B1 = 0 }
input_edge = "fall"
table = "rise_transition"
transition = 0.122474e-9
load = 0.0005e-12
simulated = 38.80e-12
