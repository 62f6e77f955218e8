# The loop bench's oscillator drifts through the judged cycles

The loop bench removes a constant frequency offset, read over the last 10 ns of its open-loop part
(about 28 to 38 ns). Whatever the oscillator still drifts after that stays in the correction. The
bench now prints the drift's share, drift_share_pct: the open-loop slope s at the stop as phase
over the judged span T, s T² / (2 fvco), against the correction after ten cycles. loop.lock needs
it under 10% (design review, DR23).

## What drifts

We ran the QVCO with the qvco bench's loads, the bias block and the loop filter from the loop
bench's start (2 mA kicks, vctrl and the pump node shift_v below C1), open loop, for 200 ns at 8 ps
steps (scratch decks, typical, schematic; the QVCO as in the tree during this work, with the PMOS
coupling pair). Frequencies are over 10 ns windows of the tank's zero crossings; node voltages are
time means over the same windows.

| Run (typical, band 8, C1 at 0.7021 V) | f at 10 to 20 ns | 30 to 40 ns | 50 to 60 ns | 100 to 110 ns | 180 to 190 ns | slope near 35 ns | slope 100 to 180 ns |
|---|---|---|---|---|---|---|---|
| A: from the operating point, as the bench started | 2435.33 MHz | 2436.42 | 2436.71 | 2436.63 | 2436.23 | +28 MHz/µs | −5.0 MHz/µs |
| B: slow nodes started from a 39 ns run of the same deck | 2436.75 MHz | 2436.84 | 2436.80 | 2436.57 | 2436.19 | +0.1 MHz/µs | −4.8 MHz/µs |

| Node (run A) | operating point | 0 to 10 ns | 10 to 20 ns | 50 to 60 ns | 100 to 110 ns | 180 to 190 ns |
|---|---|---|---|---|---|---|
| gci, coupling gate (21.6 kΩ, 0.82 pF) | 0 V | 0.062 | 0.039 | 0.007 | 0.001 | 0.000 |
| vbl, varactor bias | 0.701 V | 0.689 | 0.686 | 0.693 | 0.695 | 0.698 |
| vbk, bank bias (44.4 / 55.6 kΩ) | 1.000 V | 1.097 | 1.187 | 1.153 | 1.114 | 1.073 |
| si0p, plate of an off bank bit | 1.000 V | 0.944 | 0.869 | 0.820 | 0.750 | 0.676 |

Two things drift. In the first 60 ns the coupling gates, whose MIM takes the tail's jump at the
start, decay with their 18 ns, and the varactor biases and varactor gates find their running levels;
this is the rise of about 1.4 MHz that the bench read as +28 to +41 MHz/µs at its stop. From 60 ns
on the bank bias and the plates of the off bits keep moving: the plates swing above vbk, where
their pull-ups conduct backwards, so vbk is pumped up and the plates sink, by about 0.3 V over
200 ns and still going. That is a fall of about 5 MHz/µs, which no start of ours removes, since the
plates' final level is set over microseconds.

## Start at the running values

The loop bench now starts the QVCO's slow nodes (both coupling gates, vbh, vbm, vbl, vbk, the
twelve varactor gates and the sixteen bank plates) where its own QVCO fit had them. The fit's
settled run (39 ns at the chosen band and crossing, with the bias block) reads each node at its
operating point and as a mean over whole cycles in 2 to 4 ns and in 37 to 39 ns, and the loop
starts each at operating point + (37 to 39 ns) − (2 to 4 ns): the jump that the start puts on it
then lands it where the fit's run had it at 38 ns. The kick of that run is now the loop's (2 mA,
80 ps), since the jump follows the kick; with the fit's 15 mA kick the start was 8 to 9 mV off on
vbm and the rise came back.

| Run (typical, schematic) | Start of the slow nodes | f at 4 to 8 ns | f at 32 to 36 ns | slope at the stop |
|---|---|---|---|---|
| C: QVCO deck, band 7, C1 at 0.9298 V | from the fit with its 15 mA kick | 2488.48 MHz | 2489.59 MHz | about +12 MHz/µs |
| D: QVCO deck, band 7, C1 at 0.9298 V | from a 39 ns run with the 2 mA kick and an ideal vctrl, as the fit now runs | 2490.33 MHz | 2490.35 MHz | about +0.2 MHz/µs, then −4.7 MHz/µs from 40 to 72 ns |
| loop bench run 1, typical | from the fit with its 15 mA kick | 2489.14 MHz | 2490.28 MHz | 10.6 MHz/µs (offset_slope_mhz_us) |
| loop bench run 2, typical | from the fit with the 2 mA kick | 2489.64 MHz | 2490.60 MHz | 6.3 MHz/µs (offset_slope_mhz_us) |

