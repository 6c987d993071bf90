* another cell
.subckt OTHER A B
R1 A B 1k
.ends OTHER
