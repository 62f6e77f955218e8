# The loop bench overruns its CPU budget

The plan allows 15 CPU minutes (900 s) a bench run (architecture, Budgets). CI's last run of the loop bench printed 1649 s at typical and 1528 s at slow, and hit the bench's 30 minute time-out at fast. The bench now runs the loop deck with trtol 7 and a 12 ps step limit, and starts C1 higher by trap's phase error at that step. That cut the bench from 1551 to 929 CPU s at typical and from 1783 to 1013 s at fast, with the corrections from the second cycle on within about 2% of the committed step control once both start alike. Slow took 834 s. Only slow is under 900 s on this machine, which four to six other ngspice runs shared throughout.

## Where the time goes

Stage notes now go to the bench's stderr (`loop: cpu N s after ...`). For the new step control at typical (run of this change, schematic, machine load 6 to 8 of 8 cores):

| Stage (loop bench, typical) | CPU s, cumulative | Stage alone |
|---|---|---|
| QVCO fit deck, settled, with its 39 ns run | 128.8 | 128.8 |
| filter deck | 129.2 | 0.4 |
| model decks (pump, PFD, MMD, filter) | 183.8 | 54.6 |
| loop deck, one try to about 155 ns | 929.1 | 745.3 |

The fit deck took 107 to 135 s and the model decks 33 to 55 s over this work's runs, with the same decks, so the machine's load alone moves a stage by 20%. The loop deck's operating point takes about 2980 iterations and 106 s at typical (dynamic gmin fails, true gmin completes), about as long as 20 ns of its transient.

## Step control

ngspice sets trtol to 1 in any deck with an XSPICE device (`Reducing trtol to 1 for xspice 'A' devices` in every loop.log), and the loop deck has the MASH and its bridges. The truncation error then held the step, not the 8 ps limit: only 40% of the steps reached the limit, the mean was 6.6 ps and one try in six was rejected. `set xtrtol=7` gives trtol back to the transient. We ran the bench's own deck at typical from its operating point for 12 ns, one run at a time:

| Deck (loop bench, typical, 12 ns, schematic) | Accepted steps | Rejected | Transient iterations | f over 6 to 12 ns |
|---|---|---|---|---|
| committed: trtol 1, 8 ps limit | 1804 | 334 | 7699 | 2489.771 MHz |
| trtol 1, 16 ps limit | 1650 | 481 | 7853 | 2488.991 MHz |
| trtol 7, 8 ps limit | 1543 | 0 | 5887 | 2488.914 MHz |
| trtol 7, 10 ps limit | 1247 | 0 | 4953 | 2489.460 MHz (C1 0.021 V higher) |
| trtol 7, 16 ps limit | 875 | 173 | 4319 | 2480.678 MHz |

A larger limit alone saves nothing under trtol 1. Under trtol 7 the step sits at a 10 ps limit with no rejected step, over 12 ns and over the whole run. A 12 ps limit took 7% less CPU than 10 ps over the whole bench at typical; at 16 ps the truncation error takes over again with rejected steps.

Trap's phase error lowers an LC tank's frequency by (2π f h)² / 12 of itself at step h. The decks above follow it: over 6 to 12 ns the steps' effective h (the cube mean over the mean) gave −2.48, −3.27 and −10.89 MHz for the first, second and last rows, so the second and last should read 0.79 and 8.41 MHz below the first, against 0.78 and 9.09 MHz read. The fit deck has no XSPICE device and runs at its own limit, 50 points a cycle at its band's fast-corner frequency (7.26 ps in band 7). The bench therefore moves C1's start up by the difference between its step and the fit's, along the fit's Kvco: 4.64 MHz and 41.1 mV at 12 ps in band 7. The committed bench ran at an effective 6.99 ps at typical and 6.45 ps at fast, below the fit's step, which put its start 0.3 and 0.8 MHz higher than the fit's prediction.

## Whole runs

