# Off bank bits drifted and pulled the frequency

The bank's off bits first held their plates at vdd through a small PMOS. In oscillation an off plate swings about 0.3 V either side, so at its peaks it sits above vdd, where the PMOS conducts backwards with a larger gate drive than it has forwards. The net current pulled the plate of band3 from 1.81 V to 1.77 V in 30 ns, still moving, and the frequency rose 1.6 MHz over the same time while the band was unchanged.

Fix: the pull-ups take their source from vbk, a 1.0 V divider of its own, so an off plate stays between about 0.7 and 1.3 V: never above the pull-up's n-well, never below vss. With the pull-ups on a 1.0 V node the frequency moved 0.03 MHz between 8 and 30 ns. vbk is kept apart from the varactor biases, since what the pull-ups still carry would otherwise move the tuning curve.
