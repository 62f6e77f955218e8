# The pump takes 200 ns to reach its current after en rises

With en low, the pump shorts its ib diode and pulls pbias to vdd and nbias to vss. When en rises, the reference amplifier has to slew pbias down across the gates of the source array (several pF) with about 10 µA. In a deck of cp and bias alone at typical, with up held high into 0.9 V, the output current was 0 at 50 ns after en, 26 µA at 100 ns and 98 µA from 200 ns on.

The loop bench enables the pump 3 ns before the first judged reference edge, so with this pump the ten judged cycles see almost no charge, and loop.lock reads 0 whatever the rest of the loop does. Enabling it earlier would let the open-loop PFD pulses, at an arbitrary phase, pump the filter before the step.

Two fixes are open in the pump: let en gate only the steering switches and keep the bias running, or hold pbias and nbias at their operating values while disabled. Either brings the turn-on to a few ns.
