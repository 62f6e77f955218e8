# Model bench

The model bench (`benches/model.sh`, command bench `model`) measures every block that the C++ model needs at one corner and runs the model on the result. Three ngspice processes build ten circuits in turn from the corner's header and netlist (the small blocks; the tank with the impulse sensitivity; the start), and each deck echoes its readings as lines `mb KEY VALUE ...`. The bench collects those lines in records.txt with the corner's conditions and the plan values, `rqs_fit params` turns them into the corner's parameter file (model_params.txt), and `rqs_model` runs `check`, `loop`, `coldstart` and `jitter` on it. The bench fails when a deck reports an error, when a fit misses its bound, or when a model run fails or prints no figure. Nothing is read from an earlier run.

## Decks

| Circuit | What runs | Parameters |
|---|---|---|
| pump | eight pumps holding up or dn on into 0.85 V, codes 00 to 11, each on its own 20 µA; one operating point | icp_up_a, icp_dn_a |
| bias | the bias block with a receiver diode on each current output and vc_window on ib_c2c, en raised at 10 ns; operating points at preset_sel 0, 1 and 2, then 1.5 µs, since the divider's CTAT reference starts within 1 µs | preset_v (vpre at each preset_sel), vc_window_v (the window's taps); bias_start_ns is printed only |
| pfd | PFD and pump at code 01 with out held at 0.85 V; ref through 50 Ω, fdiv through 200 Ω, inv_1 and inv_2; 50 ns | pfd_reset_s, pfd_offset_s, win_threshold_s |
| mmd | tap and MMD at ratio 25 clocked at 2.5 GHz, out loaded by the PFD's input buffer, the MMD on the current that ib_div gives at an operating point of the bias block (div_bias); 50 ns | mmd_delay_s |
| filter | the loop filter with the QVCO and its coils on vctrl, band 8; six ac sweeps | filter_* |
| tank | the QVCO with the qvco bench's loads; 16 ac runs, 11 transients of 6 ns | tune_band_N_hz |
| pump noise | the pump at code 01 with up and dn on into 0.85 V; .noise from 10 kHz to 10 GHz | cp_noise_a2_hz, cp_flicker_corner_hz |
| isf | the QVCO with its buffers, serializer loads and taps at the band and vctrl of 2.5 GHz; one transient of 66 ns with 24 charge kicks | the sensitivity in vco_pn_dbc_hz and vco_flicker_corner_hz |
| frozen | the same circuit with the tank nodes held at 8 points of the cycle; 16 .noise runs | the sources in vco_pn_dbc_hz and vco_flicker_corner_hz |
| start | the isf deck's QVCO with the bias block, band 8 at vmid: a start from en, kicked near in phase, in 10 ns segments; then a run kicked 9° off quadrature | vco_start_s (see Start below) |

The pump, PFD, MMD and filter decks are shell functions in benches/model_decks.sh, which the loop bench also runs for its step file (pump at code 01 only, out and the filter at its start vctrl, in its chosen band). The bias start is the last time any receiver's channel current is more than 2% off its final value. The PFD reset is the up switch's on-time in a cycle where fdiv leads, which is the reset path alone. The window threshold runs from the flip-flops' XOR rising to wset rising, with fdiv 4 ns late. The MMD delay runs from the tank crossing that ends a count to out's second rising edge, traced back one stage at a time.

A fifth function, `kvco_deck BAND V0` with `kvco_control`, is for the step file alone. It runs the QVCO fit's settled circuit (bias block, buffers, serializer loads, taps and the loop's 2 mA kick) in the band for 90 ns, with vctrl at V0 until 30 ns and then stepped, by 1 ns ramps, to V0 + 60 mV, V0 − 60 mV and V0 + 60 mV every 20 ns. Each window reads f over 4 to 20 ns after its step and echoes `mb kvco_step T V F`. `rqs_fit step` takes the first and third windows to the second's time on their line, which removes the circuit's own linear drift, and writes the two points as the band's curve; without those records it keeps the fit's rows. It prints the gain of both over the same span (kvco_step_mhz_v, kvco_rows_mhz_v). The deck takes 100 to 165 CPU s; the model bench does not run it, so the loop figures below keep the tank's gain (note "Model agreement with the transistor loop").

