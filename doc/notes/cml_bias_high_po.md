# CML bias resistors moved from xhigh_po to high_po

The AC-coupling, gate-bias and averaging resistors of cml_buf, cml_tap, seq_det and cml_div23, and the vmid divider in bias, were sky130_fd_pr__res_xhigh_po. Its body is a resistor whose value is an expression of its own voltage, and ngspice evaluates it like a large transistor at every step. The qvco bench holds 34 of them and none needs the high sheet resistance, so the bench's CPU time went to devices that set only DC levels and slow corners.

Fix: each one is now sky130_fd_pr__res_high_po at w = 0.35 µm with the same resistance at typical. The kit gives 0.96 kΩ (head and end allowance) plus 0.995 kΩ/µm at 27 C for that width, so a 73.5 kΩ resistor is 72.95 µm long instead of 10 µm. Each divider keeps both of its resistors in the one type and width, so vbg, vcb, vck and vref stay the same share of vdd at every corner.

| Block | Resistor | Value | xhigh_po l (µm) | high_po l (µm) |
|---|---|---|---|---|
| cml_buf, cml_tap | XRbp, XRbn | 73.5 kΩ | 10 | 72.95 |
| cml_buf, cml_tap | XRtop, XRbot | 66.2 kΩ, 309.6 kΩ | 9, 42 | 65.54, 310.18 |
| seq_det | XRcip, XRcin, XRcqp, XRcqn | 73.5 kΩ | 10 | 72.95 |
| seq_det | XRtop, XRbot | 117.8 kΩ, 250.6 kΩ | 16, 34 | 117.43, 250.875 |
| seq_det | XRa1 to XRa4 | 110.4 kΩ | 15 | 110.02 |
| cml_div23 | XRbp, XRbn | 21.9 kΩ | 3 | 21.06 |
| cml_div23 | XRtop, XRbot | 30.0 kΩ, 60.3 kΩ | 4.1, 8.2 | 29.21, 59.61 |
| bias | XRtop, XRbot | 208.5 kΩ, 184.2 kΩ | 28.3, 25 | 208.62, 184.155 |

A scratch deck of single resistors (0.1 V across, kit models, schematic) read the values at each corner. At typical every pair agrees within 0.01%. xhigh_po moves +14.9% at slow and -15.0% at fast, since ngspice applies no tempco to its expression body. high_po moves +16.8% at slow and -14.3% at fast. So the RC corners (10 MHz coupling, 42 MHz clock coupling, 8 ns average, 36 MHz divider clock) move by under 2% against the old resistors at the corners.

What the change costs: the longer bars carry more poly-to-substrate capacitance, 1.3 fF at each end of a 73.5 kΩ resistor against 0.2 fF before. At the coupled gates this adds about 1 fF to the input capacitance that a tank sees from each buffer and tap (18.16 to 19.14 fF, cml_buf_tb and cml_tap_tb, typical, schematic). Both tanks gain the same: tank_diff_ff (cml_tap_tb) moved by under 0.01 fF at every corner, and the qvco band edges by under 0.05%. A 310 µm bar has to be folded into segments when the block is drawn, and each segment adds a head, so the lengths are to be worked out again then.

Runs before and after the change, one bench and corner at a time (schematic). The slow and fast runs before the change were made from a copy of the committed tree. CPU is user plus system time of the `signoff sim` command (for qvco, the bench's own cpu_s); other helpers' runs loaded the machine throughout, so a CPU figure can move by about 20% from run to run.

| Bench | CPU typical (s) | CPU slow (s) | CPU fast (s) |
|---|---|---|---|
| cml_buf_tb | 8.8 to 7.0 | 10.9 to 5.9 | 8.4 to 4.6 |
| cml_tap_tb | 19.1 to 11.0 | 18.0 to 8.8 | 16.0 to 9.5 |
| seq_det_tb | 30.3 to 11.8 | 34.1 to 15.0 | 32.8 to 13.3 |
| bias_dc | 8.7 to 10.0 | 11.7 to 6.4 | 10.9 to 8.3 |
| mmd_ratio | 119.2 to 114.6 | 169.3 to 114.6 | 167.8 to 130.2 |
| mmd_fmax | 197.3 to 205.2 | not run | not run |
| qvco | 525.3 to 439.3 | 676.4 to 535.0 | 870.8 to 630.6 |

Every row these benches feed still passes: mmd_ratio 0 errors in 9 periods at all three corners, and band_low, band_high and band_overlap at all three. The figures that moved by more than 1% (differences of a few hundredths of a fF or µV left out):

| Figure | typical | slow | fast |
|---|---|---|---|
| buf_cin_ff (cml_buf_tb) | 18.16 to 19.14 fF | 18.75 to 19.97 fF | 17.59 to 18.34 fF |
| tap_cin_ff (cml_tap_tb) | 18.18 to 19.16 fF | 18.80 to 20.01 fF | 17.59 to 18.33 fF |
| buf_gin_us (cml_buf_tb) | 14.10 to 13.99 | 15.30 to 15.00 | 14.38 to 14.15 |
| tap_gin_us (cml_tap_tb) | within 1% | 14.01 to 13.85 | 13.60 to 13.39 |
| bias_start_ns (bias_dc) | within 1% | within 1% | 31.8 to 31.3 |
| quad_error_deg (qvco) | 0.263 to 0.250 | -0.029 to -0.048 | 0.194 to 0.189 |

mmd_fmax_ghz read 4.62 and 4.63 GHz at typical. seq_det's margins grew by under 1 mV and vmid by under 0.3 mV at every corner.
