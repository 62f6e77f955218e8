# The loop bench overruns its CPU budget

CI ran the loop bench at 1049 to 1113 CPU s a corner, over the 15 CPU minutes that the plan allows a bench run (architecture, Budgets). It now also runs its own QVCO fit and filter deck at its corner, and retunes when the fit's start misses.

## Where the time goes

The deck is the whole transistor PLL: 836 MOSFETs, 12 behavioural varactors and, before the CML blocks moved to res_high_po, their res_xhigh_po bias resistors, whose bodies are expressions of their own voltage. It runs from 0 to about 158 ns at 8 ps steps (50 a cycle), about 3.7 Newton iterations a step, and device loading takes two thirds of the time. Each try starts with an operating point of about 2200 iterations (dynamic gmin fails, true gmin completes).

We timed 6 ns of the bench's own deck at typical (schematic, the committed start, band 9), one run at a time:

| Deck (loop bench, typical, 6 ns) | Transient CPU | Steps | Iterations |
|---|---|---|---|
| committed deck, default solver | 33.8 s | 801 | 2947 |
| `set xtrtol=7` (trtol back from 1) | 34.7 s | 789 | 2923 |
| vntol 1e-5, abstol 1e-10 | 31.1 s | 801 | 2844 |
| bypass=1 | 41.4 s | 900 (67 rejected) | 3437 |
| res_xhigh_po renamed res_high_po (same w and l, for cost only) | 28.5 s | 801 | 2946 |
| as above, KLU | 25.5 s | 801 | 2933 |
| as above, KLU, bypass=1 | 20.6 s | 881 (51 rejected) | 3361 |

The step is held by the 8 ps limit, not by the truncation error, so trtol changes nothing. Looser tolerances save 3%. Bypass adds rejected steps and iterations and saves nothing with the default solver. KLU does not hold the operating point (note "Loop bench operating point failed at fast with KLU"). The resistor change is the one large saving in the deck.

## Whole runs

| Run (loop bench, schematic) | Start | Retunes | cpu_s | Machine load |
|---|---|---|---|---|
| committed bench, typical, res_xhigh_po | band 9 from the committed file | 0 | 860 (the script failed after ngspice, its file having been edited during the run) | about 3 of 8 |
| this bench, typical, res_high_po | band 8 from the fit | 1 | 1259.8 | 7 to 8.6 of 8 |
| this bench, slow, res_high_po | band 6 from the fit | 0 | 987.9 | about 8 of 8 |
| this bench, fast, res_high_po | band 11 from the fit | 1 | 1317.1 | about 8 of 8 |
| this bench, typical, res_high_po, no other run of ours | band 8 from the fit | 1 | 1510.8 | 5 to 8 of 8 |
| settled start (ideal bias), typical | band 8, 0.6959 V | 0 | 1256.8 | about 4 to 5 of 8 |
| settled start (ideal bias), fast | band 11, 0.7458 V | retune at the first stop; stopped there | | about 4 to 5 of 8 |
| settled start with the bias block, fast | band 11, 0.7689 V | 0 | 1232.3 | about 4 to 5 of 8 |
| settled start with the bias block, typical | band 8, 0.6928 V | 1 (to 0.7021 V, shift 24.6 mV) | 1322.4 | about 4 to 5 of 8 |
| settled start with the bias block, slow | band 6, 0.8252 V | 0 | 921.6 | about 4 to 5 of 8 |

In the first typical run of this bench the fit took about 76 s, the first try (to the stop) about 240 s and the whole second try about 950 s. The machine was full for the last four, which makes every CPU second dearer than in CI's or the first run's conditions, so these are not a clean before and after of the resistor change; the 6 ns table is. The committed run's figures were read from its folder afterwards and match the README's (correction 131.7 ps after ten cycles, first charge 53.9 fC, 35.6 mW).

## Cause of the retunes

The fit's start missed the PLL at the stop. At typical the fit put 2.4911 GHz at vctrl 0.7394 V (band 8, read from 3 to 6 ns in the QVCO deck with ideal bias currents); the PLL started there ran at 2.49587 GHz at the stop (38.8 ns) with vctrl 2.25 mV above C1, so the bench retuned to 0.7021 V and a shift of 25.0 mV, and the second try was 0.1 MHz and 0.09 mV off. The retune costs one more operating point and 39 ns of open loop, about a fifth of the run. At fast the first try ran at 2.49516 GHz with vctrl 2.26 mV above C1 and the retune went from 0.8115 to 0.7783 V. At slow the first try held (2.49114 GHz, 1.23 mV), where the design review (DR23) reports a drift of 3 MHz/µs against about 40 at typical and fast.

Two things moved the start: the oscillator is still climbing over 3 to 6 ns, and the fit's QVCO had ideal 20 uA bias currents where the PLL has the bias block.

## Settled start

