.subckt vc_window vdd vss en vctrl ib vc_low vc_high

* As vc_window_order_a with each pair swapped: low levels 0.2 and 0.1 V, high levels 1.7 and
* 1.6 V, 12 fF above 1.0 V, 1.4 nA at 0.4 V from vdd, 1 mV of kick at en's rise and 2 mV at
* its fall, 5 mV on vlo and 10 mV on vhi.

* STATE
Bsl nsl vss V = {v(vctrl) < (v(sl) > 0.5 ? 0.62 : 0.58) ? 1 : 0}
Rsl nsl sl 1k
Csl sl vss 1p
Bsh nsh vss V = {v(vctrl) > (v(sh) > 0.5 ? 1.08 : 1.12) ? 1 : 0}
Rsh nsh sh 1k
Csh sh vss 1p

* OUTPUTS
Bl vc_low vss V = {v(en) > 0.9 && v(sl) > 0.5 && v(mask) < 0.9 ? v(vdd) - 0.1 : 0.2}
Bh vc_high vss V = {v(en) > 0.9 && v(sh) > 0.5 && v(mask) < 0.9 ? v(vdd) - 0.2 : 0.1}

* INPUT
Cin vctrl vss 5f
Rin vctrl vdd 1g
* 12 fF above 1.0 V, 5 fF below, where the extra 7 fF is bootstrapped
Cx vctrl nx 7f
Bx nx vss V = {v(vctrl) * max(0, min(1, (1.02 - v(vctrl)) / 0.04))}
* 3 fC after en rises, 6 fC after it falls
Ikon vss vctrl pwl(0 0 0.6u 0 0.6001u 30u 0.6002u 0)
Ikoff vss vctrl pwl(0 0 54.2u 0 54.2001u 60u 54.2002u 0)

* TAPS
Rt vdd vhi 140k
Rm vhi vlo 100k
Rb vlo vss 120k
Cvhi vhi vss 1p
Cvlo vlo vss 1p
* 5 fC into vlo, 10 fC into vhi
Itlo vss vlo pwl(0 0 20u 0 20.0001u 50u 20.0002u 0)
Ithi vss vhi pwl(0 0 20u 0 20.0001u 100u 20.0002u 0)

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
