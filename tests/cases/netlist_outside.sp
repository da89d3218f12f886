* a device outside every subckt
.subckt first A B
R1 A B 1
.ends
R2 A B 1
