# rushquadspread

rushquadspread is a 2.5 GHz spread-spectrum fractional-N charge-pump PLL in SKY130 that clocks a
half-rate 5 Gb/s transmitter with four quadrature phases. A 100 MHz reference is multiplied by 25,
and a 31.5 kHz triangle can spread the output down by 0.5%. The oscillator is a superharmonic-coupled
quadrature LC VCO with current recycling: each core's PMOS coupling device draws its current from
that core's centre tap into its own tail and takes the other core's tail on its gate, so the two
cores are pulled apart at twice the output frequency and the coupling current is switched back
through the tank. The coupling gates are AC coupled and held at vss, since at the tail's DC level
the device is too slow at 5 GHz (doc/notes/qvco_coupling_recycling.md). Each core tunes with three
linearised varactor groups and a 4-bit switched MIM bank. A MASH 1-1-1 dithers a divider of four
2/3 cells (one CML, three TSPC), and a tristate PFD drives a current-steering pump into a
third-order passive filter. The control logic brings the loop up from reset: it waits for the
oscillator, reads the quadrature order, searches the band, measures the band's gain to set the
pump code, closes the loop, and checks vctrl against a window once locked. Everything runs from
1.8 V ± 5% over -40 to 125 °C.

```
 ref ─► PFD ─up/dn─► CP ─icp─► LF ─vctrl─► QVCO (core I ⇄ core Q) ─► CML buffers ─► clk_i_p/n, clk_q_p/n
         ▲  win              ▲ preset    │  ▲ band[3:0]   │ I tap      Q tap (dummy) ─► seq_det ─► q_leads
         │                   │           ▼  │             ▼
         │                   │   vctrl window ─► vc_low, vc_high
         └──── fdiv ◄── MMD: CML 2/3 [drawn] ► CML-to-CMOS ► 3 × TSPC 2/3 ◄── ratio[3:0] ◄── MASH + spread
 logic (pll_ctrl on clk_ref and clk_div): sequencer, band search, gain count, MASH, lock detect, registers
 bias: beta multiplier with start-up, one 20 µA output a receiver, vmid and two gain presets for vctrl
```

## Results

The table holds the figures of CI's run of cbc85f2 (this change, on a clean clone) for every row
that sign-off judges, and, where named, of runs outside sign-off on earlier trees whose circuits and benches
this change leaves as they were for that row. "Schematic" means the transistor netlists of
circuits/ with junction areas and estimated wire loads, with one exception: every bench that holds
the CML 2/3 cell (qvco, settle, loop, pfdcp, model, mmd_ratio) simulates its extracted layout
(capacitance only), from CI's run of cbc85f2 on. The runs outside sign-off named below used the
schematic cell. The model's rows come from the model bench, which measures every block at its
corner and runs the C++ model on the result. CI's own run of every bench at every corner is the
one that judges, and its values are in build/signoff/rushquadspread/.

