# Mismatch samples that settle slower than their fixed run

The qvco_mismatch bench ran 48 ns from the quadrature kick and took the error from three 12 ns windows (Aitken, as the qvco_coupling bench does). Seed 1 read -17.4°; seed 2 was still moving by 0.33° a window at 48 ns and the bench failed it, since steps that shrink by less than 20% a window are not trusted to extrapolate.

Cause: a sample's phase settles with its own time constant, not the 21 ns of the matched coupling bench. Runs of 132 to 144 ns at typical (7 ps step, 4-cycle readings every 12 ns) gave about 42 ns for seed 1 (steps shrinking to 0.75 of the one before every 12 ns) and 65 to 80 ns for seed 2 (0.8 to 0.95). Seed 2 also carries a second, slower part: its Aitken estimate from three 24 ns windows moved from 2.80° (windows ending at 96 ns) to 2.66° (120 ns) and 2.55° (132 ns).

Fix: the run goes on in 24 ns segments (benches/qvco_track.sh) and reads Q's mean lag over 16 cycles at each segment's end. It stops once two successive Aitken estimates of the final lag agree within 0.3°, at 72 ns at the earliest and 144 ns at the latest; the error is then taken from the last three 24 ns segments as before. A 24 ns window shrinks a 75 ns settling to 0.73 a window, within the 0.8 that the extrapolation accepts. The stop rule's own tests (tests/qvco/test_track.sh) run it on behavioural waves of known course.

What it costs in accuracy, from the 7 ps runs above, read with 24 ns windows ending at each time:

| Sample | 72 ns | 96 ns | 120 ns | 132 ns | 144 ns |
|---|---|---|---|---|---|
| seed 1, quad_error_deg | -17.08 | -16.51 | -16.78 | -16.86 | -16.93 |
| seed 2, quad_error_deg | | 2.80 | 2.66 | 2.55 | |

So a sample's figure is good to about 0.5°, against a spread near 10° a sigma.

A coarser step does not hold. Seed 1 with a 14 ps maximum step (same rule, 144 ns) read 16-cycle lags of 86.5°, 79.3°, 76.7°, 76.2°, 75.9° and 75.6° every 24 ns against 85.4°, 79.8°, 76.9°, 75.2°, 74.3° and 73.8° at 7 ps, 1.8° apart at the end and still parting, and its last three windows (-13.69°, -14.03°, -14.32°) shrank by 0.81, so the bench failed it; the phase between the cores depends on the 2f currents at the tails, which a 14 ps step resolves with 14 points a cycle. The step stays at 7 ps.

## The 20 samples

Schematic, typical, seeds 1 to 20 (`signoff sim` with 20 samples through a scratch configuration). Each sample's own fit chose band 6 or 7 at 0.72 to 0.98 V for 2.5 GHz; seq_det read q_leads 0 in every sample, matching Q's lag.

| Seed | quad_error_deg | run | cpu_s | Seed | quad_error_deg | run | cpu_s |
|---|---|---|---|---|---|---|---|
| 1 | -16.88 | 144 ns | 182 | 11 | -10.69 | 96 ns | 117 |
| 2 | 2.87 | 96 ns | 128 | 12 | -6.81 | 96 ns | 115 |
| 3 | -22.91 | 144 ns | 168 | 13 | 13.79 | 96 ns | 107 |
| 4 | -14.19 | 96 ns | 145 | 14 | 4.52 | 96 ns | 105 |
| 5 | 2.50 | 72 ns | 133 | 15 | 5.98 | 96 ns | 140 |
| 6 | 14.92 | 96 ns | 154 | 16 | -27.53 | 144 ns | 171 |
| 7 | 7.47 | 96 ns | 162 | 17 | 4.93 | 96 ns | 122 |
| 8 | -0.95 | 72 ns | 130 | 18 | -0.07 | 96 ns | 161 |
| 9 | 21.69 | 144 ns | 210 | 19 | -6.30 | 96 ns | 164 |
| 10 | -11.17 | 96 ns | 120 | 20 | 8.63 | 96 ns | 135 |

Mean -1.51°, sigma 12.9° (n - 1), so mean ± 3 sigma is -40.2° to +37.2° against the row's ±3°. The budget of the qvco_coupling_recycling note put 3 sigma near 29°; the samples read 39°. 2869 CPU s for the 20, 143 s a sample on average.

Seed 18 first stopped at 72 ns, the earliest the rule then allowed, and failed: its first window began at 0 ns, inside the kick, where Q had no rising edge in an I cycle. The earliest stop is now 96 ns, so the first window starts at 24 ns. Seeds 5 and 8 stopped at 72 ns before that change and read without fault; their figures stand. Seed 20's run broke when the bench file was edited under it. Seeds 18 and 20 were run again by hand with their own signoff headers (same seed), with the bench as it now stands.

Not met: 2 CPU minutes a sample. With the fit (about 25 s) a sample takes 128 s when it stops at 96 ns and 165 to 185 s at 144 ns.
