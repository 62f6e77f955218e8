# The tuning curve slid off the control range at slow and fast

The first varactor was one lvt group a side, its gate biased at 1.1 V from a divider of vdd, in series with a 2 pF MIM. At typical band 7 reached 52 MHz below f(0.85 V) and 54 MHz above it, but at slow it reached 69 MHz below and only 22 MHz above, and at fast 34 MHz below and 70 MHz above. A one-sided reach under 40 MHz fails the band search's margin (architecture, Frequency plan and Budgets), and the local gain ran from 49 to 163 MHz/V.

Cause: the kit moves the varactor's threshold by 112 mV (lvt) or 74 mV (hvt) from tt to ss or ff, and the divider moves the gate bias 50 mV the same way with vdd. The whole curve slides by about 0.16 V, and one group's useful range is not much wider than 0.9 V.

Fix: hvt varactors in three groups a side, biased at 0.83, 0.61 and 0.39 of vdd, each in series with its own 0.82 pF MIM. The sum of three curves 0.4 V apart is linear over about 1.3 V, so a slide of 0.16 V stays inside it. Band 7 at the scratch sizes then reached (below / above f(0.85 V)):

| Corner | Below | Above | Local gain |
|---|---|---|---|
| typical | 50.5 MHz | 55.8 MHz | 99 to 124 MHz/V |
| slow | 52.8 MHz | 49.3 MHz | 98 to 122 MHz/V |
| fast | 44.6 MHz | 59.5 MHz | 83 to 133 MHz/V |

The price is 2.8 pF of varactor on vctrl at typical, against the plan's 1.5 pF.