| Row | Limit | typical / slow / fast | Run | Source |
|---|---|---|---|---|
| band_low | ≤ 2.45 GHz | 2.236 / 2.173 / 2.303 GHz | qvco, CI's run of cbc85f2 | schematic |
| band_high | ≥ 2.56 GHz | 2.781 / 2.740 / 2.818 GHz | qvco, CI's run of cbc85f2 | schematic |
| band_overlap | ≥ 0.3334 | 0.661 / 0.606 / 0.691 | qvco, CI's run of cbc85f2 | schematic |
| quadrature_error | ≤ 3° at 3σ | mean -1.5°, 3σ 38.7° (not met; five couplings recorded, the strongest 11.7° and not landed) | qvco_mismatch, typical, 20 samples, outside sign-off, tree of f480d35 | schematic, with the schematic CML 2/3 cell |
| bandwidth | 0.7 to 1.4 MHz | 1.10 to 1.19 / 1.08 / 1.03 to 1.17 MHz | model (band centre and both worst lock points), CI's run of cbc85f2 | model |
| peaking | ≤ 1.5 dB | 1.09 / 0.96 / 1.25 dB (worst) | model, CI's run of cbc85f2 | model |
| jitter | ≤ 2 ps (slow) | 0.35 / 0.46 / 0.28 ps | model, CI's run of cbc85f2; an estimate from the QVCO's simulated impulse sensitivity and .noise of the QVCO and pump | model |
| lock_time | ≤ 20 µs | 18.3 / 17.9 / 17.7 µs | model, CI's run of cbc85f2: cold start through the Verilated logic with its 224-sample lock qualification, the bench's own bound on the oscillator start (0.33 / 1.32 / 0.16 µs) and its measured gain presets and vctrl window | model |
| reference_spur | ≤ -45 dBc | -99.7 / -96.7 / -98.5 dBc | pfdcp, settled at 0.4, 0.85 and 1.3 V with 5% mismatch, CI's run of cbc85f2 | schematic |
| power | ≤ 50 mW (typical) | 42.7 mW (40.3 slow, 46.6 fast; logic not included) | loop, CI's run of cbc85f2 | schematic |
| lock_typical, lock_corners | 1 | 1 / 0 / 0: every count right, first charges of 48.9, 41.0 and 63.4 fC opposing the step and corrections of 99.1, 73.3 and 76.1 ps; the drift share is 7.26%, 22.0% and 18.5% against 10% | loop, CI's run of cbc85f2 (12 ps step; KLU, and the default solver at fast after KLU's first step aborted) | schematic |
| model_agreement | ≤ 20% | 7.5 / 24.7 / 31.5 % (not met at slow and fast) | loop, CI's run of cbc85f2, the model run on the bench's own step with the band's gain from a stepped-vctrl deck at the loop's step and vctrl | model against schematic |
| settle_time | ≤ 6 µs | 4.72 / 5.51 / 3.61 µs | settle, CI's run of cbc85f2 (1 ns step limit, KLU, stopped once 200 cycles lie within 20 ps) | schematic PFD, pump, filter and bias; oscillator and MMD behavioural, fitted by the bench's own decks |
| settle_drift | ≤ 10 ps | 5.51 / 4.53 / 8.77 ps | settle, CI's run of cbc85f2 | as above |
| logic_bench | 0 failures | 0 of 86 checks | logic, CI's run of cbc85f2, around the model on synthetic parameter files | model and RTL |
| logic_reset | 0 | 0 unknown outputs | logic (Icarus), CI's run of cbc85f2 | RTL |
| cml_div23_fmax | ≥ 3.2 GHz | 6.02 / 5.10 / 7.68 GHz (7.92 / 6.18 / 8.24 on the schematic) | cml_div23_fmax of signoff/cml_div23.toml, CI's run of cbc85f2 (schematic: this change's runs) | extracted layout |
| flow_setup, flow_hold, flow_route | | not built | | |

Rows of the design review kept beside the specification's:

| Row | Limit | typical / slow / fast | Run |
|---|---|---|---|
| margin_with_drift (DR16) | ≥ 0 MHz | -37.5 / -61.9 / -46.2 MHz (not met) | the drift step now in qvco_drift, outside sign-off, tree of f480d35 |
| cp_offset_0p4 / 0p85 / 1p3 (DR15) | ±0.3 fC | +0.92 / -0.04 / +0.05; +1.14 / +0.26 / +0.43; +1.12 / +0.03 / -1.35 fC | cp_offset, outside sign-off, tree of f480d35 |
| loop_drift_share (DR23) | ≤ 10% | 7.26 / 22.0 / 18.5 % (not met at slow and fast) | loop, CI's run of cbc85f2 |
| coupling, degrees per fF (DR14) | plan: about 1 | 4.8 / 17.1 / 2.5 (five couplings recorded in the coupling note) | qvco_coupling, outside sign-off, tree of f480d35 |
| qvco_start_time (DR21) | ≤ 1.5 µs | 0.22 / 0.98 / 0.12 µs, the worst from near in phase; seq_det read the reached order in all nine starts | qvco_start, outside sign-off, tree of f480d35 |
| vctrl window thresholds | 0.55 to 0.65, 1.03 to 1.17 V | 0.599 / 0.569 / 0.630 V and 1.101 / 1.046 / 1.156 V, the centres of each flag's two thresholds | vc_window_tb, CI's run of cbc85f2 |
| corner crossings (DR22) | each row as at the locked corners | bands met; at slow and -40 °C quadrature is not stable (19.3° off with no mismatch), the pump's dn current falls by a third at 1.3 V, and the loop does not lock; the loop does not lock at fast, 125 °C and 1.71 V either (note "Slow and cold: the QVCO leaves quadrature and the pump loses its dn current") | qvco, qvco_start, qvco_mismatch (3 seeds), cp_tb, cp_offset, loop, once outside CI on the tree of 7bbbcb4, with the schematic CML 2/3 cell |

