.subckt vc_window vdd vss en vctrl ib vc_low vc_high

* The known stand-in with vc_low pulsed high for 100 ns at 15 and 16 us, inside the window.

* STATE
Bsl nsl vss V = {v(vctrl) < (v(sl) > 0.5 ? 0.62 : 0.58) ? 1 : 0}
Rsl nsl sl 1k
Csl sl vss 1p
Bsh nsh vss V = {v(vctrl) > (v(sh) > 0.5 ? 1.08 : 1.12) ? 1 : 0}
Rsh nsh sh 1k
Csh sh vss 1p

* OUTPUTS
Vg g vss pwl(0 0 15u 0 15.001u 1 15.1u 1 15.101u 0 16u 0 16.001u 1 16.1u 1 16.101u 0)
Bl vc_low vss V = {v(en) > 0.9 && (v(sl) > 0.5 || v(g) > 0.5) && v(mask) < 0.9 ? v(vdd) : 0}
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
