# The tail current took 100 ns to settle after start

With the tail gates fed through 3.5 kOhm from the 20 uA diode, a run started from the operating point and kicked to full swing read 31 MHz above 2.5 GHz at 5 ns and 40.5 MHz at 180 ns, and the swing fell from 1.69 V to 1.52 V. The tail current fell from 2.26 mA to 1.98 mA over the same time (band 8 at 0.85 V, typical).

Cause: when the oscillation starts, each tail's drain rises about 0.37 V, and its gate-drain capacitance puts that step on the tail-gate network: both gates, both coupling MIMs and the diode, 3.4 pF on the 5.5 kOhm of a 20 uA diode, so the mirror recovers over tens of ns. The oscillator's frequency follows its swing through the varactors.

Fix: a second diode of 100 uA (1 kOhm) drives the tail gates through 1.5 kOhm, and the tail current settles within 20 ns. A drift of about 5 MHz with a 10 ns time constant remains, from the bank plates and the varactor biases finding their running levels. The qvco bench reads each tuning point 3 to 6 ns after its kick and prints settle_offset_mhz, the settled frequency of the quad band at 0.85 V less its table entry: 5.2, 0.9 and 7.6 MHz at typical, slow and fast.
