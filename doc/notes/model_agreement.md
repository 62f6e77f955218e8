# Model agreement with the transistor loop

model_agreement compares the loop bench's transistor correction over ten cycles after a 500 ps
step with the C++ model on a step file from the bench's own decks. It read 22.0 / 46.6 / 79.7% at
typical / slow / fast against 20%. Two causes account for nearly all of it at typical and slow:
the step file's oscillator gain is about a fifth high, and the oscillator drifts after the bench's
stop by more than the bench takes out. A third find, the bench's first charge, does not enter the
figure.

## Runs

| Run (schematic) | corner | correction_ps_1 | correction_ps_10 | model, ps after 10 | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|
| loop bench, scratch configuration rq-model-1 | slow | 1.637 | 73.94 | 108.06 | 46.63 | 1405.5 |
| loop bench, configuration rq-loop-1, a run of the same tree | typical | 2.931 | 99.01 | 121.10 | 22.03 | 1551.4 |
| loop bench, scratch configuration rq-model-2 | fast | 1.575 | 71.87 | 127.88 | 79.74 | 1781.6 |

All three reproduce the figures above. The analysis below reads pump.txt, clk.txt and the edge files
of these run folders; vctrl is taken as its mean over whole VCO periods, since it carries a
ripple of about ±2.7 mV at twice the oscillator's frequency.

## The first cycle by hand