## Tank

The tank's frequency is written as

1/(2πf)² = a + l·C(b) + g(v)·(1 + k·(C(b) − C(8)))

where C(b) is band b's small-signal capacitance across core I's tank at 0.85 V, from its admittance at 2.2 and 2.8 GHz with the QVCO at its operating point, and g(v) is zero at 0.85 V. Band 8's transients at 0.4, 0.625, 0.85, 1.075 and 1.3 V give g, and bands 0 and 15 at 0.85 and 1.3 V give l, a and k. Each transient starts from a freshly loaded circuit (note "At fast, a QVCO point depends on the run before it"). The transients are the shared QVCO fit's points (6 ns from the operating point, read from 3 ns, 50 points a cycle), so they agree with the qvco bench's table. Band 12 at 0.4 and 1.3 V checks the model: the worst frequency error and the error of the gain over that span are printed, and the bench fails beyond 5 MHz or 3%. The small-signal curve alone read the local gain 25% off (note "The small-signal tank read the oscillator's gain 25% off").

## Filter

The filter's two-port admittance is measured from 10 kHz to 20 MHz at vctrl 0.4, 0.85 and 1.3 V with the QVCO's varactors on vctrl, driving the pump node and vctrl in turn. The tank's loads draw no DC current, so the QVCO with its coils alone biases the varactors. R1, C1, C2, R3 and C3 are fitted to Z11 and Z21 by Levenberg-Marquardt on their logarithms, starting from the lowest and highest frequencies. The worst of |Z fitted / Z measured − 1| over the sweep is printed for each vctrl, and the bench fails above 4%. The varactors' load falls with frequency inside the loop's band, which sets most of that error (note "The varactors' load on vctrl falls inside the loop's band").

## Pump offset

Two cycles, fdiv about 40 ps early and 80 ps late at the PFD's pins, give the charge into out against the measured skew. The charge at zero skew is the aligned-edge charge, and pfd_offset_s is that charge over the mean of the up and dn currents at code 01, positive when the pump adds charge. The slope must lie between 0.7 and 1.5 times Icp.

## Plan values

One input of the parameter file is not measured:

| Key | Value | Reason |
|---|---|---|
| ref_pn_dbc_hz | −135 dBc/Hz at 10 kHz, −150 dBc/Hz floor | the reference is not on the chip; the plan's figure |

## Start

The sequencer's START state waits for the bias block and the QVCO to start and settle in quadrature, and the model's cold start takes that time as vco_start_s. The qvco_start bench runs three full starts to 1° and takes 650 to 2000 CPU s a corner, so the model bench runs a shorter deck and takes a bound (benches/model_start.sh, benches/model_start.awk; note "The model bench's start-up deck").

The start run is qvco_start's in-phase start, the slowest of its three at every corner: en through a kit buffer, 20 fC kicks 20 ns later with Q's 1 ps after I's. It pauses every 10 ns and reads Q's mean lag after I over 16 cycles, and stops once three readings on one side of quadrature fall and the last is within 30°. The quad run starts the same QVCO from its operating point, kicked to full swing with Q 9° late, and reads at a sixth of the start's last time constant until two successive rates agree within 10%, which is the rate of small errors. The bound is the last start reading's time, plus the time for its error to fall to 1° at the slower of the two rates, plus one time constant more, counted from en.

## Noise

The jitter figures are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the bench measures the oscillator's sensitivity and the devices' noise apart, and the model combines them with the loop's transfer (`rqs_model jitter`, spread off, at 25 fref in the band that the search aims at). The bench prints jitter_ps with its parts by source and writes the spectrum by source to phase_noise.txt in the run folder (plot below, `make plot-phase-noise`).

### Impulse sensitivity

