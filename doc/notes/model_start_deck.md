# The model bench's start-up deck

The model's cold start took the plan's 1 µs for the bias and oscillator start, because the
qvco_start bench (three starts to within 1° of quadrature) costs 650 to 2000 CPU s a corner, over
the model bench's 8 minutes. The first try at a shorter deck ran qvco_start's in-phase start alone
to 1°: at slow its error falls ever slower as it nears quadrature, so the run still needed about
1 µs of the full QVCO at 14 ps, most of the cost.

Fix: two short runs in one ngspice process, and a bound in place of the time itself
(benches/model_start.sh, benches/model_start.awk).

- start: the in-phase start from en, read every 10 ns as Q's mean lag after I over 16 cycles,
  stopped once three readings on one side of quadrature fall and the last is within 30°.
- quad: the same QVCO from its operating point, kicked to full swing 9° off quadrature, read at a
  sixth of the start's last time constant until two rates agree within 10%.

The bound is the last start reading, plus the fall of its error to 1° at the slower of the two
rates, plus one time constant. The circuit is the isf deck's QVCO (every tank load, without the
dividers behind the taps and seq_det) with the bias block, band 8 at vmid, at a 14 ps step.

| Model bench, schematic | typical | slow | fast |
|---|---|---|---|
| vco_start_ns (bound) | 328.4 | 1316 | 157.4 |
| qvco_start's in-phase start, for comparison | 222.4 | 981.5 | 123.3 |
| start run stopped at, ns | 150 | 300 | 100 |
| last start error, degrees | 23.9 | 29.3 | 21.8 |
| time constants, start / quad, ns | 32.6 / 44.4 | 175.8 / 233.7 | 15.7 / 12.1 |
| start deck, CPU s | 67 | 98 | 31 |
| model bench, CPU s | 265 | 243 | 188 |

Runs: `signoff sim signoff/rushquadspread.toml model --corner C` on the working tree of this change
(the presets and vctrl window in place). The bound sits 30 to 50% above qvco_start's figure at each
corner, and under the sequencer's 3 µs wait. The model's lock_time reads 18.26 / 17.89 / 17.66 µs
with it.

The deck does not check the order or seq_det; qvco_start does, outside sign-off.