The loop bench now asks the fit for a settled point. After the tune rows, one 39 ns run at the band and crossing (from the operating point, with the kick) reads f from its zero crossings over 25 to 35 ns, where the loop bench reads its divider edges, and the varactor charge as a mean over 37 to 39 ns, where it reads vctrl against C1. The start moves by (fvco - f) / Kvco and the shift comes from the settled charge. With `settled` every fit run also has the bias block in place of the 20 uA sources. The settle bench does not ask for it: its deck text and its fit file are unchanged (checked on the written deck and on stored fit logs; the settle bench was not run). The 39 ns run was not timed on its own: the whole fit deck took 182 s wall at typical (ideal bias) and 196 s at fast (bias block), one thread each, against the 76 to 98 s of the fit without it.

| Fit (loop bench, schematic) | Crossing, 3 to 6 ns | f settled − fvco at the crossing | Charge, 3 to 6 ns / settled | Start |
|---|---|---|---|---|
| typical, ideal bias | 0.7394 V | +5.27 MHz | −118.2 / −131.7 fC | 0.6959 V |
| typical, bias block | 0.7365 V | +5.30 MHz | −118.1 / −131.7 fC | 0.6928 V |
| fast, ideal bias | 0.8115 V | +7.54 MHz | −134.1 / −149.5 fC | 0.7458 V |
| fast, bias block | 0.8308 V | +7.08 MHz | −133.4 / −147.9 fC | 0.7689 V |
| slow, bias block | 0.8322 V | +0.84 MHz | −64.9 / −71.1 fC | 0.8252 V |

The settled charge is 11% above the 3 to 6 ns one at both corners, which is the 2.25 mV of imbalance that the old start left: with it the imbalance at the stop fell to 0.56 mV (typical) and 0.67 to 0.71 mV (fast).

What the loop bench then read at its stop (f_est over its divider edges from about 25 to 35 ns, vctrl against C1 over the 2 ns before the stop), against the settled fit at the same vctrl along Kvco:

| Loop bench first try, schematic | vctrl at the stop | f_est − fvco | Settled fit at that vctrl | Left |
|---|---|---|---|---|
| typical, ideal-bias fit | 0.6964 V | −0.72 MHz | +0.06 MHz | −0.78 MHz |
| fast, ideal-bias fit | 0.7464 V | −3.21 MHz | +0.07 MHz | −3.28 MHz |
| fast, bias-block fit | 0.7696 V | −0.81 MHz | +0.08 MHz | −0.89 MHz |
| typical, bias-block fit | 0.6933 V | −1.06 MHz | +0.06 MHz | −1.13 MHz |
| slow, bias-block fit | 0.8256 V | −0.88 MHz | +0.04 MHz | −0.92 MHz |

The bias block explains most of the fast miss: at the same vctrl (0.8308 V) the settled fit reads 9.75 MHz over fvco with ideal 20 uA and 7.08 MHz with the bias block, 2.67 MHz of the 3.28 MHz. At typical it goes the other way and by less: +0.38 MHz at 0.7365 V, since the bias block is trimmed to 20 uA there. The settled point alone left more than 1 MHz at fast, so the bias block went into the fit.

## Not fixed

After the settled point and the bias block, −0.89 MHz is left at fast, −0.92 MHz at slow and −1.13 MHz at typical (first tries above), against the 1 MHz retune limit. Slow, which held before, now starts 7 mV below its 3 to 6 ns crossing and still holds. The fit differs from the loop in its kick (15 mA against 2 mA), in its vctrl (an ideal source, where the loop has the filter's C3 and R1 to C1), and in its divider loads (two divide-by-two first stages, where the PLL has the MMD and the dummy); none of these was tried. At typical that was enough for a retune in the run with the bias block (−1.06 MHz at the first stop); with ideal bias the same corner held at −0.72 MHz, because the bias block lifts f there by 0.38 MHz and the start moved down by 3.1 mV. The aim of no retune at any corner is therefore not met: fast and slow ran without a retune, typical retuned once.

All four finished runs locked (lock 1, count_ok 1, q_leads 0):

| Run (loop bench, schematic) | retunes | offset_mhz | offset_slope_mhz_us | step_ps | first_charge_fc | correction_ps_10 | power_mw | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typical, ideal-bias settled fit | 0 | −0.495 | 38.74 | 495.09 | 50.67 | 122.14 | 35.67 | 1256.8 |
| fast, bias-block fit | 0 | −0.580 | 37.30 | 494.91 | 22.14 | 125.17 | 38.79 | 1232.3 |
| typical, bias-block fit | 1 | +0.163 | 43.50 | 494.82 | 50.26 | 122.12 | 35.68 | 1322.4 |
| slow, bias-block fit | 0 | −0.829 | 5.56 | 497.85 | 41.69 | 98.52 | 33.76 | 921.6 |

The bench is still over 900 CPU s at every corner: 1256.8 s at typical and 1232.3 s at fast without a retune, 921.6 s at slow, with four to five of the machine's eight cores busy. Those are about what one retune cost before on a fuller machine, so they are not a clean measure of the saving; one try of the whole PLL to about 150 ns took about 1090 s wall at typical here. What is left is the 158 ns of the whole PLL at 8 ps steps.
