cin_probe against known loads
.include benches/tank_drive.sp
.include benches/cin_probe.sp

* KNOWN CAPACITORS
xt1 a1 a1n tank_drive
xp1 a1 b1 cin_probe
C1 b1 0 20f
xt2 a2 a2n tank_drive
xp2 a2 b2 cin_probe
C2 b2 0 40f

* LOSS BESIDE A CAPACITOR
xt3 a3 a3n tank_drive
xp3 a3 b3 cin_probe
C3 b3 0 20f
R3 b3 0 2k

* RESISTOR ALONE
xt4 a4 a4n tank_drive
xp4 a4 b4 cin_probe
R4 b4 0 2k

* INDUCTOR
* 203 nH at 2.5 GHz has the susceptance of -20 fF.
xt5 a5 a5n tank_drive
xp5 a5 b5 cin_probe
L5 b5 c5 203n
V5 c5 0 0.9

* PROBE TURNED ROUND
xt6 a6 a6n tank_drive
xp6 b6 a6 cin_probe
C6 b6 0 20f
R6 b6 0 2k

* NO SWING
xt7 a7 a7n tank_drive amp=0
xp7 a7 b7 cin_probe
C7 b7 0 20f

.control
set num_threads=1
option method=trap
tran 2p 14n 0 2p
meas tran cap20 find v(xp1.cin) at=14n
meas tran cap40 find v(xp2.cin) at=14n
meas tran cap20_lossy find v(xp3.cin) at=14n
meas tran resistor find v(xp4.cin) at=14n
meas tran inductor find v(xp5.cin) at=14n
meas tran reversed find v(xp6.cin) at=14n
meas tran dead find v(xp7.cin) at=14n
meas tran amp500 find v(xp1.amp) at=14n
meas tran gin_cap20 find v(xp1.gin) at=14n
meas tran gin_lossy find v(xp3.gin) at=14n
meas tran gin_resistor find v(xp4.gin) at=14n
meas tran gin_reversed find v(xp6.gin) at=14n
meas tran gin_dead find v(xp7.gin) at=14n
.endc
.end