Other figures of the blocks, on the schematic unless the row says otherwise:

| Block | Figure | typical | slow | fast | Run |
|---|---|---|---|---|---|
| bias | output current | 19.9 µA | 20.0 µA | 20.6 µA | bias_dc |
| bias | power | 0.80 mW | 0.76 mW | 0.86 mW | bias_dc |
| bias | gain presets, low / high | 0.4016 / 1.3004 V | 0.3818 / 1.2355 V | 0.4214 / 1.3654 V | preset_tb |
| bias | count difference against the presets' span, C1 following | −1.07% | −1.36% | −0.88% | preset_tb |
| cml_buf | swing at the serializer load | 501 mV | 594 mV | 416 mV | cml_buf_tb |
| cml_buf | power | 7.16 mW | 6.83 mW | 7.39 mW | cml_buf_tb |
| cml_buf | input capacitance | 19.1 fF | 20.0 fF | 18.3 fF | cml_buf_tb, 30db2b7 |
| seq_det | output margin | ±196 mV | ±235 mV | ±160 mV | seq_det_tb |
| mmd | wrong periods in 22, 28, 22, 28, 21, 29, 16, 31 at 2.9 GHz, cml_div23 extracted | 0 of 9 | 0 of 9 | 0 of 9 | mmd_ratio, CI's run of cbc85f2 |
| mmd | power, cml_div23 extracted | 3.30 mW | 3.03 mW | 3.55 mW | mmd_ratio, this change's runs |
| mmd | first wrong period of the chirp, cml_div23 extracted (schematic) | 3.89 (above 4.63) GHz | 3.36 (3.61) GHz | 4.45 (above 4.65) GHz | mmd_fmax, outside sign-off, this change's runs |
| cml_div23 | area of the extracted layout | 3946 µm² | | | signoff run of signoff/cml_div23.toml, CI's run of cbc85f2 |
| cml_div23 | wiring on q4p, modout, qap, outp (extracted layout) | 9.5, 9.0, 9.7, 15.7 fF | | | `signoff extract`, this change |
| cp | worst up/dn mismatch, codes 00 to 11, 0.4 to 1.3 V | -0.40% | -0.57% | not run | cp_tb, tree of f480d35 |
| cp | power | 0.60 mW | 0.49 mW | not run | cp_tb, tree of f480d35 |
| cp | aligned-edge charge at vctrl 0.4 / 0.85 / 1.3 V | +0.92 / -0.04 / +0.05 fC | +1.14 / +0.26 / +0.43 fC | +1.12 / +0.03 / -1.35 fC | cp_offset (`make cp-offset`), tree of f480d35 |
| loop_filter | C1 at vctrl 0.4 / 0.85 / 1.3 V | 110.5 / 120.1 / 126.3 pF | 106.8 / 117.8 / 124.8 pF | 112.3 / 121.3 / 127.0 pF | lf_ac |
| pfd | reset pulse with aligned edges | 480 ps | 651 ps | 372 ps | pfdcp, tree of f480d35 |
| pfd | win for 0.5 / 2 / 5 ns errors, each sign | 0 / 1 / 1 | 0 / 1 / 1 | 0 / 1 / 1 | pfdcp, tree of f480d35 |
| qvco | power | 15.7 mW | 14.7 mW | 17.0 mW | qvco_coupling, tree of f480d35 |
| qvco | swing a side, least of four nodes | 0.654 V | 0.605 V | 0.674 V | qvco_coupling, tree of f480d35 |
| qvco | quadrature error with no mismatch | 0.38° | 0.25° | 0.13° | qvco, tree of f480d35 |
| vc_window | power | 61.5 µW | 56.0 µW | 68.8 µW | vc_window_tb, tree of f480d35 |