| Loop bench run, schematic | Step control | cpu_s | Loop deck steps / rejected | Retunes |
|---|---|---|---|---|
| typical, committed bench | trtol 1, 8 ps | 1551.4 | | 0 |
| fast, committed bench, 60 minute scratch time-out | trtol 1, 8 ps | 1783.0 | | 0 |
| typical | trtol 7, 10 ps | 1027.5 | 16015 / 0 | 0 |
| fast | trtol 7, 10 ps | 1082.2 | 16523 / 1087 | 0 |
| typical, with the first-charge and drift readings of this change | trtol 7, 10 ps | 1004.8 | | 0 |
| typical, this bench | trtol 7, 12 ps | 929.4 | | 0 |
| fast, this bench | trtol 7, 12 ps | 1013.2 | | 0 |
| slow, this bench | trtol 7, 12 ps | 833.9 | | 0 |
| slow, committed bench, 60 minute scratch time-out | trtol 1, 8 ps | 1275.3 | | 0 |

The committed bench at fast is the run CI could not finish: with the scratch configuration's time-out raised to 60 minutes it took 1783 CPU s. Every run here shared the machine with four to six other ngspice runs.

## Accuracy

Corrections of the same corner, the committed step control against the new one (loop bench runs of this change, schematic). Counts were right in every run (count_ok 1).

| Cycle | typical, committed, ps | typical, 10 ps | typical, 12 ps | fast, committed, ps | fast, 10 ps | fast, 12 ps, start matched |
|---|---|---|---|---|---|---|
| 1 | 2.931 | 2.987 (+1.9%) | 3.224 (+10.0%) | 1.576 | 1.369 (−13%) | 1.546 (−1.9%) |
| 2 | 8.415 | 8.412 (−0.0%) | 8.377 (−0.5%) | 5.831 | 5.986 (+2.6%) | 5.604 (−3.9%) |
| 3 | 15.619 | 15.362 (−1.6%) | 15.507 (−0.7%) | 10.735 | 10.836 (+0.9%) | 11.114 (+3.5%) |
| 5 | 34.354 | 33.830 (−1.5%) | 33.912 (−1.3%) | 24.394 | 25.144 (+3.1%) | 24.801 (+1.7%) |
| 7 | 58.654 | 57.957 (−1.2%) | 57.866 (−1.3%) | 42.348 | 44.055 (+4.0%) | 43.023 (+1.6%) |
| 10 | 99.005 | 98.624 (−0.4%) | 98.681 (−0.3%) | 71.866 | 74.514 (+3.7%) | 73.133 (+1.8%) |

| Figure | typical, committed | typical, 12 ps | fast, committed | fast, 10 ps | fast, 12 ps | fast, 12 ps, start matched |
|---|---|---|---|---|---|---|
| offset_mhz | −0.512 | −0.852 | +0.048 | −0.770 | −0.533 | +0.146 |
| step_ps | 498.02 | 499.19 | 499.32 | 499.10 | 498.85 | 499.40 |
| power_mw | 42.504 | 42.501 | 46.328 | 46.326 | 46.329 | 46.329 |
| model_error_pct | 22.03 | 23.14 | 79.75 | 73.58 | 70.69 | 77.00 |
| first charge, means over three VCO cycles | 48.24 fC (recomputed from pump.txt) | 48.94 fC | | 63.23 fC (recomputed) | 63.71 fC | 64.20 fC |

At slow the committed bench (1275.3 CPU s, 60 minute scratch time-out) stopped at 38.65 ns and the 12 ps bench at 30.21 ns: the arm is fixed at 30 ns and the stop is the first falling divider edge after it, so the small change in the divider's phase moved the stop by a whole divider period. The 12 ps run's judged cycles then start on a less settled oscillator, and its corrections read 2.3% (tenth cycle) to 8% (second) over the committed run's 73.94 ps; the two are not a test of the step control. The first charge, recomputed with means for the committed run, reads 40.16 against 40.99 fC.

The model decks and the model's step fit were edited between the 10 ps runs and the 12 ps runs, so model_error_pct is compared only between the committed runs and the 10 ps runs.

