# The qvco bench overran its CPU budget

The first qvco bench ran 16 bands at three control voltages, 13 ns each, and timed out at 15 minutes at typical (about 18 s a point). The budget is 8 minutes a corner (architecture, Budgets).

We timed 5 ns of one point (typical, band 8, 0.85 V) with parts of the load removed:

| Deck | CPU |
|---|---|
| whole bench circuit, qvco still on res_xhigh_po | 11.7 s |
| same, every res_xhigh_po replaced by a plain resistor | 4.7 s |
| whole bench circuit, qvco on res_high_po | 11.5 s |
| without seq_det | 7.8 s |
| without both cml_buf and their serializer loads | 8.3 s |
| without both cml_tap, their divider inputs and seq_det | 6.8 s |
| qvco and coils alone | 2.8 s |
| qvco alone with its 12 varactors as fixed capacitors | 1.6 s |

Cause: res_xhigh_po's body is a behavioural resistor whose value is an expression of its own voltage, and each instance costs about as much as a large transistor. The bench holds 34 of them in cml_buf, cml_tap, seq_det and cml_div23. The kit varactor is a behavioural charge and costs about as much again.

Fix so far: qvco uses res_high_po, the tuning points are 6 ns long (read from 3 ns) with a step of 50 points a cycle at each band's fast-corner frequency, and the start-up run is a bench of its own. The 34 bias resistors of the load cells are now res_high_po of the same resistance as well (the note on the CML bias resistors has the values). The qvco bench, run once at each corner before and after that change, on one core each (cpu_s of the bench, schematic):

| Bench | typical | slow | fast |
|---|---|---|---|
| qvco, load cells on res_xhigh_po | 525 s | 676 s | 871 s |
| qvco, load cells on res_high_po | 439 s | 535 s | 631 s |
| qvco_start (450 ns), the earlier run on res_xhigh_po | 1173 s | not run | not run |

Typical is now within the 8 minutes; slow (8.9 minutes) and fast (10.5 minutes) are still over it, though under the 15 minutes that no bench may pass. band_low, band_high and band_overlap moved by under 0.05% at every corner.

The gain is 16% to 28%, not the half that the profile above suggested. The machine ran six to eight other ngspice processes during these runs, and one 6 ns point (band 8, 0.85 V, typical) repeated three times read 7.2 to 10.2 s on res_high_po and 10.5 to 14.4 s on res_xhigh_po, so each figure here can move by about 20% from run to run. Device evaluation is about 70% of that point's time. One run of the qvco with its coils alone took 2.3 s; runs with single load cells removed gave figures too scattered to rank them.

Not fixed: qvco at slow and fast. Most of the point's time is now in the load cells, which hold only transistors, MIMs and linear kit resistors. qvco_start has not been run since the change.

## The shared QVCO fit

The settle, loop and pfdcp benches run the shared QVCO fit at each corner, and the model bench runs eleven of its 6 ns points; together about 1450 CPU s of a landing. Each point is a 6 ns run from its own operating point, read from 3 ns at 50 points a cycle (about 860 steps and 3.8 Newton iterations a step); the operating point and the reset cost about 0.6 s of a point's 8 s on an idle core, and device evaluation is three quarters of the rest.

The fit ran a binary search over the 16 bands at 0.85 V (four points at every corner), the tuning rows at 0.4 and 1.3 V and the two 50 mV grid rows around the crossing (three at fast), and one more 6 ns point at the crossing for a varactor charge (varactor_charge_c) that no bench reads. The loop bench's settled run (39 ns at the crossing) comes on top, about as much again as the rest.

We changed two things, neither of which moves a reading:

- The band search starts at band 7 and steps by its offset over about 30 MHz a band, then between the nearest bands on either side of the target, until it holds the band just above the target and the one below it. It keeps the nearer as before, so it ends on the same band after two or three points in place of four.
- The charge point is gone, with its line in the fit file.

Every point still starts from reset, so each reads as before to the last digit. The loop bench's fit (settled, 2491.08 MHz) at each corner, against the committed fit's own runs (rq-me-g-loop runs of the tree of b41913e; the fit has not changed since):

| Loop bench fit, schematic | typical | slow | fast |
|---|---|---|---|
| 6 ns points, committed fit | 9 (bands 7, 3, 5, 6) | 9 (bands 7, 3, 5, 6) | 10 (bands 7, 11, 9, 8) |
| 6 ns points, this fit | 6 (bands 7, 6) | 7 (bands 7, 5, 6) | 8 (bands 7, 8, 9) |
| band, tune rows, vctrl_v, kvco_hz_per_v, cvar_f, f_settled_hz, varactor_charge_settled_c, fit_node lines | the same | the same | the same |

The two decks of typical, run side by side beside nine to eleven other ngspice runs, took 145.7 CPU s (committed) and 113.9 s (this fit), 22% less. The fits without the settled run (settle and pfdcp benches, 2.5 GHz) run the same search and should save the same two to four points, which we did not time apart; the settle bench's two fit decks took 45.7 CPU s at typical in this change's run (32.9 s of it the QVCO fit), against 89 to 108 s before on a busier machine (note "Settle bench CPU time").

