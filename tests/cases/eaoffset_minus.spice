* Amplifier with -0.8 mV of input offset
.subckt error_amp VDD VSS INP INN OUT IB PDH PDHB
Bout OUT VSS V = 1.2 + 2000 * (V(INP, INN) + 0.8m)
Rib IB VSS 100k
.ends error_amp
