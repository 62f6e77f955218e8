.subckt cin_probe a b params: freq=2.5g t1=10n t2=14n

* Series probe from a source node (a) to a cell pin (b). Over the window t1..t2, which must hold
* whole periods, it takes the fundamental phasors of v(b) and of the current into b and gives
* cin = Im(I/V)/omega in fF, gin = Re(I/V) in uS and amp = |V| in mV. Below 10 mV of swing cin
* and gin read -1e6.

* AMMETER
Vam a b 0

* PHASOR INTEGRALS
Bvr 0 vr I = {(time >= t1 && time < t2) ? 1e9 * v(b) * cos(2 * pi * freq * time) : 0}
Bvi 0 vi I = {(time >= t1 && time < t2) ? -1e9 * v(b) * sin(2 * pi * freq * time) : 0}
Bir 0 ir I = {(time >= t1 && time < t2) ? 1e12 * i(Vam) * cos(2 * pi * freq * time) : 0}
Bii 0 ii I = {(time >= t1 && time < t2) ? -1e12 * i(Vam) * sin(2 * pi * freq * time) : 0}
Cvr vr 0 1
Cvi vi 0 1
Cir ir 0 1
Cii ii 0 1
Rvr vr 0 1e15
Rvi vi 0 1e15
Rir ir 0 1e15
Rii ii 0 1e15

* RESULT
* Both integrals span the same window, so the 2/T scale cancels in I/V. The gains of 1e12 and
* 1e9 leave the ratio in mS, and 1e12/omega turns it into fF.
Bamp amp 0 V = {2e3 / (t2 - t1) * 1e-9 * sqrt(v(vr) * v(vr) + v(vi) * v(vi))}
Bgin gin 0 V = {v(amp) < 10 ? -1e6 : 1e3 * (v(ir) * v(vr) + v(ii) * v(vi)) / (v(vr) * v(vr) + v(vi) * v(vi))}
Bcin cin 0 V = {v(amp) < 10 ? -1e6 : 1e12 / (2 * pi * freq) * (v(ii) * v(vr) - v(ir) * v(vi)) / (v(vr) * v(vr) + v(vi) * v(vi))}

.ends cin_probe