In the QVCO deck the start works (D). In the whole PLL it does not do as well: the open-loop
frequency still rises about 1 MHz from 4 to 36 ns, from 0.7 MHz below deck D's level, although
the loop's node starts are within 5 mV of D's. vctrl moves 0.45 mV over 12 to 36 ns, 0.05 MHz, so
the filter is not it. What the PLL adds to the QVCO deck (the MMD's toggling first stage behind
the I tap, the pump and PFD, the logic's buffers) was not run apart, so the cause of that rise is
not found.

## Results

| Loop bench, schematic | retunes | offset_mhz | offset_slope_mhz_us | drift_share_pct | correction_ps_10 | lock | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typical, run 1 (fit with its 15 mA kick) | 0 | −0.816 | 10.62 | 20.4 | 104.67 | 0 | 15.5 | 1260.9 |
| typical, run 2 (fit with the 2 mA kick) | 0 | −0.512 | 6.29 | 12.8 | 99.01 | 0 | 22.0 | 1379.2 |
| slow, as run 2 (band 5) | 0 | −0.740 | −3.90 | 10.6 | 73.94 | 0 | 46.6 | 1094.8 |

At slow the bench read −3.9 MHz/µs at its stop, where 4 ns windows of the same open-loop run read
2490.31, 2490.33 and 2490.35 MHz over 24 to 36 ns, about +5 MHz/µs. Two 5 ns halves of about 12
cycles each resolve a slope only to a few MHz/µs, the size of what the lock rule now judges, so
the slope wants a fit over every crossing of the last 10 ns rather than two halves. Not built.

Not fixed: the drift share is still over 10% at typical and slow, so loop.lock reads 0 there;
fast was not run. The slope
that the bench reads at its stop also leaves out the bank's slow fall of about 5 MHz/µs, worth
about 10 ps over the judged 100 ns, so the share reads low. Both want the QVCO changed rather than
the bench: off bank plates held by a path that does not rectify (a resistor to vbk, or pull-ups
that stay on at the plates' peaks), and a stiffer vbk. A longer open-loop part would also cover the
first cause, at about 6.7 CPU s a ns of the whole PLL, which the bench's budget does not allow.

## Model agreement

The bench now runs the C++ model on the same step from a step file of its own decks (pump at code
01, PFD, MMD and the filter at the start vctrl, the fit's tuning rows of the chosen band).
model_error_pct met the 20% row in run 1 (15.5%) and missed it in run 2 (22.0%), with the model's
own correction nearly unchanged (121.1 ps after ten cycles in run 2):

| Cycle (loop run 2, typical) | transistors, ps | model, ps | model − transistors, ps |
|---|---|---|---|
| 1 | 2.93 | 2.87 | −0.06 |
| 3 | 15.62 | 17.63 | +2.01 |
| 5 | 34.35 | 41.26 | +6.91 |
| 7 | 58.65 | 70.76 | +12.11 |
| 10 | 99.01 | 121.10 | +22.09 |

The first cycle agrees, and the difference then grows by about 2.5 ps a cycle, which is what a
transistor oscillator about 0.6 MHz below its measured offset through the judged cycles would
give: the bank's fall of about 5 MHz/µs after the stop, above, is of that size. The agreement is
therefore read through the same drift, and is not yet a test of the loop alone.

At slow the model reads 46.6% off: 2.03 against 1.64 ps after the first cycle and 108.1 against
73.9 ps after ten (pump 78.5 µA at code 01, R1 14.1 kΩ, Kvco 112 MHz/V from the fit's rows, in
the step file of that run). The model is already 24% high in the first cycle, before any drift can
act, so slow has a second cause that was not looked into.

## Start frequency

The fit's settled frequency moved by 26 kHz when its kick went from 15 mA to the loop's 2 mA
(2.492725 against 2.492751 GHz at the same crossing, loop runs 1 and 2), so the kick is not why
the bench's start lands low. With the slow nodes started at their running values the first stop
read −0.88 and −0.55 MHz, and neither run retuned.

The likelier cause is the move along Kvco. The fit reads the settled frequency at the 6 ns rows'
crossing (0.9443 V in band 7, 1.67 MHz above the rows there) and moves the start along the rows'
Kvco (112.9 MHz/V) to 0.9296 V. The 39 ns run of deck D, same deck at 0.9307 V, read 1.01 MHz
above the rows instead: the settled offset falls with vctrl, and the start lands about 0.66 MHz
low. A second settled run at the moved vctrl would read it directly; it costs about 60 CPU s and
was not built. The PLL then ran about 0.2 MHz above deck D at the same start.
