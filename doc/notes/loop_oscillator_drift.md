# The loop bench's oscillator drifts through the judged cycles

The loop bench removes a constant frequency offset, read over the last 10 ns of its open-loop part
(about 28 to 38 ns). Whatever the oscillator still drifts after that stays in the correction. The
bench prints the drift's share, drift_share_pct: the open-loop slope s at the stop as phase over
the judged span T, s T² / (2 fvco), against the correction after ten cycles. loop.lock needs it
under 10% (design review, DR23). The slope is a parabola through every zero crossing of the I
tank's voltage in that window (`rqs_meas drift`); it was the difference of the window's two
halves' frequencies, read on the output buffer.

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

## Reading the slope

Two 5 ns halves of about 12 cycles each resolve the slope to a few MHz/µs, the size of what the
lock rule judges. At 10 ps steps the buffer's crossings also scatter 0.047 ps rms about a smooth
phase, against 0.018 ps for the tank's own voltage (40 ns open-loop run of the loop deck, typical,
schematic). The bench now fits k = a + b t + c t² to the cycle count k at every rising tank
crossing of the last 10 ns, and reads s = 2c. Its tests put a chirp of ±5 and 40 MHz/µs through
it at 8 ps sampling with an uneven step (read within 0.5 MHz/µs) and refuse fewer than eight
crossings or crossings out of order.

| Loop bench run, typical, schematic | Halves, buffer | Parabola, buffer | Parabola, tank |
|---|---|---|---|
| committed bench (trtol 1, 8 ps) | 6.29 MHz/µs | 6.47 | |
| trtol 7, 10 ps | 3.05 | 4.99 | 5.21 (the same deck, run again with this change) |
| 40 ns open loop, trtol 7, 10 ps, 28 to 38 ns | | 5.96 | 6.09 |

The first 10 ps run passed loop.lock at typical on the halves' 3.05 MHz/µs (share 6.2%); read
right, its slope is 5 to 6 MHz/µs and the share 10.6%. The slope itself is real and still falling
at the stop: over 10 ns windows ending at 28, 30, 32, 34, 36 and 38 ns the tank read 24.0,
16.5, 17.4, 8.7, 9.5 and 6.1 MHz/µs.

## What still moves in the whole PLL

The same 40 ns run saved the slow nodes of every block (window means, typical, schematic, the
loop deck of the 10 ps runs, C1 at 0.9509 V):

| Node | 14 to 18 ns | 34 to 38 ns | Change |
|---|---|---|---|
| f, tank crossings | 2489.902 MHz | 2490.272 MHz | +0.37 MHz |
| gci, gcq (coupling gates) | 10.5, 10.2 mV | 4.2, 5.1 mV | −6.3, −5.0 mV |
| varactor gates gipl, gipm, giph | 0.6903, 1.0846, 1.4952 V | 0.6955, 1.0917, 1.4989 V | +5.2, +7.0, +3.7 mV |
| vbm, vbl, vsi | 1.0863, 0.6911, 0.5165 V | 1.0893, 0.6925, 0.5195 V | +3.0, +1.3, +3.1 mV |
| vbk | 1.1290 V | 1.1246 V | −4.4 mV |
| si3p (plate of the off bit 3) | 0.9079 V | 0.8884 V | −19.5 mV, about 0.8 mV/ns |
| tap and buffer gates on I, gp / gn | 1.4788 / 1.4806 V | 1.4849 / 1.4783 V | +6.1 / −2.4 mV |
| MMD first stage gates, vck | 1.2032, 1.2033, 1.2028 V | 1.2033, 1.2012, 1.2020 V | +0.1, −2.2, −0.8 mV |
| vctrl, pump node, C1 | 0.9502, 0.9500, 0.9508 V | 0.9508, 0.9507, 0.9508 V | +0.5, +0.6, 0.0 mV |
| bias lines, vbh, tail gates | | | under 1 mV |

The QVCO's own slow nodes, which the bench starts from the fit's settled run, still move by 3 to
7 mV after 14 ns, and so do the AC-coupled gates of the taps and buffers, which start at their
operating point (their 73.5 kOhm and 206 fF give 15 ns). The off plates keep falling as in the
QVCO deck. Which of these carries the 0.37 MHz was not run apart.

