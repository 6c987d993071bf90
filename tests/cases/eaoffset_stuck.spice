* Amplifier whose output clips at 0.6 V
.subckt error_amp VDD VSS INP INN OUT IB PDH PDHB
Bout OUT VSS V = min(0.6, 1.2 + 2000 * V(INP, INN))
Rib IB VSS 100k
.ends error_amp