The first cycle's correction is under 3.3 ps, where 0.3 ps is 10%; from the second cycle on, typical stays within 1.6% of the committed bench at both limits. At fast the 10 ps run read 3 to 4% more correction from the fifth cycle on. That run started 0.82 MHz lower than the committed one, whose smaller steps had put it 0.8 MHz above the fit's prediction, and a VCO that runs slow makes the pump pull harder than the constant offset that the bench removes. To check that, one 12 ps run at fast moved C1 for the committed run's effective 6.45 ps in place of the fit's step (a test only, not the bench): it started 0.10 MHz from the committed run and its corrections are within 2% of the committed ones from the fifth cycle on and within 0.6 ps before. The 12 ps bench at fast (start from the fit) read 75.39 ps after ten cycles, 4.9% over the committed run, for the same reason.

## Tried and dropped

- bypass=1: the operating point took 1447 iterations and 53 s against 2978 and 118 s, but the transient ran 39 MHz slow (2450.55 against 2489.46 MHz over 6 to 12 ns). `option bypass=0` at a stop right after the operating point does not reach the running analysis (the frequency stayed 2450.57 MHz), so bypass cannot be kept to the operating point.
- gminsteps=20 (the spice3 ladder) and gminsteps=0 (source stepping): the operating point fails with the kit resistor's cosh overflow in a few seconds.
- vntol 1e-5 and abstol 1e-10: 1.5% fewer iterations.
- A 16 ps limit: rejected steps come back, and the start moves 0.09 V along Kvco for trap's 10 MHz.

## Not done

The bench is over 900 CPU s at typical (929 s) and fast (1013 s) on this machine. What is left outside the loop deck is the QVCO fit deck (107 to 135 s) and the model decks (33 to 55 s), both shared with other benches and not changed here; bypass or trtol there was not tried. The loop deck's operating point (about 106 s) would fall to a few iterations with nodesets from an operating point run with bypass, which was not built. A retune still costs a whole second try: the start from the fit read −0.85 MHz at typical and −0.53 to −0.77 MHz at fast at the stop, against the 1 MHz limit.

## Earlier work

We first timed 6 ns of the bench's deck (then with res_xhigh_po bias resistors) one run at a time:

| Deck (loop bench, typical, 6 ns) | Transient CPU | Steps | Iterations |
|---|---|---|---|
| committed deck, default solver | 33.8 s | 801 | 2947 |
| `set xtrtol=7` (trtol back from 1) | 34.7 s | 789 | 2923 |
| vntol 1e-5, abstol 1e-10 | 31.1 s | 801 | 2844 |
| bypass=1 | 41.4 s | 900 (67 rejected) | 3437 |
| res_xhigh_po renamed res_high_po (same w and l, for cost only) | 28.5 s | 801 | 2946 |
| as above, KLU | 25.5 s | 801 | 2933 |
| as above, KLU, bypass=1 | 20.6 s | 881 (51 rejected) | 3361 |

That xtrtol row saved nothing on the deck of that time; on the present deck trtol 1 holds the step under the limit (Step control, above). KLU does not hold the operating point (note "Loop bench operating point failed at fast with KLU"). The CML blocks' bias resistors then moved to res_high_po.

The fit's start used to miss the PLL at the stop by 2 to 3 MHz and the bench retuned at typical and fast. The fit now reads a settled point with the bias block in place of ideal 20 uA sources: one 39 ns run at the band and crossing reads f from its zero crossings over 25 to 35 ns and the varactor charge over 37 to 39 ns, and the start moves by (fvco − f) / Kvco. The 39 ns run costs about as much as the rest of the fit. With it the first tries read −0.72 to −1.13 MHz against the settled fit, and typical retuned once in one of two runs.

## KLU in the loop deck

Since the CML blocks' bias resistors moved to res_high_po, KLU finds the loop deck's operating
point at every corner, and the bench runs it with KLU. If the log holds no initial transient
solution, the bench runs the deck again with the default solver. With the shared QVCO fit's
shorter band search, the bench took 359 / 327 / 429 CPU s at typical / slow / fast (this change's
runs, schematic, beside four to six other runs). The same slow run with the default solver took
413 s and gave the same figures to four digits. A trial copy with the vctrl window taken out of
pll.sp lost the operating point at slow with both solvers (cosh overflow after gmin and source
stepping), so the point is still fragile (note "Loop bench operating point failed at fast with
KLU").
