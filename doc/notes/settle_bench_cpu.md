# Settle bench CPU time

The settle bench fits the oscillator and MMD from its own short decks, then runs the transistor PFD, pump, filter and bias with a behavioural oscillator (d_osc) and MMD (d_buffer and a dac_bridge chain). The plan allows 15 CPU minutes a bench run and the landing 180 in all, so this bench needs 900 CPU s a corner or less, fits included. It does not get there: 12 µs of the loop alone costs 2200 to 2500 CPU s a corner, and no step control we tried is both faster and as accurate as the committed one.

## Where the time goes

All figures are from schematic runs at typical on the deck the bench writes, with other helpers' runs on the same machine (load 6 to 8 on 8 cores). Per-iteration time rose by up to 1.7 times with that load, so iteration counts compare better than seconds.

| Run | CPU |
|---|---|
| qvco_fit.sp (band search, tune rows, cvar, charge) | 98 s typical, 110 to 120 s slow and fast |
| mmd_fit.sp (26.5 ns) | 19 to 22 s |
| loop deck, 12 µs, committed step control | 2368 s user (2485 s analysis, 1.05 M iterations, 205 k accepted and 61 k rejected points) |

In the loop deck a reference cycle takes about 200 accepted and 65 rejected points at 4 Newton iterations each. In one cycle at 1.40 µs the step stays between 10 and 30 ps for 1.5 ns around the rising edges (fdiv, ref, PFD reset, pump switches), falls to a few ps at each breakpoint of the ref source, the d_osc and d_buffer events and the dac_bridge ramps, takes about 50 points on the falling edges, and sits at the 200 ps limit in between (about 35 points).

## What was tried

Cuts of the deck from the same start, 1.5 µs (150 cycles), compared with a run at a five times tighter reltol (2e-4):

| Step control | Points accepted / rejected | Iterations | Analysis | Phase error against reltol 2e-4, RMS over 150 cycles | at cycle 150 |
|---|---|---|---|---|---|
| committed: trtol 1 (forced by XSPICE), reltol 1e-3, 200 ps | 29582 / 9765 | 157 k | 333 s | 5.5 ps | −5.5 ps |
| `set xtrtol=3` | 20090 / 4902 | 109 k | 220 s | 17.6 ps | −26.6 ps |
| `.options reltol=2e-3` | 23279 / 6534 | 124 k | 262 s | 9.8 ps | −14.1 ps |
| `.options reltol=2e-4` | 49055 / 17437 | 245 k | 489 s | | |

300 ns cuts, iterations against the committed deck's 30.9 k:

| Change | Iterations |
|---|---|
| ref and the dac_bridge drive their nodes without the 50 Ω and 200 Ω | 30.5 k (phase error within 1.6 ps) |
| d_buffer at 1 ps (so its events meet the d_osc events) | 28.9 k, on a different start |
| fdiv from a pulse source with trtol 1: no XSPICE at all | 26.2 k |

`.options xmu=0.4` and `.options method=gear maxord=2` reached 0.81 and 0.64 µs in about 4 minutes, where the committed cut had been near 1 µs, and were stopped. The earlier findings stand: KLU, looser vntol and abstol change the time by less than 10%, bypass moves the phase error by up to 24 ps, and a 1 ns step limit is no faster.

The errors against the tighter run are systematic and grow with the tolerance, so the looser settings are not noise around the committed one: every cut that ran faster than the committed deck moved further from the tighter run, by 2 to 4 times the committed deck's own error. The XSPICE devices cost about 15% and the bench's source resistors nothing, so the points belong to the PFD and pump themselves.

## What was kept

- The committed step control (trtol 1, reltol 1e-3, 200 ps limit).
- 8 µs in place of 12 µs. The drift compares the last two windows of 100 cycles, 6 to 8 µs, so any figure up to the row's 6 µs has both windows after it. A later figure is printed as a lower bound, since the error could still leave the window after the run, and it misses the row anyway. A first cut kept 9.5 µs and 3 µs after the figure; the 8 µs choice was made for the landing's CPU budget, and its runs at every corner are CI's.

The 12 µs run at typical read 6.06 µs, 0.013 ps of drift and a static offset of −7.86 ps over its last 100 cycles. Cut at 9.5 µs, the same run reads 6.06 µs, 1.31 ps of drift (the error still creeps from −9.5 to −7.9 ps between 7.5 and 9.5 µs) and −7.91 ps. That is the accuracy check for a shorter run. The three 9.5 µs runs of the final pump (settle static offset note), read over their first 8 µs only, give the same settle figures (5.71, 6.14 and 3.88 µs at typical, slow and fast) and drifts of 3.47, 3.73 and 0.92 ps; the step control is unchanged, so no held-output check was needed for it.

## Not fixed

At 9.5 µs the whole bench, fits included, printed cpu_s = 2248.6 at typical, 2246.5 at slow and 2517.7 at fast (schematic, with the pump's replica change, the corners running at the same time beside other helpers' runs), two and a half to nearly three times the 900 s budget. At 8 µs, in CI's run of ffe90fc, it printed 1430.0, 1328.3 and 1426.0 s (typical, slow, fast), still over 900 s, and the whole landing came to 9771 CPU s, within 180 minutes. The bench entry keeps its 60-minute limit. The settle figure also sits on the window's edge: in the 12 µs run the error lay between −22 and −20 ps from 5 to 6 µs, so half a ps moves the figure by up to 1 µs, and the committed step control is itself about 5 ps from the tighter run in the transient. Both point to the same fix outside this bench: a static offset near zero (design review DR15) takes the figure off the window's edge, and then a shorter run would hold.
