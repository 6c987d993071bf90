* Trim pin drivers
* The codes are the values of vcode and vtccode. Each bit follows VDDD and reaches its pin through 1 kOhm.
Vcode vcode 0 dc 16
Bt4 a4 0 V = v(vddd) * (floor((v(vcode) + 0.5) / 16) - 2 * floor((v(vcode) + 0.5) / 32))
Bt3 a3 0 V = v(vddd) * (floor((v(vcode) + 0.5) / 8) - 2 * floor((v(vcode) + 0.5) / 16))
Bt2 a2 0 V = v(vddd) * (floor((v(vcode) + 0.5) / 4) - 2 * floor((v(vcode) + 0.5) / 8))
Bt1 a1 0 V = v(vddd) * (floor((v(vcode) + 0.5) / 2) - 2 * floor((v(vcode) + 0.5) / 4))
Bt0 a0 0 V = v(vddd) * (floor(v(vcode) + 0.5) - 2 * floor((v(vcode) + 0.5) / 2))
Rt4 a4 trim4 1k
Rt3 a3 trim3 1k
Rt2 a2 trim2 1k
Rt1 a1 trim1 1k
Rt0 a0 trim0 1k
Vtccode vtccode 0 dc 16
Bk4 k4 0 V = v(vddd) * (floor((v(vtccode) + 0.5) / 16) - 2 * floor((v(vtccode) + 0.5) / 32))
Bk3 k3 0 V = v(vddd) * (floor((v(vtccode) + 0.5) / 8) - 2 * floor((v(vtccode) + 0.5) / 16))
Bk2 k2 0 V = v(vddd) * (floor((v(vtccode) + 0.5) / 4) - 2 * floor((v(vtccode) + 0.5) / 8))
Bk1 k1 0 V = v(vddd) * (floor((v(vtccode) + 0.5) / 2) - 2 * floor((v(vtccode) + 0.5) / 4))
Bk0 k0 0 V = v(vddd) * (floor(v(vtccode) + 0.5) - 2 * floor((v(vtccode) + 0.5) / 2))
Rk4 k4 tctrim4 1k
Rk3 k3 tctrim3 1k
Rk2 k2 tctrim2 1k
Rk1 k1 tctrim1 1k
Rk0 k0 tctrim0 1k

* Power-down pin
* PD stays low unless a deck sets vpd to 1. It follows VDDD through 1 kOhm like the trim bits.
Vpd vpd 0 dc 0
Bpd apd 0 V = v(vddd) * v(vpd)
Rpd apd pd 1k