## Longer open loop

DR23's other way is to judge only once the drift is under 2 MHz/µs. We moved the arm from 30 to
45 ns in this bench (runs of this change, schematic, 12 ps):

| Loop bench run, arm 45 ns | Stop | offset_slope_mhz_us | drift_share_pct | correction_ps_10 | lock | cpu_s |
|---|---|---|---|---|---|---|
| typical | 48.41 ns | 10.43 | 22.17 | 94.41 | 0 | 930.3 |
| slow | 50.29 ns | −4.98 | 14.45 | 69.20 | 0 | 918.7 |

At typical the oscillator is still rising at 48 ns: 4 ns windows read 2490.13, 2490.20, 2490.25,
2490.27 and 2490.34 MHz over 26 to 46 ns, about 8 MHz/µs over 20 and 28 ns spans, with no sign of
falling under 2 MHz/µs. A few more divider periods of open loop do not buy the DR23 condition, and
each ns of the whole PLL costs about 5 CPU s. The bench keeps the 30 ns arm.

## First charge at fast

The bench read the first charge from the filter's three node voltages at two instants. vctrl
carries the varactors' ripple: at fast it swings 23.3 mV peak to peak in the 2 ns before the pump
comes on, and the instant before read 9 mV above the mean, 36 fC on C3 and the varactors. The
bench now takes each voltage as a mean over three VCO cycles before the pump comes on and at the
end of cycle 0. Recomputed from the runs' own pump.txt, the committed typical run reads 48.24 fC
in place of 82.98 fC, and the fast 10 ps run 63.23 fC in place of −7.27 fC, against 49.8 fC for
the 498 ps step at a nominal 100 uA. The pump always opposed the step; the reading did not.

## Results

| Loop bench, schematic | retunes | offset_mhz | offset_slope_mhz_us | drift_share_pct | correction_ps_10 | lock | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typical, run 1 (fit with its 15 mA kick) | 0 | −0.816 | 10.62 | 20.4 | 104.67 | 0 | 15.5 | 1260.9 |
| typical, run 2 (fit with the 2 mA kick) | 0 | −0.512 | 6.29 | 12.8 | 99.01 | 0 | 22.0 | 1379.2 |
| slow, as run 2 (band 5) | 0 | −0.740 | −3.90 | 10.6 | 73.94 | 0 | 46.6 | 1094.8 |

At slow the bench read −3.9 MHz/µs at its stop, where 4 ns windows of the same open-loop run read
2490.31, 2490.33 and 2490.35 MHz over 24 to 36 ns, about +5 MHz/µs.

Runs of this change (schematic). The first three are the committed bench; the rest run trtol 7
(note "The loop bench overruns its CPU budget"). The slope is the halves' on the buffer up to the
first 10 ps pair and the tank parabola after it, and the first charge is the means' from the
same point on.

| Loop bench run | Stop | offset_mhz | offset_slope_mhz_us | drift_share_pct | correction_ps_10 | first_charge_fc | lock | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typical, committed | 38.37 ns | −0.512 | 6.29 | 12.76 | 99.01 | 82.98 | 0 | 1551.4 |
| fast, committed | 38.56 ns | +0.048 | −6.79 | 18.97 | 71.87 | −8.85 | 0 | 1783.0 |
| slow, committed | 38.65 ns | −0.740 | −3.90 | 10.57 | 73.94 | 52.24 | 0 | 1275.3 |
| typical, 10 ps | 38.37 ns | −0.856 | 3.05 | 6.20 | 98.62 | 82.39 | 1 | 1027.5 |
| fast, 10 ps | 38.57 ns | −0.770 | −1.71 | 4.62 | 74.51 | −7.27 | 0 | 1082.2 |
| typical, 10 ps, tank parabola and means | 38.37 ns | −0.856 | 5.21 | 10.60 | 98.62 | 48.48 | 0 | 1004.8 |
| typical, this bench (12 ps) | 38.37 ns | −0.852 | 5.19 | 10.55 | 98.68 | 48.94 | 0 | 929.4 |
| fast, this bench | 38.56 ns | −0.533 | −13.52 | 36.00 | 75.39 | 63.71 | 0 | 1013.2 |
| slow, this bench | 30.21 ns | −0.581 | 9.86 | 26.15 | 75.66 | 40.99 | 0 | 833.9 |
| typical, this bench with the gain deck (rq-me-g-loop-typical) | | −0.852 | 5.19 | 10.55 | 98.68 | 48.94 | 0 | 1261.6 |
| slow, same (rq-me-g-loop-slow) | | −0.581 | 9.86 | 26.15 | 75.66 | 40.99 | 0 | 1201.9 |
| fast, same (rq-me-g-loop-fast) | | −0.533 | −13.52 | 36.00 | 75.39 | 63.71 | 0 | 1376.8 |