The isf deck runs the QVCO with the qvco bench's buffers, serializer loads and taps. The dividers behind the taps and seq_det are left out, since they take half of the run's CPU and do not load the tank. Band and vctrl are the ones that give 2.5 GHz, taken from the tank deck's records in the same process: every band's frequency at 0.85 V on the line in 1/f² through bands 0 and 15 against its small-signal capacitance, then vctrl where band 8's curve, shifted onto that band in 1/f², crosses 2.5 GHz.

One transient at 200 points a cycle starts from the qvco bench's kick. From 5 ns on, 24 kicks of 50 fC (a bench current source across core I's tank, 8 ps flat with 2 ps edges) come 6.382 cycles apart, so their phase steps by the golden section of a cycle and covers it evenly even when the period is a little off 400 ps. They alternate in sign. The rising crossings of v(ip) − v(in) are fitted together by least squares: a sixth-order drift of the unkicked oscillator, the tail of its start, and for each kick a step and a tail that dies out geometrically, at one rate for all kicks. The two crossings after each kick are left out, and so is a crossing that a kick's pulse reaches. A kick's settled step over its charge is the sensitivity s(θ) in rad/C at the phase θ of its centre after the last rising crossing. A Fourier series to the fourth harmonic gives Γ_rms and Γ_dc, with Γ = s·q_max and q_max the band's small-signal capacitance times the peak differential swing. With kicks of one sign, a synthetic run read the dc part 16% high, because its steps make a ramp that the drift takes up as a frequency offset (note "Reading the QVCO's impulse sensitivity from one kicked run").

### Sources

The frozen deck holds ip, in, qp and qn where they were at 8 points of the last whole cycle before the first kick, and every other node finds its operating point. .noise is read on half the difference of the currents in the holds at ip and in, which is the differential current that a kick across the tank stands for. The white density is read at 2.5 GHz with the coils' loss in. The flicker part is the density at 10 kHz less that at 100 MHz, with the coil's series resistors silent, because across two held nodes they would pass 4kT/R at low frequency. The coupling gates and the varactors' plates sit at their DC values, not at their place in the cycle.

With K = 8 points, the form of "A general theory of phase noise in electrical oscillators" (Hajimiri and Lee, IEEE JSSC, 1998) with Γ/q_max = s and the noise weighted at each point of the cycle gives

L(Δf) = 2 · mean(s(θ_k)² i_w²(θ_k)) / (2 (2πΔf)²)

where the factor 2 stands for core Q, which adds its own noise through its own tank with the same sensitivity. The 1/f³ corner is f_lo · mean(s(θ_k) i_f(θ_k))² / mean(s(θ_k)² i_w²(θ_k)), with i_f the root of the flicker density at f_lo = 10 kHz.

### Pump and reference

The pump deck runs .noise of the pump at code 01 with up and dn both on, as they are in lock during the reset pulse, and out held at 0.85 V. The pump passes noise to out only during that pulse, so cp_noise_a2_hz is the density that gives the same charge noise in the window, 2T ∫ S(f) sinc²(fT) df with T = pfd_reset_s. The flicker corner is read at 10 kHz against that density. The model applies the on-time share d = pfd_reset_s · fref to the white part and d² to the flicker part, which is slow against the window. The reference is the plan's −135 dBc/Hz at 10 kHz falling onto −150 dBc/Hz.

The estimate leaves out the divider and the buffers (0.3 ps of the budget), the bias block's noise on the QVCO and the pump (their decks take ideal 20 µA sources), and common-mode noise at the tank.

### Noise results

The figures come from the model bench at each corner on the working tree of this change (`signoff sim` on a copy of the configuration, schematic), each from its own run, and two runs at typical and slow gave the same figures; the jitter lines are the model's on that run's parameter file. The jitter row is judged at slow.

