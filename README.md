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
         └──── fdiv ◄── MMD: CML 2/3 ► CML-to-CMOS ► 3 × TSPC 2/3 ◄── ratio[3:0] ◄── MASH + spread
 logic (pll_ctrl on clk_ref and clk_div): sequencer, band search, gain count, MASH, lock detect, registers
 bias: beta multiplier with start-up, one 20 µA output a receiver, vmid preset for vctrl
```

## Results

The table holds the figures of the runs named beside them, on the schematic: CI's `signoff run`
of a commit, or `signoff sim` of one bench at one corner. Runs marked "this change" were made on
the working tree of the change that added the benches' own fits, with the pump as committed.
CI's own run of every bench at every corner is the one that judges, and its values are in
build/signoff/rushquadspread/.

| Row | Limit | Figure | Run (bench, corner, tree) | Source |
|---|---|---|---|---|
| band_low | ≤ 2.45 GHz | 2.266 / 2.172 / 2.357 GHz | qvco, typical / slow / fast, CI of ffe90fc | schematic |
| band_high | ≥ 2.56 GHz | 2.879 / 2.800 / 2.945 GHz | as above | schematic |
| band_overlap | ≥ 0.3334 | 0.685 / 0.641 / 0.704 | as above | schematic |
| quadrature error, no mismatch (no row) | | 0.25° | qvco, typical, CI of ffe90fc | schematic |
| reference_spur | ≤ -45 dBc | -86.4 / -85.9 / -86.5 dBc | pfdcp, typical / slow / fast, CI of ffe90fc (Kvco 100 MHz/V) | schematic |
| power | ≤ 50 mW | 35.7 mW (33.8 slow, 38.8 fast; logic not included) | loop, typical / slow / fast, CI of ffe90fc | schematic |
| lock_typical | 1 | 1: every divider period held its MASH ratio, the first charge (+50.3 fC) opposed the 495 ps step, and the correction reached 122 ps after ten cycles | loop, typical, CI of ffe90fc (band 8 from the bench's own fit, one retune) | schematic |
| lock_corners | 1 | 1 / 1: corrections of 99 ps (slow, band 6) and 125 ps (fast, band 11) after ten cycles | loop, slow / fast, CI of ffe90fc | schematic |
| settle_time | ≤ 6 µs | 5.71 / 6.14 / 3.88 µs (not met at slow) | settle, typical / slow / fast, CI of ffe90fc | schematic PFD, pump, filter and bias; oscillator and MMD behavioural, fitted by the bench's own QVCO and MMD decks |
| settle_drift | ≤ 10 ps | 3.5 / 3.7 / 0.9 ps | as above | as above |
| quadrature_error, bandwidth, peaking, jitter, lock_time, model_agreement | | not built | | |

The settling error closes on a static offset of -6.3, -12.6 and -3.8 ps (typical, slow, fast; the
last 100 cycles of settle runs of this change over 9.5 µs).
With aligned edges the pump still puts +0.6 to +1.7 fC a cycle into the filter, most at slow,
where the up and dn out switches turn on 69 ps apart (note "Aligned-edge charge of the PFD and pump").

Other figures of the blocks, all on the schematic:

| Block | Figure | typical | slow | fast | Run |
|---|---|---|---|---|---|
| bias | output current | 19.9 µA | 20.0 µA | 20.6 µA | bias_dc |
| bias | power | 0.61 mW | 0.58 mW | 0.65 mW | bias_dc |
| cml_buf | swing at the serializer load | 501 mV | 594 mV | 416 mV | cml_buf_tb |
| cml_buf | power | 7.16 mW | 6.83 mW | 7.39 mW | cml_buf_tb |
| cml_buf | input capacitance | 19.1 fF | 20.0 fF | 18.3 fF | cml_buf_tb, 30db2b7 |
| seq_det | output margin | ±196 mV | ±235 mV | ±160 mV | seq_det_tb |
| mmd | wrong periods in 22, 28, 22, 28, 21, 29, 16, 31 at 2.9 GHz | 0 of 9 | 0 of 9 | 0 of 9 | mmd_ratio, 30db2b7 |
| mmd | power | 3.30 mW | 3.04 mW | 3.52 mW | mmd_ratio |
| cp | worst up/dn mismatch, codes 00 to 11, 0.4 to 1.3 V | -0.40% | -0.57% | not run | cp_tb, this change |
| cp | power | 0.60 mW | 0.49 mW | not run | cp_tb, this change |
| cp | aligned-edge charge at vctrl 0.4 / 0.85 / 1.3 V | +1.17 / +0.88 / +0.79 fC | +1.68 / +1.45 / +1.34 fC | +0.65 / +0.64 / +0.73 fC | cp_offset (`make cp-offset`), this change |
| loop_filter | C1 at vctrl 0.4 / 0.85 / 1.3 V | 110.5 / 120.1 / 126.3 pF | 106.8 / 117.8 / 124.8 pF | 112.3 / 121.3 / 127.0 pF | lf_ac |
| pfd | reset pulse with aligned edges | 481 ps | 649 ps | 371 ps | pfdcp (typical this change, slow and fast c4c289c) |
| pfd | win for 0.5 / 2 / 5 ns errors, each sign | 0 / 1 / 1 | 0 / 1 / 1 | 0 / 1 / 1 | pfdcp, this change |

Figures with no tree named come from CI's run of c4c289c or 0991c17, before this change. Every
figure above names the bench and corner that made it. "Schematic" means the transistor netlists of
circuits/ with junction areas and estimated wire loads; nothing is extracted yet, and the C++
model does not exist yet. The full list of what is not met or not built is `signoff/pending`,
which CI prints. CI's run of ffe90fc took 9771 CPU s (163 minutes) for the benches, within the
plan's 180, but the settle and loop benches each take more than the 15 minutes a run that the
plan allows (pending: bench_cpu).

The tuning curves and the settling run are drawn in
doc/plots/ (generators beside them, `make plot-tuning` and `make plot-settle` after the benches).

![tuning](doc/plots/tuning.png)
![settling](doc/plots/settle.png)

## Use

Two commands matter:

| Command | What it does |
|---|---|
| `signoff sim signoff/rushquadspread.toml loop --corner typical` | the main job: the whole transistor PLL for ten reference cycles at typical (after `make all`) |
| `signoff sim signoff/rushquadspread.toml model --corner slow` | every block's short deck at one corner, then the C++ model's bandwidth, peaking, jitter estimate and cold start |
| `make test` | builds and passes every test of the project; its last line is "N passed, N failed" |

`build/model/rqs_model` runs the model on a parameter file (doc/model.md has its commands), and
doc/logic.md has the logic's registers and states.

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` whole on each
configuration in signoff/ and prints the CPU time of every bench and corner and the pending list.

The project needs these tools, all on the chip machine: `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, Icarus Verilog, Verilator, g++ and GNU make, and gnuplot for the plots.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Tree

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block; mmd.sp and pll.sp are the levels above |
| benches/ | ngspice decks, the scripts of command benches, and sweeps.toml with the longer runs that make runs outside sign-off |
| rtl/ | the control logic (pll_ctrl and its modules) and pll_mash, with their packages |
| model/ | the C++ phase-domain model rqs_model, which wraps the Verilated pll_ctrl |
| fit/ | rqs_fit, which turns the model bench's deck readings into the model's parameter file |
| meas/ | the measurement tool rqs_meas (C++) |
| sizing/ | gm/ID and delay sweep decks, their generator and the tables |
| signoff/ | the configurations (the PLL, and the CML 2/3 cell, not drawn yet), the copies of the locked limits, the pending list |
| tests/ | tests; tests/cases holds the inputs the project writes |
| doc/ | block notes, the design review, design-failure notes, plots |
