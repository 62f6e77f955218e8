# Offset deck reads the charge only to a few tenths of a fC at a 200 ps step

The cp_offset deck runs as the settle bench does: a 200 ps step limit, and trtol 1. It then runs
the second cycle at 0.85 V again with a 20 ps limit from the same calibrated sources and prints
the difference (offset_step_check_fc). Two runs of the same circuit also read differently when
only incidental steps changed.

| Run (schematic, circuit of this revision) | Charge at 0.85 V | Slope against Icp |
|---|---|---|
| cp_offset at fast, 200 ps | +0.64 fC (second cycle) | 1.31 |
| same run, second cycle again at 20 ps | +0.84 fC | |
| cp_offset at slow, 200 ps | +1.45 fC (second cycle) | 1.37 |
| same run, second cycle again at 20 ps | +1.15 fC | |
| cp_offset at slow, pump before this revision, 200 ps | +1.50 fC (second cycle) | 1.37 |
| same run, second cycle again at 20 ps | +1.19 fC | |
| cp_offset at typical, 200 ps | +0.88 fC | 1.09 |
| scratch deck cpo at typical, 200 ps: calibration at 20 ps, one tie cell for all pumps | +0.51 fC | 1.31 |
| scratch deck cpo at slow, as above | +1.48 fC | 1.38 |

The tie cells are not the cause: conb_1's outputs are 4.5 Ohm poly resistors, and at slow the two
decks agree. The typical run's own step check was not kept (its log was overwritten). So at a
200 ps step the aligned-edge charge is uncertain by 0.2 to 0.4 fC, about 2 to 4 ps of static
offset, and the slope by up to a fifth. The settle bench uses the same step control, so its
static offset figures (-8, -12, -4 ps) carry the same uncertainty. A first-cycle check was no
use: from the operating point the first cycle read 0.02 fC at 200 ps and 1.05 fC at 20 ps at slow.

Not fixed. A 20 ps limit over the whole deck would cost, we estimate, three times its CPU (it
takes 210 to 230 s a corner now, against a target of 120 s; each of its three operating points
needs gmin stepping). The rows on the deck's charge sit at +-0.3 fC, so the step must shrink before
they can be trusted near their limits.

## Fixed

The deck now runs a 10 ps limit over three cycles and reads the third, and it no longer
calibrates fdiv's source. Each voltage has two chains whose fdiv sources sit 70 ps apart, and the
charge is read at zero skew along the line through the two. The step check is gone; the second
cycle is compared with the third instead (offset_settle_fc).

Pump before this change, slow, charge at 0.85 V in fC (schematic):

| Run | Step | Charge | CPU s |
|---|---|---|---|
| old cp_offset, second cycle | 200 ps | +1.45 | 217 |
| same run, second cycle again | 20 ps | +1.15 | |
| scratch deck, one chain 1.3 ps late, less 0.0956 fC/ps x 1.3 ps | 2 ps | +1.09 | |
| scratch deck, two chains, 10 ps breakpoints over each edge | 200 ps | +0.76, +4.6, +1.06 (three cycles) | 248 |
| new cp_offset, third cycle | 10 ps | +1.16 | 331 |

The breakpoint deck moved by up to 4 fC from cycle to cycle, and we did not find why; it was
dropped. The new deck's second and third
cycles agree within 0.001 fC at slow. Its CPU was read with six other runs on the eight cores.
