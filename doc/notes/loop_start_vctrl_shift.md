# The oscillator's start lifts vctrl by 50 mV and the loop drifts back

The first loop runs started every filter node at one voltage with an `.ic`. As the oscillator started, vctrl and the pump node rose by about 50 mV within 10 ns at typical (band 9, 0.96 V), while C1 stayed put. The varactors sit between the tank and vctrl behind series MIMs, and their mean charge changes with the swing, so starting the oscillator moves charge onto vctrl. That charge then leaked into C1 through R1 over about 60 ns. The VCO frequency rose 3.4 MHz from 6 to 36 ns and fell again in the judged cycles, so the constant offset that the bench removes was wrong by several MHz over the window, and the corrections were off by tens of ps (with an ideal pump, 47 ps at cycle 10 where a behavioural loop gives 138 ps).

The bench now starts C1 at vctrl_v and vctrl and the pump node varactor_shift_v below it, so the filter is balanced once the oscillator runs, as it is in lock. At the stop it reads vctrl against C1 and runs again with a corrected shift when they differ by more than 2 mV. The shift is now worked out at the corner the bench runs: the QVCO fit deck gives the charge that the varactors take from vctrl as the oscillator starts, and the bench divides it by the capacitance on the vctrl side of R1 (C2 and C3 from a filter deck at the start voltage, and the fit's varactor load).

The qvco bench drives vctrl from a source, so it can't see this. Its own bias dividers (0.82 pF behind 15 to 25 kΩ) add a smaller drift: 2.4835 to 2.4867 GHz from 10 to 35 ns after the kick at typical, band 9, vctrl 0.9 V.
