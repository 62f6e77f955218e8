# The varactors' load on vctrl falls inside the loop's band

The model takes the filter as R1 and C1 with C2 at the pump node, R3, and C3 at vctrl, with the varactors' load counted in C3. The model bench measures the filter's two-port admittance from 10 kHz to 20 MHz with the QVCO's varactors on vctrl and fits those five values at 0.4, 0.85 and 1.3 V. The fit misses the measured impedances by up to 2.35% at 0.4 V, 2.27% at 0.85 V and 1.21% at 1.3 V, with the largest error near 1 MHz, where the loop crosses over (model bench, typical, schematic).

Cause: the branch at the pump node is a clean R1 of 11.99 kΩ in series with C1, but the shunt capacitance at vctrl falls with frequency. At 0.4 V it reads 5.04 pF at 10 kHz, 4.43 pF at 0.7 MHz and 3.78 pF at 20 MHz; at 1.3 V it goes from 2.43 to 2.14 pF. The likely path, not simulated on its own: each varactor's gate node is held through 5.6 kΩ by a bias divider of 13 to 23 kΩ with 0.82 pF of decoupling, so the gate and bias nodes partly follow vctrl at low frequency and stop following above a few MHz. The varactors' series path to ground then changes inside the loop's band, which no single C3 can stand for.

Not fixed. The bench prints the error at each vctrl and fails above 4%. The parameter format has one C3 a vctrl, so a frequency-dependent load needs either a fourth filter node in the model or a varactor bias that is stiff below the loop's bandwidth (a larger decoupling capacitor on vbl, vbm and vbh).

| Corner | 0.4 V | 0.85 V | 1.3 V |
|---|---|---|---|
| typical | 2.35% | 2.23% | 1.19% |
| slow | 1.68% | 1.56% | 0.44% |
| fast | 3.18% | 3.13% | 2.61% |

(model bench runs of the working tree, schematic.)
