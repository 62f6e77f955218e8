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
