* port C has no label
.subckt TOP A B C
R1 A B 1k
R2 B C 1k
.ends TOP
