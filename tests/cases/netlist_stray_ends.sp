* an .ends with no subckt open
.subckt first A B
R1 A B 1
.ends
.ends