Tried and not kept: KLU in the fit deck read the same frequency to 7 digits (band 7, 0.85 V, typical) in 14.8 against 16.3 CPU s a point, a gain under the machine's own scatter, and the fast corner's operating points have more than one solution (note "At fast, a QVCO point depends on the run before it"), so the solver was left as it is.

## The tuning runs end at 4.5 ns

The qvco bench took 227, 193 and 202 CPU s at fast, slow and typical in CI's last run. We profiled one point on the bench circuit (typical, band 8, 0.85 V, one ngspice process). The `reset` before each run re-reads the deck in 0.23 s, and the operating point takes 0.28 s (about 0.6 s at fast, where dynamic gmin stepping fails and true gmin stepping finds the point). The 6 ns transient takes about 2.8 s at 3.8 Newton iterations a step. The step is fixed by the tool notes' 50 points a cycle, so the run length is what can go.

From 3 ns on, the period changes by about 1e-4 of itself each cycle, and the reading drifts slowly towards the settled frequency (settle_offset_mhz). We read every tuning point of CI's runs at all three corners over shorter windows, cutting the 6 ns waveforms at the new end. This is the same run as a shorter transient, since the step is set by the maximum step and not by the stop time:

| Window | largest change of one point | band_low | band_high | band_overlap |
|---|---|---|---|---|
| 3 to 5 ns | 0.25 MHz | 0.23 MHz | 0.22 MHz | 0.0004 |
| 3 to 4.5 ns | 0.75 MHz | 0.75 MHz | 0.41 MHz | 0.0003 |
| 2.5 to 4.5 ns | 1.4 MHz | not taken | | |
| 2 to 4 ns | 3.2 MHz | not taken | | |

Change: the tuning runs and the two gain runs end at 4.5 ns and are still read from 3 ns. The runs save only the vectors that the bench reads (ip and in; the quadrature run also the buffer outputs, q_leads and the supply current); this moves no reading. The bench now prints its CPU after each deck. The step, the start from reset, the kick and the 30 ns quadrature run are unchanged.

Scratch runs of this change and of the committed bench, schematic with the extracted CML 2/3 cell, two or three runs at once:

| Figure | fast before | fast after | slow before | slow after | typical before | typical after |
|---|---|---|---|---|---|---|
| band_low, f_low_ghz | 2.303098 | 2.302978 | 2.173121 | 2.173868 | 2.235946 | 2.236093 |
| band_high, f_high_ghz | 2.817733 | 2.818145 | 2.739570 | 2.739867 | 2.780821 | 2.781150 |
| band_overlap | 0.691358 | 0.691564 | 0.606020 | 0.606334 | 0.661437 | 0.661661 |
| band_step_max_mhz | 34.784 | 34.815 | 41.748 | 41.805 | 38.346 | 38.364 |
| band_margin_mhz | -8.427 | -8.367 | -12.084 | -12.143 | -8.134 | -8.219 |
| quad_band | 8 | 8 | 5 | 5 | 6 | 6 |
| kvco_min_mhz_v | 70.93 | 71.08 | 80.84 | 80.82 | 85.04 | 85.34 |
| kvco_max_mhz_v | 112.7 | 112.9 | 109.8 | 109.9 | 116.1 | 116.3 |
| settle_offset_mhz | 1.827 | 1.831 | 0.943 | 0.729 | 1.447 | 1.351 |
| qvco_power_mw, cvar_pf, q_leads, quad_error_deg | | the same | | the same | | the same |
| CPU after the tuning deck | 181.2 s | 141.6 s | 153.9 s | 115.1 s | 167.0 s | 122.9 s |
| cpu_s | 208.1 s | 165.7 s | 176.6 s | 136.7 s | 189.9 s | 144.7 s |

All three rows keep their status at every corner. Each band figure matches the reading of CI's waveform cut at 4.5 ns to the last digit. settle_offset_mhz moves by as much as the table's reading at the chosen band, since it is the settled frequency less that reading. The bench takes 20% to 24% less CPU, short of the 40% we aimed at.

Tried and not kept:

- Device bypass (`option bypass=1`) took 17% off the transient at typical and moved the frequencies by under 0.1 MHz, but at fast the operating point with bypass has the bias mirrors off (ibq at 0.02 V against 0.83 V), and bands 2 to 15 read 34 to 53 MHz low: band_overlap fell to 0.216 and missed its limit. An `op` without bypass before the transient did not help, since the transient's own operating point searched again and found the same false point. Turning bypass on at 0.3 ns and resuming stopped with "Too many iterations without convergence".
- KLU read band 8 at three voltages to the last digit in about 9% less time. We did not take it, since its first step aborts on a varactor's cosh in some tuning runs (note "The loop bench's first step aborted at fast with KLU").
- `option noopiter` changed neither the CPU nor the readings.
- Saving only the read vectors alone took about 2% off a point.

Not done: a step set by each point's own frequency at fast in place of the band's upper estimate (3.0 GHz less 35 MHz a band, 4% to 7% above the fast readings). The step would fall by about 5%, but the trapezoidal rule's frequency error, which grows with the square of the step, would lower the readings by up to 0.6 MHz. The bench would also need a check that no point is read at fewer than 50 points a cycle.
