# CML tail mirror ran 10% high and into triode at slow

The first cut of cml_tap mirrored 20 µA from a 1 µm diode into a tail of 5 µm fingers, and its gate bias sat at 0.78 of vdd. The tail carried 1.65 mA instead of 1.5 mA at typical, because the narrow diode has a higher threshold than the wide fingers. At slow the tail node was at 0.30 V against a vdsat of 0.32 V, so the tail left saturation.

We now build the diode and the tails from the same 2 µm / 0.5 µm finger, 75 fingers for 1.5 mA and 125 for 2.5 mA, at 10 µA/µm (vdsat 0.17 V at typical). The gate bias moved to 0.82 of vdd, which keeps the tail at 0.38 V at slow. The tails now carry 1.44 mA and 2.45 mA at typical, and the buffer draws 7.16 mW.

The diode's own mismatch still moves the tail by 3.4% (one sigma), and the input capacitance moves 0.15 fF for every 5% of tail current. That is the largest part of the buffer's share of the quadrature error.
