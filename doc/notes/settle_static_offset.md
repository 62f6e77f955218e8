# Static phase offset sets the settle time

The loop holds zero net charge per cycle, so any up/dn asymmetry of the PFD and pump becomes a static phase offset at the PFD inputs, and the settle row measures against +-20 ps around zero. The loop's slow tail (R1 C1, about 1.4 us) creeps into that offset, so the offset decides when the error last leaves the window.

| Settle bench at typical | Static offset (fdiv late) | settle_time_us | CPU |
|---|---|---|---|
| first PFD and pump revisions | +20.9 ps | none (outside at the end) | 27.2 min |
| later PFD and pump revisions | -13.5 ps | 5.76 (row 6) | 38.1 min |

With the first revisions the error entered the window at 3.7 us, crept past +20 ps at 8 us and stayed there, so rqs_meas gave no figure and both settle rows failed. To check that the offset was not numerical, a scratch deck held the pump output at 0.85 V, drove ref and fdiv with a fixed skew and averaged the pump current over 20 cycles:

| Step control | Charge slope | fdiv lag at zero charge |
|---|---|---|
| trtol 7, 200 ps | 0.45 fC/ps | 20.0 ps |
| trtol 7, 20 ps | 0.100 fC/ps | 17.5 ps |
| trtol 1, 200 ps (as the bench) | 0.101 fC/ps | 21.6 ps |
| trtol 1, 20 ps | 0.099 fC/ps | 19.6 ps |

The slope must equal Icp (0.1 fC/ps), and every setting but trtol 7 at 200 ps agrees on about 20 ps, so the offset was real. It is about what 3% of up/dn mismatch over the 0.4 ns reset overlap gives.

The later revisions brought the offset to -13.5 ps at typical and the row passed by 0.24 us, with the oscillator and MMD fits still on plan numbers at every corner.

## Attempts at every corner

All are `signoff sim` runs of the settle bench on the schematic, static offset read over the last 100 cycles.

| Attempt | Fits | PFD and pump | typical | slow | fast |
|---|---|---|---|---|---|
| 1 | plan numbers | later revisions | 5.76 us, -13.5 ps | no figure (error outside at 12 us) | not seen |
| 2 | qvco tables | as 1 | 6.64 us, -16.5 ps | no figure, -21.7 ps | 4.36 us |
| 3 | qvco tables | equal up and dn overlaps, new dump buffer (pfd_cp_static_offset) | 5.78 us, -14 ps | no figure, -23 ps | 4.25 us, -7.5 ps |
| 4 | qvco tables | 3 and a buf_1 on each PFD input (pfd_input_slew) | 6.15 us, -8 ps | 6.22 us, -12 ps | 3.96 us, -4 ps |

Attempt 1 at slow and fast is CI's run of commit 0991c17; attempts 2, 3 and 4 ran on the trees of commits 288db91, 9a01fb4 and c4c289c. The drift was within 0.6 ps wherever the run settled.

With attempt 4 every corner settles, but the error does not close on its offset smoothly: it holds near one value for about 0.5 us, then moves several ps, in steps about 1 us apart (at typical -23.4, -22.8, -22.6, -20.8, -20.4, -20.4 ps at 4.74 to 5.99 us, then -18.7 and -11.4 ps by 6.74 us). The steps sit where the window's edge is, so they decide the figure: attempt 3 crossed -20 ps 0.37 us sooner at typical with a larger offset. Their spacing matches a ring at the loop's bandwidth (about 1 MHz) laid over the slow tail of R1 and C1; we have not checked that against the model, which is not built yet, nor ruled out the bench's 200 ps step limit; a held-output deck at slow read a charge slope within 7% of Icp between -6 and +34 ps (two points). The row stays open at 6.15 and 6.22 us.

## Fits from the bench's own decks

The bench now fits the oscillator and MMD at its own corner (design review DR17) and runs 9.5 us in place of 12 (the settle bench CPU note). Both runs below are `signoff sim` runs of the settle bench on the schematic, on the tree of d1c7ea6 with the working tree's uncommitted changes of that hour (bias, CML cells and, in the second, the pump's replica amplifier), from a scratch configuration that adds the oscillator's and MMD's cells to the bench. Static offset is the mean over the last 100 cycles.