| Quantity | model takes (step file) | the transistor loop |
|---|---|---|
| pump at code 01, slow | 78.45 / 78.73 µA at 0.7876 V, the start vctrl | same deck |
| up on minus dn on, slow | step, 499 ps (reset 654 ps on both) | 523 ps at the up and dn pins |
| charge of cycle 0, slow / typical / fast | Icp × step: 39.2 / 49.0 / 61.7 fC | 40.6 / 48.1 / 62.9 fC from 1 ns means of the filter's nodes |
| C2, and C3 with the varactors, slow | 2.17 pF, 2.89 pF (fit of the ac sweeps) | 2.26 pF, 2.95 pF (the bench's own 1 GHz and 1 MHz readings) |
| R1, slow | 14.10 kΩ | same deck |
| MMD delay, slow | 1109.5 ps | same deck |
| mean vctrl rise over cycles 0 to 9, slow | 4.9, 11.1, 16.4 ... 35.3, 36.7 mV | 4.0, 13.2, 15.3 ... 36.8, 40.0 mV |
| C2, and C3 with the varactors, fast | 1.58 pF, 3.62 pF | 1.78 pF, 3.97 pF |
| Kvco at the start, slow / typical / fast | 112.0 / 112.9 / 100.5 MHz/V, the fit's rows | 93.4 / 91.8 / 72.5 to 77.5 MHz/V (below) |
| reference pin to up, and fdiv pin to dn, slow / typical / fast | 0 | 754 / 563 / 446 ps, the same on both within 14 ps |

Pump, pulse and the MMD agree to a few percent, and vctrl rises as the model's does (the MASH's
ratios make the transistor's cycles alternate; by the tenth cycle both are within 3 mV). The gain
does not. At fast the filter fit holds 10% less capacitance on the vctrl side of R1 than the
bench's own readings at 1 GHz and 1 MHz. The PFD's propagation from its pins to up and dn is not
in the model; it moves every pulse later, by about 0.2 ps of the first cycle's correction and
about 1% of the tenth. The mean vctrl of cycle 0 is 19 to 24% below the model's at every corner
while the charge agrees; the later pulses explain part of that. Not modelled.

## The oscillator's gain over the step

Over the judged cycles the frequency of each VCO period, against the mean vctrl over the same
period, fits f − f0 = K (v − v0) + s t + c with K = 93.4 MHz/V and s = −8.2 MHz/µs at slow, and
K = 91.8 MHz/V and s = −4.0 MHz/µs at typical: 0.834 and 0.813 of the rows' slope. At fast the
fit gives 72.5 MHz/V and −4.0 MHz/µs from cycle 0, and 77.5 MHz/V and −4.7 MHz/µs from cycle 2:
0.72 to 0.77 of the rows' 100.5.

The QVCO fit's circuit alone shows the same. We ran it (band 5, slow, bias block, 2 mA kick) with
vctrl stepped by +5 mV and by −5 mV at 30 ns, 70 ns each, and took half the difference of the
two runs' frequencies:

| QVCO at slow, vctrl from | 0 to 2 ns after the step | 10 to 12 ns | 28 to 30 ns | varactor gate and bias nodes |
|---|---|---|---|---|
| an ideal source | 0.86 of the rows' slope | 0.83 | 0.83 | follow by 0.4 to 0.9 mV of the 5 mV, for the whole 40 ns |
| the loop filter, its pump node stepped | vctrl still rising | 0.84 of the rows' slope times vctrl's own rise | 0.84 | the same |

The varactors' gates (5.6 kΩ to their bias, 0.82 pF to the tank) and the bias dividers behind
them (0.82 pF each, with four gates on each) take a sixth of a step in vctrl through the
varactors' own capacitance, and they had not let it go 40 ns later. The rows each start from a
fresh operating point, where the gates sit at their bias, so they read the gain that the
oscillator has only once the gates have settled. Through the filter the result is the same, so
vctrl's own impedance is not the cause.

An ac run of the same circuit at its operating point (oscillator not started, vctrl driven) gives
the share of vctrl that each group of gates follows, and so where the gates settle:

| Gates (I core, p side) | slow, band 5, 0.788 V: 0.4 / 1 / 2.5 / 10 MHz | typical, band 7, 0.930 V: 0.4 / 1 / 2.5 / 10 MHz |
|---|---|---|
| gipl (on vbl) | 0.05 / 0.10 / 0.10 / 0.09 | 0.04 / 0.11 / 0.13 / 0.11 |
| gipm (on vbm) | 0.06 / 0.13 / 0.17 / 0.16 | 0.05 / 0.13 / 0.19 / 0.18 |
| giph (on vbh) | 0.04 / 0.10 / 0.17 / 0.23 | 0.03 / 0.10 / 0.18 / 0.27 |

At 100 kHz each share is under 0.01. The gates follow from about 2.5 MHz up and let go below
about 0.4 MHz, inside the loop's band (1.0 to 1.5 MHz in the model). In the running oscillator
the shares were smaller than at the operating point (0.08, 0.12 and 0.17 at slow, 10 to 40 ns
after the step).

The same ±5 mV steps at typical (band 7, 0.930 V), run for 300 ns after the step (484 and
449 CPU s), show the gates letting go in the running oscillator:

| Time after the step | 0 to 4 ns | 29 to 49 ns | 89 to 109 ns | 189 to 209 ns | 289 to 309 ns |
|---|---|---|---|---|---|
| gain, of the rows' 112.9 MHz/V | 0.822 | 0.825 | 0.858 | 0.900 | 0.923 |
| vbm, of its 0.87 mV at 4 to 8 ns | 0.91 | 0.91 | 0.71 | 0.45 | 0.29 |

The gain's shortfall falls with a time constant of about 300 ns and vbm's with about 230 ns, a
corner of 0.5 to 0.7 MHz. Over the judged 100 ns the gain is 0.82 to 0.86 of the rows', so one
gain a step file serves there.

## Drift after the stop

The same fit gives a drift of −8.2 MHz/µs at slow, −4.0 at typical and −4.0 to −4.7 at fast
through the judged cycles, while the bench's two halves at its stop read −3.9, +6.3 and
−6.8 MHz/µs. Over the 100 ns span that is 16.5, 7.9 and 8.0 to 9.5 ps at the tenth cycle, which
the bench leaves in the transistor correction (the note "The loop bench's oscillator drifts
through the judged cycles" has its cause). The VCO's phase from
the tank crossings at each count, against its frequency just before the step, differs from the
bench's correction by 0.4 ps at slow, 0.9 ps at typical and −0.4 ps at fast at the first cycle.
The frequency just before the step is also 0.1 MHz above the one read at the stop at typical and
0.15 MHz below it at fast, 0.4 and −0.6 ps a cycle.

## First charge

The bench's first charge samples icp, n1 and vctrl at two instants. vctrl's ripple at twice the
oscillator's frequency, about ±2.7 mV, times the 2.95 pF on that side moves such a reading by up to
±8 fC per sample. The bench read 52.2, 83.0 and −8.9 fC at slow, typical and fast; the same formula
on 1 ns means gives 40.6, 48.1 and 62.9 fC, against Icp × step of 39.2, 49.0 and 61.7 fC. The fast
corner's −8.9 fC is this ripple. It is in benches/loop.sh, which this work does not change.

## Attempts

| Attempt | What changed | typical | slow | fast |
|---|---|---|---|---|
| 0 | as built: the band's curve is the QVCO fit's rows | 22.03% | 46.63% | 79.74% |
| 1 | step file's curve from the step deck (kvco_deck): 91.21 / 93.17 / 74.63 MHz/V at typical / slow / fast, against the rows' 109.58 / 109.75 / 97.20 over the same ±60 mV | 5.91% | 22.95% | 34.92% |
| 2 | attempt 1 run by the loop bench itself, with its 12 ps step (rq-me-g-loop runs) | 6.82% | 19.17% | 28.12% |

Attempt 1 is model side only: the step deck ran alone (100 to 165 CPU s) with the header, netlist,
band and start vctrl of each loop run above, its three records were added to that run's
model_records.txt, and `rqs_fit step`, `rqs_model step` and `rqs_meas compare` ran on the result
against the same run's transistor correction. The transistor side does not change. The loop bench
did not run the deck then; it now calls kvco_deck after filter_deck, and attempt 2 is that
bench's own figure at each corner, with the transistor side of the loop note's 12 ps step control
and its C1 start. The bench's block of model decks with
kvco_deck and kvco_control added, run alone on the typical run's inputs in one ngspice process,
took 204 CPU s and gave the same records, 91.21 MHz/V and 5.91%.

With the drift fitted above added back into the transistor correction (½ s t² at each cycle), the
model error would be 1.9% at typical, 2.1% at slow and 20 to 23% at fast. That is an estimate,
since the drift comes from the same fit as K, and no bench reads it.

## What is left

- slow and fast stay over 20% through the drift after the stop; the QVCO's slow nodes are the
  loop note's subject. At fast, with the drift added back, the model still runs about 10% high
  at the tenth cycle; the filter fit's capacitance and the PFD's propagation are the candidates.
  With the bench's own 1.78 and 3.97 pF in the fast step file in place of the fit's 1.58 and
  3.62 pF, attempt 1 would read 26.8% rather than 34.9% (model only). Which of the two holds over
  the judged cycles was not measured: the varactors' load falls with frequency, and the fit spans
  10 kHz to 20 MHz while the bench reads C2 at 1 GHz and the varactors at 1 MHz.
- the model bench's bandwidth and peaking still take the tank's gain from fresh operating points,
  which the oscillator has only below about 0.4 MHz; near the crossover the gain is lower and
  lags. The model has no state for the gates, and its gain is one number a point. Either a gate state
  in the model (a share and a settling time from the deck and the ac run) or a varactor bias
  stiff well below the loop's band (a larger decoupling capacitor on vbl, vbm and vbh, as the
  note "The varactors' load on vctrl falls inside the loop's band" also asks) would close it.
  As an estimate only (the loop equations by hand at the typical model bench's band centre, with
  the gain K (0.83 + 0.17 / (1 + s τ)) and one τ): letting go at 0.5 / 1 / 2 MHz moves the
  bandwidth from 1.187 to 1.078 / 1.152 / 1.206 MHz and the peaking from 0.96 to 1.23 / 1.10 /
  1.02 dB. The 300 ns run puts the corner near 0.5 MHz, so the model bench's peaking reads about
  0.3 dB low and its bandwidth about 9% high; at fast's low-gain point (1.25 dB in the model) that
  is near the 1.5 dB bar. The model bench was not run with it.
- a step file holds one gain, which is right for the judged cycles only.

## The gain deck at the loop deck's step

The gain deck now runs at the loop deck's 12 ps step, so that trap's frequency error in it is the
loop deck's. At the fit's vctrl it then read the band 4.6 MHz low, and the model put its vctrl at
0.977 V against a deck that spans 0.868 to 0.988 V. The step took vctrl past the top of the span,
where the model's band is flat, and model_error_pct read 57% at typical. Fix: the bench moves its
start vctrl up for the step (C1's preload, as the loop deck already did) before the model decks,
so every model deck and the gain deck's span centre on the loop's own vctrl. Loop bench runs of
this change, schematic: 8.2 / 31.0 / 27.8% at typical / slow / fast. The same slow run with the
default solver read the same figures to four digits.
