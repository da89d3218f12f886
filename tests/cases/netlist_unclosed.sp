* a subckt that never ends
.subckt open_cell A B
R1 A B 1