| Figure | typical | slow | fast |
|---|---|---|---|
| band and vctrl of the isf run | 6, 0.759 V | 5, 0.888 V | 8, 0.818 V |
| frequency of the isf run | 2.504 GHz | 2.504 GHz | 2.504 GHz |
| Γ_rms, Γ_dc | 0.753, −0.001 | 0.783, −0.001 | 0.733, +0.001 |
| q_max (capacitance times peak swing) | 2.55 pC | 2.38 pC | 2.63 pC |
| kick tail, and rms left in the crossing fit | 0.58 a cycle, 2.8 fs | 0.60 a cycle, 2.6 fs | 0.58 a cycle, 3.4 fs |
| VCO L at 1 MHz, both cores, free running | −119.6 dBc/Hz | −118.1 dBc/Hz | −120.7 dBc/Hz |
| VCO 1/f³ corner | 5.6 kHz | 5.0 kHz | 70 kHz |
| pump noise over the reset window, and its flicker corner | 8.83 pA/√Hz, 976 kHz | 8.88 pA/√Hz, 534 kHz | 8.86 pA/√Hz, 1.67 MHz |
| jitter of VCO, pump, filter resistors, reference (model) | 0.153, 0.256, 0.150, 0.096 ps | 0.194, 0.357, 0.189, 0.092 ps | 0.126, 0.161, 0.104, 0.105 ps |
| jitter_ps, 10 kHz to 20 MHz (model) | 0.348 ps | 0.458 ps | 0.252 ps |
| CPU of the bench, model included | 205 s | 202 s | 294 s |

Every part sits inside its budget line (VCO 0.6, pump and PFD 0.8, resistors 0.4, reference 0.4 ps at slow). The pump sets the in-band floor near −107 dBc/Hz at slow. The noise decks add about 70 to 130 CPU s a corner to the bench, most of it the isf transient, and the whole stays under 300 s against the plan's 480. The same tree's CPU figures moved by up to 70 s from run to run on the shared machine (176, 205 and 248 s at typical).

![phase noise by source](plots/phase_noise.png)

The plot is the slow run's phase_noise.txt (`make plot-phase-noise NOISE_RUN=<run folder>`, slow by default from the project's configuration).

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
| bw_mhz (model) | 1.10 to 1.19 | 1.08 | 1.03 to 1.17 |
| peaking_db (model) | 0.96 to 1.09 | 0.94 to 0.96 | 1.08 to 1.25 |
| lock_time_us (model) | 16.48 | 14.86 | 16.96 |

The divider's bias now carries a CTAT share. On this change's tree the model bench at typical
reads a bias start of 313 ns and an MMD delay of 1012 ps, on 27.9 µA (`signoff sim`, schematic);
the table's other rows were not run again for it. The bw_mhz and peaking_db rows are from CI's run
of e5bc6fb, where every judged point takes code 1 from the gain readings of 4 to 7 counts.

## Tests

`make test-model-fit` runs the fits and the parameter file on synthetic corners with known answers (a tank with a bank scale, the plan's filter, pump currents and skews): values come back to 0.01% or better, a worst error is taken in both orders, a charge of the wrong sign or of twice Icp fails, and missing, repeated, short or garbled records fail. The step deck's reader gets 90 MHz/V back from windows that drift 10 MHz/µs, in both orders of the levels, and two windows, windows out of time order, one level, a third window at another level, f falling with vctrl and a short record fail. `make test-model-records` runs `rqs_fit` on tests/cases/model_bench/records_synthetic.txt and on broken copies of it, and a step file with the deck's windows, which must hold their two points at 83.33 MHz/V against the rows' 111.1.

`make test-model-noise` runs the ISF reader on synthetic kicked runs with a known sensitivity (0.1 + cos θ − 0.3 sin 2θ, a drifting period and a settling tail): the dc part, first cosine, second sine and rms come back within 1 to 3%, a swapped charge sign flips the sensitivity, and a crossing that a kick's pulse reaches is left out (kept in, it moves the dc part by more than 5%). The same test checks the phase noise level and corner against hand values, the pump's window on flat and falling spectra in both orders, the crossing reader on a sine with known crossings, and that out-of-order, lost or garbled crossings, too few kicks, kicks at one phase, three frozen points, a zero density, a missing pump record and a repeated record fail.
