# The loop bench's first step aborted at fast with KLU

With the extracted CML 2/3 cell in the PLL, the loop bench at fast found its operating point with
KLU (dynamic gmin failed, true gmin completed) and then stopped at the transient's first steps:
"out of range for cosh" in a varactor's charge source and "Timestep too small; time = 1.6e-13"
at the tie cell's output. The bench falls back to the default solver only when KLU finds no
operating point, so it stopped with no figure.

| Deck (loop bench at fast, stopped at 1 ns) | Solver | Result |
|---|---|---|
| extracted cml_div23 | KLU | operating point, transient aborts at 0.16 ps |
| extracted cml_div23 | default sparse | runs, vctrl 0.79982 V at 1 ns |
| schematic cml_div23 | KLU | runs, vctrl 0.79983 V at 1 ns |
| schematic cml_div23 | default sparse | gmin and source stepping fail |

The deck was the bench's own from CI's run folder of 08b4e2f, with the schematic cell swapped in
for the last two rows. The same deck stopped at 0.3 ns ran with KLU, since its first step was
shorter, so the failure is the size of the first step at a marginal operating point (note "Loop
bench operating point failed at fast with KLU").

Fix: the bench also falls back to the default solver when the KLU run aborts its transient.

## The first step decides, at every corner

The fallback cost CI's run of feb8432 the KLU try's 37 CPU s and then 423 s of the default
solver at fast. We ran the loop deck from that run's folders with KLU to 1 ns and changed only
its print step. ngspice's first step is a hundredth of the print step (up to 0.1 ps, which the
kick's 10 ps edge sets), and KLU picks its pivot order in the first iteration of that step and
keeps it: it refactors with the same pivots at every later step and reorders only on a singular
matrix. The KLU and default-solver operating points agree to six digits at fast, so the point is
not the cause.

| Print step | typical | slow | fast |
|---|---|---|---|
| 1 ps | runs | runs | runs |
| 2 ps | runs | runs | aborts at 2.8 fs |
| 3 ps | aborts at 3.8 fs | runs | runs |
| 4 ps | runs | aborts at 5 fs | runs |
| 5 ps | runs | runs | runs |
| 6 ps | runs | runs | runs |
| 7 ps | | | runs |
| 8 ps (the bench) | runs | runs | aborts at 0.16 ps |
| 10, 12, 16 ps | runs | runs (12 ps) | aborts at 0.2 ps |

Every abort is a cosh overflow in the charge source of one of core Q's low varactors (a Newton
iterate 100 to 275 V across it) before core Q's kick has started, and then a step cut to 1.5e-23 s
that never converges. The pattern has no order in the step, so it is a poor pivot order met by
chance, not a step too long. Other changes at fast with the 8 ps print step moved the abort
without any trend: pivrel 0.01 ran, pivrel 0.1 aborted at 0.08 ps, pivrel 0.5 and gear both
aborted near 105 ps (core Q's kick), and the deck ran without the kicks, without the PFD's reset
hold, or with rshunt 1e12 (which moved vctrl 0.28 mV by 0.9 ns, so it changes the circuit). Over
the first 8 ns at typical KLU took 4.8 Newton iterations a point against the default solver's 4.1
(3474 against 2920), which also points at stale pivots; KLU's operating point is twice as fast,
and the transients cost about the same.

Fix: a KLU run that aborts its transient runs again with KLU at a 5 ps print step, which ran at
all three corners, and only then with the default solver; a KLU run with no operating point still
goes straight to the default solver. The 8 ps step stays first, so typical and slow run the same
deck as before.

## Figures at fast

Whole bench at fast (`signoff sim`, extracted cell, beside four to six other ngspice runs):

| Run | Solver of the loop deck | offset_slope_mhz_us | drift_share_pct | model_error_pct | correction_ps_1 | correction_ps_10 | cpu_s |
|---|---|---|---|---|---|---|---|
| CI's run of feb8432 | KLU aborted, default at 8 ps | −7.03 | 18.53 | 31.48 | 1.679 | 76.09 | 607.8 |
| this change | KLU aborted at 8 ps, KLU at 5 ps | −9.11 | 23.98 | 31.66 | 1.380 | 76.23 | 398.2 |
| trial: KLU at 1 ps | KLU at 1 ps | −25.36 | 68.01 | 34.10 | 1.459 | 74.84 | 377.7 |

In this change's run the aborted KLU try took 32.0 CPU s and the KLU run at 5 ps 236.9 s, against
36.9 s and 422.8 s for the KLU try and the default solver in CI's run. Corrections 2 to 10 agree
within 0.5% between the first two rows; lock stays 0 in all three,
since the drift share is over 10% in each. The drift reading is the one figure that the start's
numerics move far: the slope at the stop read −7 to −9 MHz/µs from the default solver at 8 ps and
KLU at 5 ps, and −25 to −27 MHz/µs from KLU at 1 ps and at 4 ps (a 4 ps run read by hand from its
tank wave), with the open-loop frequency within 30 kHz in all four. The 1 ps step is therefore
not a rung of the fallback. The trial row ran with the MMD delay deck of before (note "The MMD
delay decks ended before the divider's second edge at slow"), so its CPU is not comparable.

## KLU in the QVCO decks

The QVCO decks run on the default solver. We tried KLU in the qvco bench's tuning deck (48 runs
from their operating points, `signoff sim` at each corner): 6, 5 and 4 runs of 48 aborted at
typical, slow and fast, each in its first steps with the same cosh overflow in a varactor's charge
source, and the bench failed. The runs that finished read the same frequencies to the hertz as
the default solver (band 7 at typical, 0.4, 0.85 and 1.3 V) in 8% less analysis time. Without a
fallback in every deck that is not worth the risk, so only the loop bench uses KLU with the
varactors.

Once the divider's bias carried its CTAT share, the 8 ps run at typical aborted too, at 140 ns with
the same cosh overflow, after 300 CPU s, and the 5 ps run behind it passed (CI's run of e3c1cb4:
loop at typical 691 CPU s). The loop bench now tries 5 ps first and 8 ps second. At slow the 5 ps
run aborts in its first steps (27 CPU s) and the 8 ps run passes (`signoff sim`, this change's
tree).
