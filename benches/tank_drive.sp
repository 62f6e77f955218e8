.subckt tank_drive p n params: amp=0.5 phase=0 freq=2.5g vcm=0.9 ctank=4.03p

* Norton drive of one QVCO tank: each half is 1 nH with Q = 11 at 2.5 GHz, so the cells see the
* tank's impedance and its low impedance at harmonics. amp is the peak swing of each side.

* TANK
Vcm cm 0 {vcm}
Lp p cm 1n
Ln n cm 1n
Cp p 0 {ctank}
Cn n 0 {ctank}
Rp p cm 172
Rn n cm 172

* DRIVE
Ip cm p SIN(0 {amp/172} {freq} 0 0 {phase})
In cm n SIN(0 {amp/172} {freq} 0 0 {phase+180})

.ends tank_drive
