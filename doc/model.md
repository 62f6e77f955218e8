# Model

The C++ model is an event-driven phase-domain model of the loop, closed around the Verilated
pll_ctrl. It carries cold start, band search, spread, drift and the loop's step response, and it
gives the loop's bandwidth, peaking and jitter from the linear equations at the lock points that
the logic can reach. Its parameters come from one text file a corner, which the model bench writes
from its block decks. `build/model/rqs_model` (`make model`) runs it.

## Time domain

Events are the reference edges (rise and fall), the PFD's input edges, the end of the PFD's reset,
the window check, the VCO edge that completes a divider count, the divider's output edges and the
oscillator's start. Between two events the pump current u is constant, and we integrate the filter
and the VCO phase exactly.

The filter is the third-order passive network of the architecture's Blocks: the pump drives node
in, which carries C2 to ground, R1 and C1 in series to ground, and R3 on to vctrl with C3 (C3 holds
the varactors' load). With x = (v1, v_in, v_ctrl) and w the integral of v_ctrl,

    C1 dv1/dt     = (v_in - v1) / R1
    C2 dv_in/dt   = u - (v_in - v1) / R1 - (v_in - v_ctrl) / R3
    C3 dv_ctrl/dt = (v_in - v_ctrl) / R3
    dw/dt         = v_ctrl

so (x, u, w) after a step h is exp(M h) applied to (x, u, 0), by scaling and squaring. The
filter's R and C are read from the filter table at v_ctrl at the start of each step, which is how
C1's fall at low vctrl enters. The pump node stops at 0 V and vdd.

The VCO frequency is the band's tuning curve, linear between tuning points and held at the end
points outside them. Over each step we linearise it at the start, f(v) = f(v0) + K (v - v0) with K
the slope of the segment at v0, so the phase gained is (f(v0) - K v0 + f_drift) h + K w(h). The
VCO edge that completes a count is found by Newton's method on that phase, which rises
monotonically over the step.

| Block | Behaviour |
|---|---|
| PFD | tristate: an edge sets its flip-flop, both set clear after pfd_reset_s; pfd_offset_s acts as a late divider edge (or an early one when negative) |
| win | set when up or dn has been high alone for win_threshold_s, cleared by clr's rising edge; a flip-flop still set alone sets it again 0.45 ns later, when the PFD's self-timed clear is over |
| pump | icp_up_a and icp_dn_a of cp_code while up and dn are high; no current while cp_en is low or cp_preset is high |
| preset | the pump node is tied to preset_v[preset_sel], and C1 and C3 follow through R1 and R3 (R1 C1 is 1.3 to 1.5 µs) |
| vc_low, vc_high | vctrl below and above vc_window_v |
| oscillator | starts vco_start_s after bias_en rises and stops when bias_en falls; q_leads is a fresh random bit at every clock edge until the oscillator runs, then one of the two orders, drawn at the start (seeded generator) |
| divider | counts 16 + ratio[3:0] VCO edges; its output edge comes mmd_delay_s after the last one; the ratio that the logic gives after output edge j counts the cycle that starts at edge j + 1 |
| clk_div | rises at the divider output edge and falls half a divider period later |

The logic is evaluated at every edge of clk_ref and clk_div, after the analog side has reached
that time. A register write is put on the port at a falling clk_ref edge and taken at the next
rising edge. Without the logic, the loop runs with fixed controls and an ideal divider of
fvco / fref, which is the divider that the loop bench's correction leaves once the MASH's known
phase is taken out.

We do not model the preset path's resistance (0.2 to 0.3 kΩ at the gain presets, which reads the
count difference about 1% short; "Bias and vctrl presets", Gain presets), the pump's current change near its compliance
limits, C1's dependence on its own voltage (the table is read at vctrl), or the divider's and
buffers' noise.

## Loop equations

At a lock point we take Kvco as the local slope of the tuning curve, Icp as the mean of up and dn
at the code, the filter at the lock point's vctrl, and N = fvco / fref. The PFD's sampling is
ignored.

    Z(s) = Z_in(s) / (1 + s R3 C3),  1 / Z_in = s C2 + 1 / (R1 + 1 / (s C1)) + s C3 / (1 + s R3 C3)
    G(s) = Icp Kvco Z(s) / (N s)
    T(s) = G / (1 + G)

bw_mhz is the highest frequency at which |T|² = 1/2, and peaking_db is the largest 20 log10 |T|.
We also print the crossover (|G| = 1) and the phase margin.

The judged points are the band centre (the band whose f at vmid is nearest the spread's centre,
2.49375 GHz, a tie to the lower frequency, locked at 2.49375 GHz) and the lowest and highest
Icp Kvco among the lock candidates: every band and vctrl that puts the output between 2.4875 and
2.5 GHz with vctrl inside vc_window_v, with every pump code that the logic can pick for that band.
The logic picks the code from the count difference between its two Kvco presets over 160
reference cycles, as the logic's package has it. Each count can gain or lose an edge with the
phase at which its window opens, and the floors turn on the band's absolute frequency, so every
whole number less than 2 counts from the true difference is taken. `rqs_model loop` also judges
each candidate on its own and prints the narrowest and widest bandwidth and the highest peaking
(any_count_bw_mhz, any_count_peaking_db), since peaking need not follow Icp Kvco.

