# rushquadspread

rushquadspread is a 2.5 GHz spread-spectrum fractional-N charge-pump PLL in SKY130 that clocks a
half-rate 5 Gb/s transmitter with four quadrature phases. A 100 MHz reference is multiplied by 25,
and a 31.5 kHz triangle can spread the output down by 0.5%. The oscillator is a superharmonic-coupled
quadrature LC VCO: the two cores are joined at their centre taps, which run at twice the output
frequency. In this first cut each centre tap drives the other core's tail gate through a 0.82 pF
MIM; the plan's PMOS coupling pair, which also recycles its bias current into the tanks, locked the
cores in phase at our swing and is not in the circuit yet (doc/notes/qvco_coupling_sign.md). Each
core tunes with three linearised varactor groups and a 4-bit switched MIM bank. A MASH 1-1-1 dithers a divider of four
2/3 cells (one CML, three TSPC), and a tristate PFD drives a current-steering pump into a
third-order passive filter. Everything runs from 1.8 V ± 5% over -40 to 125 °C.

```
 ref ─► PFD ─up/dn─► CP ─icp─► LF ─vctrl─► QVCO (core I ⇄ core Q) ─► CML buffers ─► clk_i_p/n, clk_q_p/n
         ▲  win              ▲ preset       ▲ band[3:0]   │ I tap      Q tap (dummy)
         │                   │              │             ▼
         └──── fdiv ◄── MMD: CML 2/3 ► CML-to-CMOS ► 3 × TSPC 2/3 ◄── ratio[3:0] ◄── MASH + spread
 bias: beta multiplier with start-up, one 20 µA output a receiver, vmid preset for vctrl
```

## Results

The table holds the figures of the runs named beside them (`signoff sim` of the bench at that
corner, on the schematic, with the tree of the commit named). CI's own run of every bench at
every corner is the one that judges; its values are in build/signoff/rushquadspread/.

| Row | Limit | Figure | Run (bench, corner, commit) | Source |
|---|---|---|---|---|
| band_low | ≤ 2.45 GHz | 2.267 / 2.173 / 2.357 GHz | qvco, typical / slow / fast, CI of 0991c17 | schematic |
| band_high | ≥ 2.56 GHz | 2.880 / 2.801 / 2.946 GHz | qvco, typical / slow / fast, CI of 0991c17 | schematic |
| band_overlap | ≥ 0.3334 | 0.684 / 0.641 / 0.704 | qvco, typical / slow / fast, CI of 0991c17 | schematic |
| quadrature error, no mismatch (no row) | | 0.26° | qvco, typical, CI of 0991c17 | schematic |
| band margin (no row) | | -3.8 MHz against the greatest step | qvco, typical, CI of 0991c17 | schematic |
| reference_spur | ≤ -45 dBc | -85.6 / -85.6 / -84.9 dBc | pfdcp, typical / slow / fast (Kvco 100 MHz/V), c4c289c | schematic |
| power | ≤ 50 mW | 35.6 mW (33.7 slow, 38.7 fast; logic not included) | loop, typical, c4c289c | schematic |
| lock_typical | 1 | 1: every divider period held its MASH ratio, the first charge (+53.9 fC) opposed the 495 ps step, and the correction reached 132 ps after ten cycles | loop, typical, c4c289c | schematic |
| lock_corners | 1 | 1 / 1: corrections of 96 ps (slow, band 6) and 129 ps (fast, band 11) after ten cycles | loop, slow / fast, c4c289c | schematic |
| settle_time | ≤ 6 µs | not met: 6.15 / 6.22 / 3.96 µs | settle, typical / slow / fast, c4c289c | schematic PFD, pump, filter and bias; oscillator and MMD behavioural, fitted to the qvco tables |
| settle_drift | ≤ 10 ps | 0.002 / 0.085 / 0.002 ps | settle, typical / slow / fast, c4c289c | as above |
| quadrature_error, bandwidth, peaking, jitter, lock_time, model_agreement | | not built | | |

The settling error closes on a static offset of -8, -12 and -4 ps (typical, slow, fast) in steps
about 1 µs apart, and one step sits on the -20 ps edge of the window at typical and slow
(doc/notes/settle_static_offset.md).

Other figures of the blocks, all on the schematic:

| Block | Figure | typical | slow | fast | Run |
|---|---|---|---|---|---|
| bias | output current | 19.9 µA | 20.0 µA | 20.6 µA | bias_dc |
| bias | power | 0.61 mW | 0.58 mW | 0.65 mW | bias_dc |
| cml_buf | swing at the serializer load | 501 mV | 594 mV | 416 mV | cml_buf_tb |
| cml_buf | power | 7.16 mW | 6.83 mW | 7.39 mW | cml_buf_tb |
| seq_det | output margin | ±196 mV | ±235 mV | ±160 mV | seq_det_tb |
| mmd | wrong periods in 22, 28, 22, 28, 21, 29, 16, 31 at 2.9 GHz | 0 of 9 | 0 of 9 | 0 of 9 | mmd_ratio |
| mmd | power | 3.30 mW | 3.04 mW | 3.52 mW | mmd_ratio |
| cp | up / dn current at 0.85 V, default code | 98.4 / 98.6 µA | 78.3 / 78.7 µA | 123.4 / 123.3 µA | cp_tb |
| cp | aligned-edge charge at vctrl 0.4 / 0.85 / 1.3 V, output held | +0.70 / -0.19 / -1.36 fC | +0.19 / -0.50 / -1.87 fC | +1.40 / +0.15 / -0.94 fC | scratch deck of doc/notes/pfd_cp_static_offset.md, 9a01fb4 |
| loop_filter | C1 at vctrl 0.4 / 0.85 / 1.3 V | 110.5 / 120.1 / 126.3 pF | 106.8 / 117.8 / 124.8 pF | 112.3 / 121.3 / 127.0 pF | lf_ac |
| pfd | reset pulse with aligned edges | 479 ps | 649 ps | 371 ps | pfdcp, c4c289c |
| pfd | win for 0.5 / 2 / 5 ns errors, each sign | 0 / 1 / 1 | 0 / 1 / 1 | 0 / 1 / 1 | pfdcp, c4c289c |

Every figure above names the bench and corner that made it. "Schematic" means the transistor
netlists of circuits/ with junction areas and estimated wire loads; nothing is extracted yet, and
the C++ model does not exist yet. The full list of what is not met or not built is
`signoff/pending`, which CI prints.

The tuning curves and the settling run are drawn in
doc/plots/ (generators beside them, `make plot-tuning` and `make plot-settle` after the benches).

![tuning](doc/plots/tuning.png)
![settling](doc/plots/settle.png)

## Use

Two commands matter:

| Command | What it does |
|---|---|
| `signoff sim signoff/rushquadspread.toml loop --corner typical` | the main job: the whole transistor PLL for ten reference cycles at typical (after `make all`) |
| `make test` | builds and passes every test of the project; its last line is "N passed, N failed" |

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
| benches/ | ngspice decks and the scripts of command benches |
| rtl/ | pll_mash and its package |
| meas/ | the measurement tool rqs_meas (C++) |
| sizing/ | gm/ID and delay sweep decks, their generator and the tables |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | tests; tests/cases holds the inputs the project writes |
| doc/ | block notes, the design review, design-failure notes, plots |
