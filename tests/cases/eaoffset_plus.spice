* Amplifier with +1.5 mV of input offset
.subckt error_amp VDD VSS INP INN OUT IB PDH PDHB
Bout OUT VSS V = 1.2 + 2000 * (V(INP, INN) - 1.5m)
Rib IB VSS 100k
.ends error_amp
