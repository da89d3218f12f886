* a continuation line with nothing to continue
+ A B C
.subckt lone A B
R1 A B 1
.ends
