* Amplifier with +30 mV of input offset
.subckt error_amp VDD VSS INP INN OUT IB PDH PDHB
Bout OUT VSS V = 1.2 + 2000 * (V(INP, INN) - 30m)
Rib IB VSS 100k
.ends error_amp
