# Settle bench CPU time

The settle bench fits the oscillator and MMD from its own short decks, then runs the transistor PFD, pump, filter and bias with a behavioural oscillator (d_osc) and MMD (d_buffer and a dac_bridge chain). The plan allows 15 CPU minutes a bench run and the landing 180 in all, so this bench needs 900 CPU s a corner or less, fits included. It does not get there: the bench costs 1200 to 1410 CPU s a corner beside other runs (1750 to 1860 s in CI's run), and no step control we tried is much faster and as accurate.

## Where the time goes

Measured on the tree of fe966c2 (schematic, typical), from the decks that the bench writes at that corner, with plain ngspice on the run's own header and netlist. Other runs shared the machine (load 3 to 12 on 8 threads), and the time an iteration moved between 1.6 and 2.4 ms with that load, so iteration counts compare better than seconds.

| Part | CPU | Iterations | Points accepted / rejected |
|---|---|---|---|
| qvco_fit.sp and mmd_fit.sp (the bench up to the loop deck) | 107.7 s typical, 88.7 s slow, 89.2 s fast | | |
| mmd_fit.sp alone | 22 s | 11.1 k | |
| loop deck, 300 ns | 67 s | 30.0 k | 5765 / 1802 |
| loop deck, 1.5 µs | 381 s | 156.0 k | 29610 / 9616 |

In the loop deck 74% of the time is device evaluation, 14% factoring and 5% solving. A reference cycle takes about 176 accepted points at 4 Newton iterations each (10 cycles at 200 to 300 ns): about 110 in the 1.5 ns from the first rising edge, where the step stays at 10 to 30 ps, about 45 at the falling edges, and 25 at the 200 ps limit in between. No point fails Newton: with itl4 at 40 the iteration count is the same to the unit, so every rejected point is rejected on truncation error.

The deck holds 329 MOSFETs: PFD 153 (all in kit cells but 4), pump 117 (22 in kit cells), bias 39 and its 10 diode loads, filter 4, and 6 in the MMD's stand-in inverters, the win load and ties. A second bias block with its loads, connected to nothing else, added 0.6% iterations and 13% time an iteration, so the bias costs about an eighth of each iteration and no points.

The step at the edges follows chgtol: ngspice holds each charge's truncation error to reltol × max(|q|, chgtol), and nearly every device charge in the PFD and pump is below chgtol (1e-14 C, 5 fF at vdd), so there the bound is reltol × chgtol.

## What was tried

300 ns cuts from the same start, against the committed deck:

| Change | Iterations | Points accepted / rejected | Phase error against committed, RMS over 30 cycles |
|---|---|---|---|
| committed: trtol 1 (held by XSPICE), reltol 1e-3, chgtol 1e-14, 200 ps limit | 30.0 k | 5765 / 1802 | |
| 1 ns step limit | 27.8 k | 4959 / 1842 | 1.0 ps |
| KLU | 30.1 k | 5785 / 1809 | 0.5 ps; factoring 0.20 in place of 0.30 ms an iteration |
| abstol 1e-10, vntol 1e-5 | 29.1 k | 5765 / 1803 | 0.5 ps |
| itl4 40 | 30.0 k | 5765 / 1802 | 0 |
| bypass 1 | 30.0 k | 5769 / 1800 | 11.6 ps (23 ps at cycle 30) |
| chgtol 3e-14 | 21.8 k | 4145 / 994 | 1.7 ps |
| chgtol 1e-13 | 15.4 k | 2910 / 392 | 4.7 ps |
| no XSPICE: B-source phase integrator and tanh edges in place of d_osc, d_buffer and dac_bridge, trtol 1 | 30.2 k | 5585 / 1860 | |
| as above, ref also a B source (no breakpoints at all) | 30.5 k | 5097 / 2000 | |
| no XSPICE, trtol at its default 7 | 14.7 k | 2721 / 424 | up to 75 ps |

Without XSPICE and at trtol 1 the iteration count does not move: the breakpoints that the sources and events place cost nothing, since without them the steps are cut by rejection instead. With trtol at 7 the deck is twice as fast, but a 200 ps step went straight over an fdiv edge (0 to 0.88 V in one step), and the phase error jumped by up to 75 ps from cycle to cycle.

1.5 µs cuts (150 cycles) against a run at reltol 2e-4 (244.7 k iterations, 578 s):

| Step control | Iterations | Phase error against reltol 2e-4, RMS | at cycle 150 |
|---|---|---|---|
| committed | 156.0 k | 4.6 ps | −5.8 ps |
| 1 ns step limit, KLU | 145.6 k | 3.4 ps | −2.8 ps |
| chgtol 3e-14, KLU | 113.9 k | 10.2 ps | −13.3 ps |
| reltol 5e-4, chgtol 6e-14, 1 ns limit, KLU | 103.1 k | 9.4 ps | −10.9 ps |
| chgtol 1e-13 | 79.1 k | 14.3 ps | −17.4 ps |
| no XSPICE, smooth ref, chgtol 1e-13, trtol 1 | 76.0 k | ref's own edges moved by up to 33 ps (stepped over) | |

Every looser charge tolerance moved the error by 2 to 3 times the committed deck's own error, and not smoothly: with reltol 5e-4 and chgtol 6e-14 the difference swings by ±15 ps from cycle to cycle, so it does not settle into a fixed offset that the figure could carry. The earlier cuts (below) found the same for reltol and xtrtol.

Earlier cuts on the first pump, 1.5 µs against reltol 2e-4:

| Step control | Points accepted / rejected | Iterations | Analysis | RMS | at cycle 150 |
|---|---|---|---|---|---|
| committed | 29582 / 9765 | 157 k | 333 s | 5.5 ps | −5.5 ps |
| `set xtrtol=3` | 20090 / 4902 | 109 k | 220 s | 17.6 ps | −26.6 ps |
| `.options reltol=2e-3` | 23279 / 6534 | 124 k | 262 s | 9.8 ps | −14.1 ps |

`.options xmu=0.4` and `.options method=gear maxord=2` were slower than the committed deck, KLU and looser vntol and abstol changed the time by less than 10%, and a 1 ns step limit was no faster on that deck.

## What was kept

- trtol 1, reltol 1e-3 and chgtol 1e-14, since nothing faster stayed as close to the tighter run.
- A 1 ns step limit and KLU: 7% fewer iterations and cheaper factoring, and 3.4 ps from the tighter run where the committed deck was 4.6 ps. The ref source's corners and the d_osc edges are breakpoints, so the limit only lengthens the quiet steps.
- 8 µs in place of 12 µs. The drift compares the last two windows of 100 cycles, 6 to 8 µs, so any figure up to the row's 6 µs has both windows after it. A later figure is printed as a lower bound.

## Runs of the bench with the kept step control

`signoff sim` of scratch copies of the configuration with the bench as committed here, schematic, tree of fe966c2 (its circuits are those of f480d35, CI's last run), 8 µs, the three corners at once beside other runs. Static offset is the mean phase error over the last 100 cycles.

| Corner | Band, vctrl_v | settle_time_us | phase_drift_ps | Static offset | cpu_s |
|---|---|---|---|---|---|
| typical | 6, 0.757 V | 4.72 (CI 5.22) | 1.26 (CI 1.69) | −5.6 ps | 1411.6 (CI 1854) |
| slow | 5, 0.878 V | 5.51 (CI 5.65) | 2.86 (CI 2.38) | −8.2 ps | 1347.8 (CI 1749) |
| fast | 8, 0.820 V | 3.61 (CI 3.65) | 0.07 (CI 0.18) | −2.8 ps | 1202.5 (CI 1862) |

The CPU difference from CI's run is mostly the machine's load: the step control saves 7% of the iterations, and the fits' cost is unchanged.

The figures moved by up to 0.5 µs at typical, so the typical deck was also run at reltol 2e-4 to 6 µs (859 k iterations, 174 k accepted and 60 k rejected points, 1756 s). Its error crosses −20 ps for the last time at 4.32 µs and closes on its offset smoothly (−12.2 ps at 5 µs, −6.8 ps at 5.9 µs). The kept deck reads 4.72 µs and lies 3.4 ps RMS from it over 1.5 to 6 µs. The committed deck, run here to 6 µs, reads 5.21 µs (CI 5.22) and lies 4.3 ps RMS from it; from 4.7 to 5.2 µs its error holds between −19.3 and −20.6 ps, on the window's edge.

Both coarser decks close on the offset in plateaus. In the kept deck the error holds at −13.7 ± 0.1 ps from 5.3 to 5.85 µs, moves to −5.8 ps by 6.3 µs and holds there. In a plateau every cycle takes the same 133 accepted points, and in the move 135 to 138; the tighter run takes 257 to 268 a cycle, never the same twice, and shows no plateau. So the plateaus are the step pattern's own charge error (about 0.8 fC a cycle for 8 ps of offset at Icp 100 µA), not the pump's, and the settle figure of a coarse deck is late by as much as a plateau holds it outside the window: 0.4 µs for the kept deck and 0.9 µs for the committed one at typical.

## Not fixed

The bench still costs 1200 to 1410 CPU s a corner, over the 900 s budget. At 2.0 to 2.4 ms an iteration beside other runs, 790 s for the loop deck (900 s less the fits) allows about 350 k iterations for 8 µs, some 440 a cycle, against about 970 a cycle now. Only chgtol near 1e-13 with the 1 ns limit comes near that (79 k iterations for 1.5 µs at the 200 ps limit), at three times the committed deck's error. What is left:

- A run that ends 2 µs after the figure, in place of at 8 µs, would save about 10% at typical, 4% at slow and 30% at fast at this run's figures. It needs the phase error read during the run. ngspice's stop and resume work in a control block, but in a probe `source` of a generated file restarted the circuit, so the reading would have to be done in nutmeg itself (a meas for each edge). Built since; see below.
- The fits take 89 to 108 s, of which mmd_fit.sp is 22 s and the rest qvco_fit.sp, which the loop, pfdcp and model benches share.
- The bias's 49 MOSFETs are an eighth of each iteration; they stay on transistors, as the architecture's settle bench requires.
- The tighter run's figure is the better one, and it costs 1.45 times the committed deck's iterations, so accuracy and CPU pull the same step control apart.

## Early stop

The deck now pauses every 100 ns from 2.1 µs, a quarter cycle before a reference edge, reads the phase error of every cycle that the pause has completed with a meas on each edge pair in nutmeg, and ends once the last 200 cycles lie within ±20 ps, or at 8 µs (benches/settle_pause.sh). Only the run's length comes from the pauses: the figure is measured from the written data as before, and a figure with fewer than 200 cycles behind it is printed as a lower bound. `make test-settle-paused` runs the control block on sources with known lags (a decaying lag and lead, errors just inside and outside 20 ps, one excursion, no divided clock).

| Settle bench, schematic | typical | slow | fast |
|---|---|---|---|
| settle_time_us | 4.79 | 5.51 | 3.98 |
| phase_drift_ps | 5.81 | 4.99 | 5.43 |
| run ends at | 6.81 µs | 7.61 µs | 6.01 µs |
| CPU s, whole bench | 670 | 496 | 457 |

This change's runs, beside four to six other runs. The earlier tree read 4.72 / 5.51 / 3.61 µs and 1.26 / 2.86 / 0.07 ps of drift over its last 2 µs of an 8 µs run. An early stop cannot move the figure, so the 0.37 µs at fast comes from this change's circuits (the bias block's presets and the pump's wider preset switch), which we did not split out. The drift row reads the run's last two windows, which now lie right behind the figure, where the error still closes on its offset, rather than 2 to 4 µs after it; all three stay under the 10 ps row. The CPU moves with the machine's load by more than the stop saves: the same deck took 1200 to 1410 s a corner beside more runs, and 1592 to 1775 s in CI's run of fd02789 on 8 cores.

## Where the time goes now

CI's run of feb8432 spent 443 of the bench's 486 CPU s at typical in settle.sp: 560.5 k Newton
iterations for 6.81 µs (680 cycles), 101.1 k accepted and 36.1 k rejected points, about 0.8 ms an
iteration. We cut 300 ns from the same deck (typical, KLU, one run at a time beside other
workers' runs) and binned the accepted points of ten settled cycles by their place in the cycle:

| Part of the reference cycle | Accepted points, ten cycles | Share |
|---|---|---|
| 0.5 ns before to 1.5 ns after the rising edges (flip-flops, reset, pump pulses) | 980 | 66% |
| the falling edges of ref and fdiv (the flip-flops' clock inverters and master latches) | 413 | 28% |
| the 7 ns in between, at the 1 ns limit | 100 | 7% |

The falling edges do nothing to up and dn, but they are the reference's and the divider's own
edges, so they stay. A perf profile puts the time in device evaluation (exp and log of the
BSIM4 models); the flip-flops are two dfrtp_1 of 28 MOSFETs each. Nothing else moved the counts:

| Change on the 300 ns cut | Iterations | Accepted / rejected |
|---|---|---|
| as the bench (10 ps print step, KLU) | 27939 | 4978 / 1847 |
| 100 ps print step | 27755 | 4940 / 1845 |
| 1 ns print step | 27662 | 4932 / 1809 |
| default solver | 27651 | 4949 / 1803 |

The print step only sets the first step, and the solver's iterations match, so neither is a cut,
and the bench already saves six waves only. The step controls that do cut iterations move the
phase error by two to three times the deck's own error (What was tried, above), and the settle
figure sits on plateaus of that error, so none is taken. The bench's saving is in its MMD fit,
which now stops at the divider's second edge (note "The MMD delay decks ended before the
divider's second edge at slow"): about 9 CPU s a corner, with the same delay.

Device bypass (`option bypass=1` beside KLU) took the typical run from 466 to 360 CPU s, but
settle_time read 6.17 µs against 4.72 (scratch run of 1d0e0ae's settle bench with the one line
added), past the row's 6 µs, so bypass moves the settling itself and is not taken.
