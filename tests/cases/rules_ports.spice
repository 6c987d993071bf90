* both ports labelled
.subckt TOP A
+ B
R1 A B 1k
.ends TOP