| Run | Pump | Band, vctrl_v | settle_time_us | phase_drift_ps | Static offset |
|---|---|---|---|---|---|
| 12 us, typical | before the replica change | 8, 0.807 V | 6.06 | 0.013 | -7.9 ps |
| 9.5 us, typical | with the replica change | 8, 0.812 V | 5.71 | 0.99 | -6.3 ps |
| 9.5 us, slow | with the replica change | 6, 0.906 V | 6.14 | 1.14 | -12.6 ps |
| 9.5 us, fast | with the replica change | 11, 0.888 V | 3.88 | 0.024 | -3.8 ps |

The first run's error lay between -22 and -20 ps from 4.75 to 6 us, on the window's edge, and the second's between -21.2 and -19.5 ps from 5 to 5.75 us, so the figure still turns on fractions of a ps. The committed step control reads the transient about 5 ps away from a run at five times tighter reltol (settle bench CPU note), which is of the same order. With the replica change typical and fast pass and slow misses by 0.14 us with -12.6 ps of offset, so the row stays open at slow until the static offset is near zero (DR15).

## With the pump's third revision

The inverter on the NMOS out switch's gate was redrawn (note "Aligned-edge charge of the PFD and
pump", third revision), which brings the aligned-edge charge at 0.85 V within 0.3 fC at every
corner (cp_offset: -0.04, +0.26 and +0.03 fC at typical, slow and fast). Settle bench, `signoff
sim` of a scratch copy of the configuration (same benches), schematic, 8 us runs:

| Corner | Band, vctrl_v | settle_time_us | phase_drift_ps | Static offset | CPU s | QVCO |
|---|---|---|---|---|---|---|
| slow | 5, 0.909 V | 5.54 (6.14 before) | 3.24 | not read | 1914 | before the QVCO change |
| typical | 6, 0.757 V | 5.22 (5.71 before) | 1.69 | -4.2 ps (-6.3 before) | 1586 | with the QVCO change |
| fast | 8, 0.820 V | 3.65 (3.88 before) | 0.18 | -2.6 ps (-3.8 before) | 1313 | with the QVCO change |

The row is now met at every corner. Static offset is the mean phase error over the last 100
cycles (the earlier figures over 9.5 us runs); at typical it was still creeping (-5.9 ps over the
100 cycles before). The runs took 1313 to 1914 CPU s beside five other runs, still over the plan's
900 s a bench run. The slow run's folder was emptied by the next run of the same
bench before its phase error was read. The slow run fitted its oscillator to the QVCO circuit as it
stood before an uncommitted change to circuits/qvco.sp in the same working tree, and the typical
and fast runs to the circuit after it; each run fits at its own corner, so each figure is that
run's own, but the three did not see the same oscillator.

## The steps are the step pattern's

The steps of attempt 4 are numerical. In the bench with a 1 ns step limit and KLU (settle bench CPU note), schematic, tree of fe966c2, the error at typical holds at −13.7 ± 0.1 ps from 5.3 to 5.85 µs, moves to −5.8 ps by 6.3 µs and holds there. While it holds, every reference cycle takes the same 133 accepted points; while it moves, 135 to 138. The same deck at reltol 2e-4 (6 µs) takes 257 to 268 points a cycle, never the same twice, and closes on its offset without a step: −19.1 ps at 4.4 µs, −12.2 ps at 5 µs, −6.8 ps at 5.9 µs.

| Typical deck | settle_time_us | Error at 5.5 µs |
|---|---|---|
| reltol 2e-4, 200 ps limit (6 µs run) | 4.32 | −9.1 ps |
| reltol 1e-3, 1 ns limit, KLU (bench, 8 µs) | 4.72 | −13.8 ps |
| reltol 1e-3, 200 ps limit (the deck as CI ran it; CI's run of f480d35 read 5.22) | 5.21 (6 µs run) | −15.1 ps |

A repeated step pattern carries a fixed charge error each cycle, and 0.8 fC of it is 8 ps of offset at Icp 100 µA, so the coarse decks hold the error off the window's edge for as long as the pattern holds. The committed deck's error held between −19.3 and −20.6 ps from 4.7 to 5.2 µs, on the window's edge. The bench's settle figure is therefore late rather than early at typical, by 0.4 µs with the kept step control and 0.9 µs with the one before it.