## Jitter

Each source is shaped by the closed loop and integrated from 10 kHz to 20 MHz, at the band centre
with spread off (25 fref). The spectra are one-sided phase spectra at the output, in rad²/Hz.

| Source | Spectrum |
|---|---|
| VCO | 2 L(f0) (f0 / f)² (1 + fc / f) \|1 - T\|² |
| pump | i_n² d (1 + fc / f) (2π / Icp)² N² \|T\|², with d = pfd_reset_s fref the share of a cycle that the pump is on |
| filter resistors | 4kT (R1 \|Z / (R1 + 1/sC1)\|² + R3 \|1 / (1 + s C3 (R3 + Z_p))\|²) (Kvco / f)² \|1 - T\|², Z_p the pump node's impedance without R3 |
| reference | 2 (L1 (10 kHz / f)² + L_floor) N² \|T\|², the close-in part falling 20 dB a decade onto the floor |

The jitter is the root of the summed integrals over 2π fvco. It is an estimate from the
oscillator's impulse sensitivity and the devices' .noise, never from a noiseless transient.
`--spectrum FILE` writes L(f) of each source and of the total in dBc/Hz for a plot.

## Parameter file

One `key = value [value ...]` a line, `#` starts a comment, units in the key's suffix. A missing,
repeated, unknown or unparsable key, a wrong count of values, a tuning curve that does not rise,
or half of an optional group stops the model with a message and a non-zero exit. Numbers are plain
decimals (no hex, nan or inf).

| Key | Values |
|---|---|
| corner | free text |
| fref_hz, temp_c, vdd_v | one each |
| band_count | 1 to 16 |
| tune_vctrl_v | K tuning points, rising |
| tune_band_B_hz | K frequencies, rising, for every band B from 0 to band_count - 1 |
| vco_start_s | bias and QVCO from enable to quadrature within 1° |
| drift_cold_hz, drift_hot_hz | optional, together: f change at a fixed band and vctrl from the corner to -40 °C and 1.89 V, and to 125 °C and 1.71 V |
| icp_up_a, icp_dn_a | four currents into the filter, codes 0 to 3 |
| preset_v | vmid, low and high Kvco presets |
| vc_window_v | low and high edges of the lock window |
| pfd_reset_s, pfd_offset_s, win_threshold_s, mmd_delay_s | one each |
| filter_vctrl_v | F points, rising |
| filter_r1_ohm, filter_c1_f, filter_c2_f, filter_r3_ohm, filter_c3_f | F values each; C2, R3 and C3 may be 0 in the loop equations, never in a time-domain run |
| vco_pn_offset_hz, vco_pn_dbc_hz, vco_flicker_corner_hz, cp_noise_a2_hz, cp_flicker_corner_hz, ref_pn_dbc_hz | optional, all six together; ref_pn_dbc_hz holds the level at 10 kHz and the floor |

### Step file

The loop bench runs the step alone and measures only what a step reads, so it writes a step file:
`scope = step` and a subset of the keys above, with no other key allowed.

| Key | Values |
|---|---|
| scope | step |
| corner, fref_hz, temp_c, vdd_v | as above |
| tune_vctrl_v | K tuning points, rising |
| tune_band_B_hz | K frequencies, rising, for each band B that was measured (at least one); no band_count |
| icp_code | the pump code that was measured, 0 to 3 |
| icp_up_a, icp_dn_a | one current each, at icp_code |
| pfd_reset_s, pfd_offset_s, win_threshold_s, mmd_delay_s | as above |
| filter_vctrl_v and the five filter keys | as above, one point or more |

Only `step` and `check` read a step file; every other command stops with a message. A band or
code that the file does not hold stops the step. Its defaults are the file's one band and
icp_code, since a step file has no search or code choice. `rqs_fit step RECORDS OUT` writes it
from the loop bench's records.

The band's curve in a step file is the QVCO fit's rows, or, when the records hold the step deck's
three windows (`mb kvco_step`), the deck's two points 60 mV either side of the start. The rows come
from fresh operating points; over the judged cycles the varactors' gates follow vctrl in part, and
the oscillator's gain is 0.77 to 0.85 of the rows' (note "Model agreement with the transistor loop").
The time-domain model has no state for that following; it takes the gain of whichever curve the
file gives, and holds f outside its points.

tests/cases/model/ holds three synthetic files (typical-, slow- and fast-like) and a synthetic step
file (band 9 and code 1 of the typical one), written for the logic bench and the tests and labelled
as such in their first line. They are not measurements.

## Commands

Each command prints `name = number` lines, and comment lines that start with `#`.

