# Bias outputs shared between receivers

The plan gave bias four 20 µA outputs named after kinds of receiver: ib_vco, ib_cp, ib_buf and ib_div (architecture, Blocks). Ten blocks take a bias current, and each mirrors its 20 µA in its own diode-connected NMOS. Two diodes on one output share it, 10 µA each, so every block on that output runs at half its current. The whole-PLL deck worked around it with three bias instances: three beta multipliers and three vmid drivers, 1.2 mW, with two of the three vmids unused.

Fix: one output for each receiver. We kept one beta multiplier and one vmid driver and gave the mirror ten equal PMOS copies, one branch each. A new block with an ib port needs a new copy here. Sharing an output is never a fix.

| Output | Receiver |
|---|---|
| ib_vco | qvco |
| ib_cp | cp |
| ib_buf_i, ib_buf_q | cml_buf on I and Q |
| ib_tap_i, ib_tap_q | cml_tap on I and Q |
| ib_seq | seq_det |
| ib_div | the MMD's cml_div23 |
| ib_c2c | the MMD's cml2cmos |
| ib_dummy | the dummy cml_div23 on the Q tap |

bias_dc loads each output with its receiver's diode. The schematic runs gave:

| Corner | Outputs (µA) | Spread (%) | vmid (V) | Power (µW) | Start (ns) |
|---|---|---|---|---|---|
| typical | 19.90 to 20.04 | 0.68 | 0.851 | 605 | 46 |
| slow | 20.00 to 20.16 | 0.76 | 0.808 | 584 | 60 |
| fast | 20.59 to 20.73 | 0.65 | 0.893 | 652 | 32 |

The spread is cp's output, whose L = 1 µm diode sits about 0.1 V below the others. It includes no mismatch.