With the means the first charge opposes the step at every corner, and the count holds, so lock
now fails on the drift share alone. The last three rows add the model's gain deck (note "Model
agreement with the transistor loop") to the same bench: the transistor figures are unchanged, and
the decks add about 200 CPU s a corner on a machine that ran three to eight other runs. The 10 ps pair shows how much the halves scattered: the same
deck passed lock at typical on 3.05 MHz/µs, and fast read 4.6% on its halves.

The tank parabola is not right at fast either. Over 4 ns windows the open-loop frequency at fast
swings by about ±0.07 MHz with a period near the reference's 10 ns (2490.53, 2490.60 and 2490.52
MHz over 26 to 38 ns in the 12 ps run), and a second fast run from a start 0.68 MHz higher read
−32.6 MHz/µs. A 10 ns window holds one period of that swing, and any two-point or parabola reading
in it follows where the swing falls. A parabola with a 100 MHz sine and cosine fitted beside it
over the last 20 ns read −2.3 and −4.3 MHz/µs on the tank for those two fast runs (−2.9 and −0.6
on the buffer), and 11 to 13 MHz/µs at typical on both, where the drift is still falling through the window (the
slope at the stop is 5 to 6 MHz/µs there). That fit, or the same over two whole reference periods
ending at the stop, is the next step for the reading; it was not built into the bench. Whether
the swing comes from the reference through the idle PFD and pump or from the divider was not run
apart.

At slow this run stopped at 30.2 ns, the first falling divider edge after the 30 ns arm, 8 ns
earlier than the other corners, and the oscillator was still rising by about 10 to 20 MHz/µs.

Not fixed: the drift share is over 10% at every corner, so loop.lock reads 0. This change made
two attempts at loop_drift_share: the tank parabola (Reading the slope; 10.55% at typical, 36.0%
at fast and 26.1% at slow with the 12 ps bench) and a 45 ns arm (Longer open loop; 22.2% at
typical, 14.4% at slow). The slope that the
bench reads at its stop also leaves out the off plates' fall (si3p about 0.8 mV/ns at 38 ns,
above), which no start of ours removes. The QVCO was not changed: off bank plates held by a path
that does not rectify (a resistor to vbk in series with the pull-up, or a stronger pull-up), and a
stiffer vbk, are still to be tried, with the qvco bench at all three corners.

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

## With the gain presets and the vctrl window

With the bias block's gain presets, the pump's wider preset switch and the vctrl window placed in
pll.sp, the loop bench reads an open-loop drift at the stop of +4.6 / −12.4 / −19.7 MHz/µs and a
drift share of 9.45 / 35.7 / 50.8% at typical / slow / fast (this change's runs, schematic), where
the earlier tree read 10.55 / 26.1 / 36.0%. Typical now locks; slow and fast do not. We split
the change at slow, each copy run once (loop bench, schematic):

| Tree at slow | Solver | Drift at the stop | Drift share |
|---|---|---|---|
| f25025c | default | +9.86 MHz/µs | 26.1% |
| f25025c with the shared fit and KLU | KLU | −11.4 MHz/µs | 32.4% |
| f25025c with the presets and the window | default | −12.4 MHz/µs | 35.7% |
| this change | KLU | −12.4 MHz/µs | 35.7% |
| this change | default | −12.4 MHz/µs | 35.7% |
| this change without the window | both | no operating point | |

The solver alone moved the earlier tree's drift from +9.9 to −11.4 MHz/µs, and with the presets in
place it moves nothing. The drift's size, about 10 to 12 MHz/µs at slow, is the same in every
copy; only its sign and a quarter of its size move with the circuit's numerics, so the slow nodes
behind it are not settled at the stop in any of them. The cause is not found.
