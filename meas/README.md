# Measurements

We measure every waveform the benches write with one tool, `build/bin/rqs_meas` (`make meas`). Each command prints its figures as lines `name = number`. It exits 1 with a message on stderr when a file is missing or empty, when a token is not a plain decimal number, when rows have unequal column counts, when time runs backwards, or when there are too few crossings or samples for the figure. A figure is never printed from a partial input.

Waveforms are ngspice `wrdata` output: whitespace-separated columns, one row a time point. A `set wr_vecnames` header line is accepted as the first line. `wrdata` prints 9 significant digits by default (ngspice 45), which resolves 0.1 ps at 10 µs.

## Commands

| Command | Input | Prints |
|---|---|---|
| `freq FILE [--level V] [--skip S]` | `t v` | `freq_hz` from rising crossings over whole cycles after skip; the level defaults to the mid of min and max after skip; 3 crossings at least |
| `crossings FILE [--level V] [--skip S] [--falling]` | `t v` | one crossing time a line, seconds |
| `quad FILE [--skip S]` | `t vi t vq` (or `t vi vq`) | `quad_error_deg` |
| `bands FILE` | 16 lines `band f_lo_hz f_hi_hz f_mid_hz` | `f_low_ghz`, `f_high_ghz`, `band_overlap`, `band_step_max_mhz`, `band_margin_mhz` |
| `settle FILE --window N --tol PS` | `t e` with e in seconds, one row a reference cycle | `settle_time_us`, `phase_drift_ps` |
| `correction --ref F --div F --mash F --step PS --offset-hz HZ --fvco HZ --cycles N --first-charge C --slope-hz-s S` | edge times, one a line; MASH ratios, one a line | `correction_ps_1` to `correction_ps_N`, `drift_share_pct`, `count_ok`, `lock` |
| `compare A B` | corrections, one a line, A from transistors | `model_error_pct` |
| `spur FILE --fref HZ --kvco HZ_PER_V --skip S` | `t vctrl` | `ref_spur_dbc` |

## Definitions

- Crossings are linearly interpolated. A sample exactly at the level counts as a rising crossing.
- Quadrature error is the lag of Q's rising zero crossing behind I's, in degrees of each I cycle, less 90, averaged over the whole I cycles after skip. Each I cycle must hold exactly one Q crossing. With I and Q swapped it reads +180. A lag that wraps through 0 fails.
- Bands: `f_low_ghz` is the least f_lo and `f_high_ghz` the greatest f_hi. `band_overlap` is the least overlap of bands b and b+1 as a share of the narrower one. `band_step_max_mhz` is the greatest f_mid(b) − f_mid(b+1). `band_margin_mhz` is the least of f_hi − f_mid and f_mid − f_lo over all bands, less half the greatest step, one count (15.625 MHz) and half the spread (6.25 MHz). A bank whose f_mid does not fall with every band step fails.
- Settling time is the time of the first cycle from which |e| stays within the tolerance, on the file's own time axis. `phase_drift_ps` is the magnitude of the difference between the means of the last two windows.
- Reference spur is 20 log10(Kvco V1 / (2 f_ref)), where V1 is the amplitude of vctrl at f_ref from a single-bin DFT over whole reference periods after skip.

## Loop correction

Edge k of each list pairs with edge k of the other, and MASH ratio i belongs to the divider cycle from edge i to edge i + 1. Only the first N + 1 edges and N ratios are read. The step is positive when the divider edge is late, and the first charge is positive when it raises vctrl.

| Quantity | Equation |
|---|---|
| phase error | e_k = t_div,k − t_ref,k |
| mean ratio | N̄ = f_vco T_ref, with T_ref the mean reference period and f_vco = N̄ f_ref |
| MASH phase | m_k = Σ_{i<k} (N_i − N̄) / f_vco |
| offset drift | d_k = −(f_offset / f_vco) (t_ref,k − t_ref,0) |
| correction | c_k = step − (e_k − m_k − d_k), k = 1 to N |
| drift share | 100 \|s\| T² / (2 f_vco) / \|c_N\|, with s the open-loop drift in Hz/s and T = t_ref,N − t_ref,0; c_N is floored at 1 fs |

The correction removes the constant offset only; the drift is left in, and its share bounds what it can add. `count_ok` is 1 when every divider period is within half a VCO period of N_i / f_vco. `lock` is 1 when `count_ok` is 1, the first charge has the sign of the step, c_N has the sign of the step and at least 10% of its size (architecture, Benches), and the drift share is under 10% (design review, DR23). An edge more than half a reference period from its partner fails the run as unpaired.

`model_error_pct` is 100 rms(A − B) / rms(A), so a model pump of 0, half, twice and inverted current reads 100, 50, 100 and 200.
