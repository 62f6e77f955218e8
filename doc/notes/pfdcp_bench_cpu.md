# pfdcp bench CPU time

The pfdcp bench ran 530 to 700 CPU s a corner, and the pfd_win deck bench, which runs the same
window deck that pfdcp builds in, another 200 to 330 s. Both decks gave `tran` only a print step
of 10 ps, and ngspice then limits the step to that print step, so the whole 80 ns and 262 ns ran
at 10 ps or less. No XSPICE device is in either deck, so trtol stayed at 7.

We ran the bench at typical on the schematic with the step control of both decks changed, two
runs at a time, and compared every figure:

| Step control | ref_spur_dbc | pfdcp_ripple_uv | pfd_reset_ps | pfd_clear_ps | win rows | cpu_s |
|---|---|---|---|---|---|---|
| 10 ps limit, trtol 7 (as it was) | -86.20 | 17.5 | 478.6 | 426.4 | all pass | 617.8 |
| 100 ps limit, trtol 7 | -76.93 | 246.3 | 554.0 | 430.9 | all pass | 123.3 |
| 30 ps limit, trtol 7 | -87.72 | 32.5 | 488.2 | 433.5 | all pass | 276.9 |
| 100 ps limit, trtol 1 | -86.38 | 18.9 | 480.8 | 434.5 | all pass | 225.3 |

With trtol 7 a longer limit lets the pump's pulses through with too few points, and the ripple
and reset width move far. trtol 1 with a 100 ps limit holds every figure within 2% (ripple within
8%, the spur within 0.2 dB) at a third of the time, so both decks now use it. The runs were
`signoff sim` on scratch copies of the configuration; the pump of the first two and the last two
rows may differ by one revision of circuits/cp.sp, which was changing in the tree at the time.

The pfd_win deck left the sign-off configuration, since pfdcp runs it and its rows read pfdcp's
figures. `make pfd-win` still runs it alone.

## KLU

The bench's two decks ran on the default solver. We ran each with KLU (`.options klu`), first as
decks from CI's run folders of feb8432, one pair at a time beside other workers' runs, then as
whole benches (`signoff sim` from a scratch copy of the tree):

| Deck | Corner | Iterations, default / KLU | Analysis CPU, default / KLU | Figures with KLU |
|---|---|---|---|---|
| spur | typical | 12183 / 12257 | 106.2 / 85.3 s | ripples up to 10% off, drifts up to twice, ref_spur_dbc −99.67 to −99.44 dBc |
| spur | slow | | | operating point lost: true gmin and source stepping failed, stopped in the transient op |
| spur | fast | | | ref_spur_dbc −98.46 to −98.45 dBc |
| window | typical | 30502 / 30519 | 26.9 / 22.0 s | the same |
| window | slow | 27836 / 27791 | 28.6 / 21.9 s | the same |
| window | fast | | | pfd_reset_ps 372.343 to 372.344, the rest the same |

The spur deck stays on the default solver: KLU lost its point at slow, and its ripples moved by
as much as the step control's own error. The window deck now runs with KLU, and a KLU run that
fails its operating point or a step runs again on the default solver (the same kind of failure
stopped the loop bench, note "The loop bench's first step aborted at fast with KLU"). That saves
5 to 7 CPU s a corner with the same window figures.

We also read the spur deck's typical run over cycles 5 to 10 and 6 to 11 in place of 7 to 12, as a
shorter run would: the ripples stay within 4% (worst chain 18.50, 18.53 and 18.83 µV), but the
drifts move by up to 40%, since the charge still drains into C1 there. That is a change of what
the bench reads, not of its numerics, so the run keeps its 12 cycles.
