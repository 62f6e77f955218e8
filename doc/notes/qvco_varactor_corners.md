# The tuning curve slid off the control range at slow and fast

The first varactor was one lvt group a side, its gate biased at 1.1 V from a divider of vdd, in series with a 2 pF MIM. At typical band 7 reached 52 MHz below f(0.85 V) and 54 MHz above it, but at slow it reached 69 MHz below and only 22 MHz above, and at fast 34 MHz below and 70 MHz above. A one-sided reach under 40 MHz fails the band search's margin (architecture, Frequency plan and Budgets), and the local gain ran from 49 to 163 MHz/V.

Cause: the kit moves the varactor's threshold by 112 mV (lvt) or 74 mV (hvt) from tt to ss or ff, and the divider moves the gate bias 50 mV the same way with vdd. The whole curve slides by about 0.16 V, and one group's useful range is not much wider than 0.9 V.

Fix: hvt varactors in three groups a side, biased at 0.83, 0.61 and 0.39 of vdd, each in series with its own 0.82 pF MIM. The sum of three curves 0.4 V apart is linear over about 1.3 V, so a slide of 0.16 V stays inside it. The qvco bench reads, in the band nearest 2.5 GHz at 0.85 V:

| Corner | Band | Below f(0.85 V) | Above | Local gain, 0.4 to 1.3 V |
|---|---|---|---|---|
| typical | 8 | 47.8 MHz | 54.1 MHz | 94 to 122 MHz/V |
| slow | 6 | 52.9 MHz | 48.8 MHz | 96 to 122 MHz/V |
| fast | 11 | 40.0 MHz | 53.5 MHz | 76 to 121 MHz/V |

At fast the curve still sits 0.1 V high: its lowest segment (0.4 to 0.625 V) reads 76 MHz/V, under the 80 MHz/V of the plan. The price is 2.2 to 3.4 pF of varactor on vctrl (slow to fast, 2.8 pF at typical), against the plan's 1.5 pF.
