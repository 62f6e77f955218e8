.subckt vc_window vdd vss en vctrl ib vc_low vc_high

* Stand-in with known figures: vc_low falls at 0.62 V and rises at 0.58 V, vc_high rises at
* 1.12 V and falls at 1.08 V, 7 fF and 1 Gohm on vctrl, 1.5 mV of kickback at 20 us,
* 10 mV on vhi at 20 us, a mask of 69.3 ns, 18 uA from vdd and 20 uA into ib with en high,
* and the taps' 5 uA always.

* STATE
Bsl nsl vss V = {v(vctrl) < (v(sl) > 0.5 ? 0.62 : 0.58) ? 1 : 0}
Rsl nsl sl 1k
Csl sl vss 1p
Bsh nsh vss V = {v(vctrl) > (v(sh) > 0.5 ? 1.08 : 1.12) ? 1 : 0}
Rsh nsh sh 1k
Csh sh vss 1p

* OUTPUTS
Bl vc_low vss V = {v(en) > 0.9 && v(sl) > 0.5 && v(mask) < 0.9 ? v(vdd) : 0}
Bh vc_high vss V = {v(en) > 0.9 && v(sh) > 0.5 && v(mask) < 0.9 ? v(vdd) : 0}

* INPUT
Cin vctrl vss 7f
Rin vctrl vss 1g
* 4.5 fC in 0.2 ns
Ikick vss vctrl pwl(0 0 20u 0 20.0001u 45u 20.0002u 0)

* TAPS
Rt vdd vhi 140k
Rm vhi vlo 100k
Rb vlo vss 120k
Cvhi vhi vss 1p
Cvlo vlo vss 1p
* 10 fC in 0.2 ns
Itap vss vhi pwl(0 0 20u 0 20.0001u 100u 20.0002u 0)

* MASK
* From a copy of en, since the bench's kit buffer droops under a resistive load
Ben nen vss V = {v(en) > 0.9 ? 1.8 : 0}
Rk nen nk 100k
Ck nk vss 1p
* Linear over nk 0.8 to 1.0 V, so the bench's 5 ns step resolves the crossing
Bmask mask vss V = {v(vdd) * max(0, min(1, (1.0 - v(nk)) / 0.2))}

* SUPPLY AND BIAS
Bp vdd vss I = {v(en) > 0.9 ? 18u : 0}
Bib ib vss I = {v(en) > 0.9 ? 20u : 0}
.ends vc_window
