# Model bench

The model bench (`benches/model.sh`, command bench `model`) measures every block that the C++ model needs at one corner and runs the model on the result. One ngspice process builds six circuits in turn from the corner's header and netlist, and each deck echoes its readings as lines `mb KEY VALUE ...`. The bench collects those lines in records.txt with the corner's conditions and the plan values, `rqs_fit params` turns them into the corner's parameter file (model_params.txt), and `rqs_model` runs `check`, `loop` and `coldstart` on it. The bench fails when a deck reports an error, when a fit misses its bound, or when a model run fails or prints no figure. Nothing is read from an earlier run.

## Decks

| Circuit | What runs | Parameters |
|---|---|---|
| pump | eight pumps holding up or dn on into 0.85 V, codes 00 to 11, each on its own 20 µA; one operating point | icp_up_a, icp_dn_a |
| bias | the bias block with a receiver diode on each current output, en raised at 10 ns; operating point, then 300 ns | vmid in preset_v; bias_start_ns is printed only |
| pfd | PFD and pump at code 01 with out held at 0.85 V; ref through 50 Ω, fdiv through 200 Ω, inv_1 and inv_2; 50 ns | pfd_reset_s, pfd_offset_s, win_threshold_s |
| mmd | tap and MMD at ratio 25 clocked at 2.5 GHz, out loaded by the PFD's input buffer; 26.5 ns | mmd_delay_s |
| filter | the loop filter with the QVCO and its coils on vctrl, band 8; six ac sweeps | filter_* |
| tank | the QVCO with the qvco bench's loads; 16 ac runs, 11 transients of 6 ns | tune_band_N_hz |

The bias start is the last time any receiver's channel current is more than 2% off its final value. The PFD reset is the up switch's on-time in a cycle where fdiv leads, which is the reset path alone. The window threshold runs from the flip-flops' XOR rising to wset rising, with fdiv 4 ns late. The MMD delay runs from the tank crossing that ends a count to out's second rising edge, traced back one stage at a time.

## Tank

The tank's frequency is written as

1/(2πf)² = a + l·C(b) + g(v)·(1 + k·(C(b) − C(8)))

where C(b) is band b's small-signal capacitance across core I's tank at 0.85 V, from its admittance at 2.2 and 2.8 GHz with the QVCO at its operating point, and g(v) is zero at 0.85 V. Band 8's transients at 0.4, 0.625, 0.85, 1.075 and 1.3 V give g, and bands 0 and 15 at 0.85 and 1.3 V give l, a and k. Each transient starts from a freshly loaded circuit (note "At fast, a QVCO point depends on the run before it"). The transients are the shared QVCO fit's points (6 ns from the operating point, read from 3 ns, 50 points a cycle), so they agree with the qvco bench's table. Band 12 at 0.4 and 1.3 V checks the model: the worst frequency error and the error of the gain over that span are printed, and the bench fails beyond 5 MHz or 3%. The small-signal curve alone read the local gain 25% off (note "The small-signal tank read the oscillator's gain 25% off").

## Filter

The filter's two-port admittance is measured from 10 kHz to 20 MHz at vctrl 0.4, 0.85 and 1.3 V with the QVCO's varactors on vctrl, driving the pump node and vctrl in turn. The tank's loads draw no DC current, so the QVCO with its coils alone biases the varactors. R1, C1, C2, R3 and C3 are fitted to Z11 and Z21 by Levenberg-Marquardt on their logarithms, starting from the lowest and highest frequencies. The worst of |Z fitted / Z measured − 1| over the sweep is printed for each vctrl, and the bench fails above 4%. The varactors' load falls with frequency inside the loop's band, which sets most of that error (note "The varactors' load on vctrl falls inside the loop's band").

## Pump offset

Two cycles, fdiv about 40 ps early and 80 ps late at the PFD's pins, give the charge into out against the measured skew. The charge at zero skew is the aligned-edge charge, and pfd_offset_s is that charge over the mean of the up and dn currents at code 01, positive when the pump adds charge. The slope must lie between 0.7 and 1.5 times Icp.

## Plan values

Three inputs of the parameter file are not measured, and the file marks each of them:

| Key | Value | Reason |
|---|---|---|
| preset_v (second and third) | 0.4, 1.3 V | the Kvco presets are not built in transistors |
| vc_window_v | 0.6, 1.1 V | the lock window's comparators are not built |
| vco_start_s | 1 µs | the qvco_start run (450 ns of the QVCO with its loads) took 1173 CPU s at typical, over twice this bench's budget |

The noise group is not written, so the model prints no jitter_ps.

## Results

The figures below come from the model bench at each corner on the working tree of this change (schematic; the QVCO with the PMOS coupling pair and the pump with the ratioed dn gate inverter), each from its own run. The loop figures are the model's (`rqs_model loop` and `coldstart`) on that run's parameter file.

| Figure | typical | slow | fast |
|---|---|---|---|
| CPU of the bench, model included | 100 s | 119 s | 163 s |
| tank check, band 12 at 0.4 and 1.3 V | −0.20 MHz, −0.15% gain | −0.22 MHz, −0.16% gain | −0.11 MHz, +0.07% gain |
| tuning table, lowest and highest frequency | 2.236 / 2.781 GHz | 2.173 / 2.740 GHz | 2.303 / 2.818 GHz |
| filter fit, worst error | 2.35% | 1.68% | 3.18% |
| C1 at 0.4 / 0.85 / 1.3 V | 111.2 / 120.4 / 126.3 pF | 107.2 / 118.0 / 124.9 pF | 113.4 / 121.9 / 127.2 pF |
| Icp at code 01, up / dn | 98.4 / 98.6 µA | 78.3 / 78.6 µA | 123.4 / 123.4 µA |
| vmid | 0.850 V | 0.808 V | 0.893 V |
| PFD reset | 470 ps | 654 ps | 359 ps |
| aligned-edge charge, as offset | −0.60 fC, −6.1 ps | −0.16 fC, −2.0 ps | −1.65 fC, −13.3 ps |
| window threshold | 1.38 ns | 1.74 ns | 1.09 ns |
| MMD delay | 889 ps | 1110 ps | 736 ps |
| bias start (printed only) | 46.1 ns | 60.4 ns | 31.3 ns |
| bw_mhz (model) | 1.10 to 1.50 | 1.08 to 1.36 | 1.03 to 1.47 |
| peaking_db (model) | 0.83 to 1.09 | 0.82 to 0.96 | 0.93 to 1.25 |
| lock_time_us (model) | 16.48 | 14.86 | 16.96 |

## Tests

`make test-model-fit` runs the fits and the parameter file on synthetic corners with known answers (a tank with a bank scale, the plan's filter, pump currents and skews): values come back to 0.01% or better, a worst error is taken in both orders, a charge of the wrong sign or of twice Icp fails, and missing, repeated, short or garbled records fail. `make test-model-records` runs `rqs_fit` on tests/cases/model_bench/records_synthetic.txt and on broken copies of it.
