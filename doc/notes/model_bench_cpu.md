# The model bench's CPU

The model bench runs four ngspice decks a corner: the small blocks, the tank with the impulse sensitivity (ISF), the start-up, and the drift. A landing runs it six times (three corners, and three more for the planted fault on its bandwidth row), at about 200 CPU s a run in CI. We looked for time in the tank/ISF, start and drift decks that the figures do not need.

## Where the time goes

We ran the decks of a typical run on their own with ngspice's `rusage`, beside one or two other ngspice runs. The running points' time is the tank deck's less its ac part.

| Deck part (typical) | Simulated | Timepoints | Rejected | Iterations a point | Wall s |
|---|---|---|---|---|---|
| tank: 16 ac sweeps of 3 points | | | | | 6.2 |
| tank: 11 running points, 6 ns each | 66 ns | about 9000 (6.7 to 8.2 ps) | | | 32 |
| ISF transient, 2 ps step | 66.1 ns | 33388 | 0 | 3.08 | 48.5 |
| ISF frozen points, 16 .noise | | | | | 0.8 |
| start run, 14 ps step | 150 ns | 11946 | 813 | 3.40 | 30.1 |
| drift, 5 runs of 6 ns | 30 ns | 4245 | 4 | 3.8 | 22.3 |

Each transient sits at its step limit: the ISF run takes its 66.1 ns in 2 ps steps (200 points a cycle) plus the kicks' edges, with no step rejected. Device evaluation is 73% of the ISF run and of the start run; factoring and solving take 10 to 14%. Each drift run spends 15 to 35% of its iterations in its operating point (gmin and source stepping at the far temperatures). A reset re-reads the netlist in about 0.3 s.

So the cost is the simulated time at the tool notes' step floors (200 points a cycle for the ISF, 50 for frequencies) over the lengths that the readings' rules set. Only bookkeeping came off.

## Change

- The running-tank points lose a second reset: each point reset the circuit, and the shared fit run then reset it again before its transient. 11 resets a run.
- The running-tank points, the ISF transient and the drift runs save only the vectors they read (ip and in; ip, in, qp and qn; ip, in, vddq and its current). A save has to come after the reset, since reset drops it.

None of this touches the numerics: every figure, record and the ISF wave file is bit for bit the committed bench's at every corner.

## What we tried and left

Each on the ISF deck alone at typical, refitted with the bench's own fit. The spacing and count tries held vctrl at 0.85 V, against the committed train at 0.85 V (Γ_rms 0.7724, residual 0.889 fs); the bypass try ran at the bench's vctrl, against the committed run.

| Try | ISF deck CPU | Effect on the figures | Left because |
|---|---|---|---|
| `option bypass=1` | −13% | Γ_rms 0.753 → 0.7335, ISF frequency −1.6 MHz, fit residual 2.82 → 3.14 fs | moves Γ_rms by 2.6% |
| kicks 5.382 cycles apart (same golden step of phase) | −14% | kick tail at the 0.87 bound, residual 0.889 → 10.8 fs | fails model_isf_fit's 10 fs |
| 18 kicks in place of 24 | −23% | Γ_rms 0.7724 → 0.7764, residual 0.889 → 0.515 fs | 18 is the fit's least for four harmonics; the row's text names 24 kicks |
| a shorter settling window on the running points | | the period still climbs 2.8% over cycles 1 to 9 (note "Reading the QVCO's impulse sensitivity from one kicked run") | moves the tank fit |

The start deck's length is set by its stop rule (three falling readings, the last within 30°, read every 10 ns) and the quad run's (two rates within 10%); a coarser reading grid or a looser stop moves vco_start_ns. The ISF deck already leaves out the dividers and seq_det, half of a run's time; doing the same in the tank and drift decks would change the circuit that the qvco bench's table and drift describe, so we did not. KLU was not tried: it breaks .noise and aborted oscillator decks' first steps elsewhere.

## Results

Scratch runs of this change: `signoff sim signoff/rushquadspread.toml model --corner C --out /tmp/h_model/new1_C`; the committed bench from a clean export of HEAD at /tmp/h_model/base_C. Up to three of these ngspice runs, and other work's runs, shared the machine.

| Stage CPU s, committed → this change | typical | slow | fast |
|---|---|---|---|
| small block decks | 18.6 → 18.6 | 19.8 → 20.9 | 22.3 → 22.0 |
| tank and ISF decks | 90.6 → 85.2 | 89.7 → 80.2 | 115.9 → 104.4 |
| start deck (not changed) | 39.5 → 40.2 | 88.8 → 79.2 | 29.1 → 28.0 |
| drift deck | 24.6 → 23.3 | 22.9 → 23.0 | 24.9 → 23.2 |
| cpu_s | 174.0 → 168.0 | 221.9 → 204.0 | 193.0 → 178.3 |

The tank and ISF decks lost 5 to 11 s a run (6 to 10%) and the drift deck up to 2 s: 6.7, 9.4 and 13.2 s at typical, slow and fast, 4 to 7% of the bench, about 60 s a landing. The start deck did not change and still moved by 10% at slow, which is the machine's load.

| Figure, before and after (identical) | typical | slow | fast |
|---|---|---|---|
| bandwidth, MHz | 1.18717 / 1.09954 | 1.079 / 1.07997 / 1.08048 | 1.16678 / 1.03429 |
| peaking, dB | 0.960768 / 1.09483 | 0.954321 / 0.959863 / 0.940329 | 1.08449 / 1.25123 |
| jitter, ps | 0.347575 | 0.458011 | 0.275991 |
| lock_time, µs | 18.26 | 17.89 | 17.66 |
| model_tank_check, MHz | −0.194 | −0.216 | −0.103 |
| model_tank_gain, % | −0.153 | −0.147 | 0.0623 |
| model_filter_fit, % | 2.35 | 1.68 | 3.18 |
| model_pfd_slope | 1.12 | 1.19 | 1.26 |
| model_isf_fit, fs | 2.82 | 2.51 | 3.37 |
| model_isf_gamma_rms | 0.753 | 0.7827 | 0.7327 |
| vco_start_ns | 328.4 | 1316 | 157.4 |
| tank L, nH / C0, pF / bank scale, 1/pF / fit residual, MHz | 1.8707 / 0.24127 / 0.101 / −0.456 | 1.8566 / 0.26137 / 0.127 / −0.762 | 1.8824 / 0.23145 / 0.0592 / −0.0869 |
| drift cold / hot, MHz | 16.24 / −14.91 | 32.24 / 0 | 0 / −28.59 |

Every row met at every corner before and after. The records, model_params.txt, fit.txt, start.txt, qvco_drift_at.txt and isf_wave.txt compare equal byte for byte between the two runs of each corner.

A cut of 40% is out of reach without moving figures or changing the decks' circuits: the time is device evaluation over the simulated spans above.

Not run: the loop bench (model_decks.sh did not change) and the qvco benches (their drift decks save as before, since only qvco_drift_at sets drift_save).
