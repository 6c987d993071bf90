* Amplifier under another name
.subckt other_amp VDD VSS INP INN OUT IB
Bout OUT VSS V = 1.2 + 2000 * V(INP, INN)
Rib IB VSS 100k
.ends other_amp