Figures with no tree named come from CI's run of c4c289c or 0991c17, before the layout; the
benches behind them hold no CML 2/3 cell. Every figure above names the bench and corner that made
it. The full list of what is not met or not built is `signoff/pending`, which CI prints. CI's run
of cbc85f2 took 18 minutes on 8 cores and 4715 CPU s (79 minutes) for the sign-off benches of both
configurations, against the plan's 90 a landing, and its longest run was 584 s (loop at fast, on
the default solver after KLU's first step aborted), within 15 CPU minutes a run. CI's run of
75a8afc, with the same benches and the same figures, printed 5215 CPU s (87 minutes) on the same
machine, the longest run 685 s (loop at fast), so the landing is within the budget with little to
spare. CI prints every bench's CPU time. The cp_offset, qvco_drift, qvco_coupling, qvco_start and qvco_mismatch benches
run by make from benches/sweeps.toml, outside sign-off, and qvco_start and a qvco_mismatch sample
are still over their CPU (pending: bench_cpu).

The drawn CML 2/3 cell is described, with its figures on both netlists, under Layout in the MMD
note (doc/mmd.md), and `signoff run signoff/cml_div23.toml` ends SIGNOFF PASS: zero errors in the
kit's KLayout deck and Magic's full rules, an LVS match, the capacitance extraction, cml_div23_fmax
at every corner on the extracted netlist, and the planted layout fault (latch A's data pair
crossed) caught by LVS.

The tuning curves, the settling run, the model's cold start with band search and lock, the
model's phase noise by source and the drawn cell's layout are in doc/plots/ (generators beside
them: `make plot-tuning`, `make plot-settle`, `make plot-coldstart` and `make plot-phase-noise`
after the benches, and `make plot-layout` after `make gds`). They were drawn from CI's run of
cbc85f2: the tuning curves from its qvco run at typical, the settling plot from its settle run at
typical, which stops once its figure has two windows behind it, the cold start from the model
parameters of its model run at typical, and the phase noise from its model run at slow. The
layout is this change's build/gds/cml_div23.gds.

![tuning](doc/plots/tuning.png)
![settling](doc/plots/settle.png)
![cold start](doc/plots/coldstart.png)
![phase noise](doc/plots/phase_noise.png)
![CML 2/3 layout](doc/plots/layout.png)

## Use

These commands matter:

| Command | What it does |
|---|---|
| `signoff sim signoff/rushquadspread.toml loop --corner typical` | the main job: the whole transistor PLL for ten reference cycles at typical (after `make all`) |
| `signoff sim signoff/rushquadspread.toml model --corner slow` | every block's short deck at one corner, then the C++ model's bandwidth, peaking, jitter estimate and cold start |
| `make test` | builds and passes every test of the project; its last line is "N passed, N failed" |
| `signoff run signoff/cml_div23.toml` | the drawn CML 2/3 cell: DRC, LVS, extraction and cml_div23_fmax at every corner (after `make gds`) |

`build/model/rqs_model` runs the model on a parameter file (doc/model.md has its commands), and
doc/logic.md has the logic's registers and states.

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` whole on each
configuration in signoff/ and prints the CPU time of every bench and corner and the pending list.

The project needs these tools. The chip machine has `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, Icarus Verilog, Verilator, g++ and GNU make, Magic, KLayout and netgen
(which signoff runs on the drawn cell), and the klayout module of $PYTHON_EXE for the layout plot.
gdstk, for the layout script, comes from PyPI and gnuplot, for the plots, from Debian; .ci/run
installs both.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Tree

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block; mmd.sp and pll.sp are the levels above |
| layout/ | cml_div23.py, the gdstk script of the drawn CML 2/3 cell (`make gds` writes build/gds/) |
| benches/ | ngspice decks, the scripts of command benches, and sweeps.toml with the longer runs that make runs outside sign-off |
| rtl/ | the control logic (pll_ctrl and its modules) and pll_mash, with their packages |
| model/ | the C++ phase-domain model rqs_model, which wraps the Verilated pll_ctrl |
| fit/ | rqs_fit, which turns the model bench's deck readings into the model's parameter file |
| meas/ | the measurement tool rqs_meas (C++) |
| sizing/ | gm/ID and delay sweep decks, their generator and the tables |
| signoff/ | the configurations (the PLL, and the drawn CML 2/3 cell), the copies of the locked limits, the pending list |
| tests/ | tests; tests/cases holds the inputs the project writes |
| doc/ | block notes, the design review, design-failure notes, plots |