| Command | Prints |
|---|---|
| `check PARAMS` | `bands` (the bands the file holds) |
| `loop PARAMS [--code C]` | bw_mhz, peaking_db, crossover_mhz, phase_margin_deg at the band centre, the low-gain and the high-gain point, in that order |
| `jitter PARAMS [--code C] [--spectrum FILE]` | jitter_vco_ps, jitter_pump_ps, jitter_resistors_ps, jitter_reference_ps, jitter_ps |
| `step PARAMS [--step-ps PS] [--cycles N] [--band B] [--fvco HZ] [--code C]` | correction_ps_1 to correction_ps_N; reads a whole or a step file |
| `coldstart PARAMS [--limit-us US] [--seed S] [--trace FILE]` | lock_time_us, band, code, swap, q_leads, order_ok (swap equal to q_leads); exits 1 without lock; the trace has a line a reference cycle (t_us, vctrl_v, f_ghz, band, code, locked), which `make plot-coldstart` draws |
| `drift PARAMS [--leg-us US] [--seed S]` | drift_held, drift_unlocks, drift_vctrl_min_v, drift_vctrl_max_v |

step starts the loop in lock at fvco (25 fref unless given) in the band (the search's band unless
given) with the divider's edge late by the step, and prints the correction after each cycle, the
step less the divider edge's error, as the loop bench defines it. coldstart holds reset for 100 ns,
releases it and runs until locked, and the lock time counts from the release. drift cold-starts,
turns spread on, runs one triangle, then moves the oscillator linearly to the cold end of the range
over one leg (100 µs) and on to the hot end over the next; drift_held is 1 when the logic stays
locked at the same band throughout.

## Logic bench

`bash benches/logic.sh` builds build/model/logic_bench, runs it on the synthetic files and prints
`failures = N`, then runs the logic's Icarus reset test (`make test-logic-reset`) and prints its
`reset_unknowns`. It exits non-zero when either can't run. The bench's cases:

| Case | Checks |
|---|---|
| cold start at typical, slow and fast, and at typical with another seed | lock within 20 µs, swap equal to q_leads, lock held 8 µs, error under 20 ps after that, vctrl inside the window, status reads locked with the chosen band; both quadrature orders met over the four starts |
| bank 500 MHz high, bank 500 MHz low, oscillator that never starts, pump of 1 nA | cal_fail within 100 µs, never locked, cal_fail held, status reads cal_fail |
| spread off at the bottom and in the middle of the ramp (design review DR6) | locked throughout, every ratio 25 once the write takes effect, error under 0.5 ns from then on |
| spread on for three triangles at each corner (DR2, DR5) | locked throughout, vctrl inside 0.4 to 1.3 V |
| divider edge held 3 ns late and 3 ns early at the PFD, pump held off | unlock within 10 cycles, search again and relock, loss counted in status |
| oscillator 80 MHz low, past its band | unlock, relock in a higher-frequency band, settled lock |
| registers | enable and ratio 25 after reset; ratio, frac, spread, manual band and manual code read back as written; an unused address reads 0; the status locked bit follows the port |
| drift over -40 to 125 °C at each corner (DR16) | lock held at a fixed band, vctrl inside 0.4 to 1.3 V |

## Results

All figures below are from the model on the synthetic parameter files, not on any measured corner,
and were run on this tree.

| Run | typical | slow | fast |
|---|---|---|---|
| loop, bw_mhz (centre / low gain / high gain) | 1.007 / 1.007 / 1.182 | 1.034 / 1.033 / 1.209 | 0.969 / 0.721 / 1.384 |
| loop, peaking_db (same points) | 1.04 / 1.04 / 0.95 | 1.05 / 1.04 / 0.96 | 1.05 / 1.30 / 0.90 |
| loop, any_count_bw_mhz (narrowest / widest) | 1.007 / 1.182 | 1.033 / 1.209 | 0.721 / 1.384 |
| loop, any_count_peaking_db | 1.04 | 1.04 | 1.30 |
| jitter, jitter_ps | 0.36 | 0.45 | 0.33 |
| coldstart, lock_time_us | 15.95 | 17.97 | 17.69 |
| drift, drift_held | 1 | 1 | 1 |
| step at 500 ps, correction after 10 cycles | 119 ps | | |

Every candidate at typical and slow reads 4 to 7 counts and takes 100 µA. The synthetic fast file's
band 11 spans over 6 counts, so a reading of 8 can take 75 µA there, which gives the low-gain point.
The logic bench passes its 86 checks. With the pump of 1 nA the loop slips
7 MHz off; it passes the detector's 64 samples but not the 224 that locked needs, so it ends in
cal_fail without raising locked (the note "Lock declared on a loop that is 7 MHz off").

## Tests

| Target | What runs |
|---|---|
| test-model | parser (every kind of bad file), tables, the second-order loop against its closed forms within 1%, twice the pump, the filter's impedance, lock points with unequal bands in both orders, jitter against the free-running VCO's integral, the time-domain loop's \|T\| and phase at 0.3, 1 and 2 times the bandwidth against the equations within 3% and 5°, the step's sign and symmetry, the PFD window, preset and start |
| test-model-swapped-pump | the loop built with up and dn swapped at the pump (a test-only compile of the model) must run away past the window from a 500 ps step |
| test-model-cli | the program's figures, and its exit on a garbled, incomplete or missing file and on bad options |
| test-logic-bench | benches/logic.sh, which must print failures = 0 and reset_unknowns = 0 |
