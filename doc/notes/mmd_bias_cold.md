# The divider stops at slow and -40 °C on the bias block's current

At ss, 1.71 V and -40 °C the beta multiplier gives 13.49 µA at each output, two thirds of the 20 µA
that the tap and the MMD are sized for (bias_dc gives 20.0 µA at slow, where the corner is hot).
We ran mmd_ratio's sequence at 2.9 GHz with the tap and the MMD on the bias block as pll wires
them, on the extracted CML 2/3 cell, from the operating point (then a bench of its own, mmd_bias;
mmd_ratio is now that deck). At that crossing no divider edge came: the first cell still divides
(0.38 V a side at its outputs), but cml2cmos's mirror output nb only swings 0.46 to 1.12 V, the first inverter never falls far, and c2 stays at vdd. With
no clk_div the band search ends in cal_fail and the PLL does not lock. At fast, 125 °C and 1.71 V
(29.95 µA) the same deck read 0 errors in 9 periods. The earlier crossing runs of the MMD used
ideal 20 µA references and the schematic cell, so they did not see this.

## What limits it

We ran the same sequence on ideal references at that crossing (mmd_ratio's deck, supplies ramped,
extracted cell, scratch configuration), MMD current against tap current:

| MMD / tap | 13.5 / 13.5 µA | 13.5 / 20 | 16.5 / 13.5 | 16.5 / 20 | 20 / 13.5 | 20 / 20 | 24 / 13.5 | 24 / 20 |
|---|---|---|---|---|---|---|---|---|
| wrong or missing periods of 9 | 9 | 9 | 3 | 3 | 3 | 3 | 3 | 0 |

The schematic cell reads 8 at 13.5 / 13.5 and 0 at 16.5 / 13.5. So there are two faults. Below
about 15 µA cml2cmos gives no edge. Up to 20 µA the edges come but every odd ratio reads one short
(21 as 20, 29 as 28, 31 as 30): the first cell never swallows. A bias output that held 20 µA at
this crossing would therefore not be enough; it would take 24 µA.

The swallow is a race on modin. The first cell takes modin (cell 2's modout) through latch 3
while its clock is low and QB is high, a window of 173 ps once in each 690 ps output period at
2.9 GHz, and modin's high pulse must cover that window and no other. In the extracted cell modin
rises 470 ps after the first cell's output falls (cml2cmos 274 ps, cell 2 160 to 200 ps), against
390 ps on the schematic, and it rises so slowly at this corner that latch 3's window closes first.

## Attempts

Each was run at this crossing and at the corners named; none landed. "Bias" is mmd_bias, "ideal"
the deck above.

| # | Change | Result |
|---|---|---|
| 1 | Latches 3 and 4 at 0.4 mA (tails 40 µm, pairs 6 µm, switches 8 µm, loads 1.12 kΩ, XRcm halved), schematic and layout | ideal 16.5 / 20 and 20 / 20 still 3; 13.5 still 9 |
| 2 | cml2cmos's three inverters at twice their widths | ideal 20 / 20 still 3; bias 9 |
| 3 | tspc_div23's falling-edge end-of-cycle output stage: NMOS 0.64 to 1.28 µm, PMOS stack 1.28 to 3.84 µm | ideal 16.5 / 20 and 20 / 20: 0; mmd_ratio at slow 0; 13.5 still 9; bias at fast, 125 °C, 1.71 V: 9 (with a ramped start the periods read 8, 22, 20, out of sequence) |
| 4 | cml2cmos with two inverters (pair inputs swapped), with 3 | ideal 16.5 / 20: 3, worse than 3 alone; 20 / 20: 0 |
| 5 | cml2cmos's tail, pair and mirror doubled (0.4 mA), with 3 | ideal 13.5 / 13.5 still 9, 16.5: 0; nb still 0.44 to 1.15 V, so the first cell's swing limits it, not cml2cmos's current |
| 6 | cml2cmos's first inverter NMOS 0.5 to 1.5 µm (lower trip), with 3 | bias: 0 errors, 9 periods; but mmd_ratio at slow 3 and bias at fast, 125 °C, 1.71 V: 9 |
| 7 | 3's PMOS stack alone | mmd_ratio 9 at all three corners; we read it as modin's longer pulse covering two windows, not checked on the waveforms |
| 8 | latch 3's modin switches lvt, schematic and layout | mmd_ratio 0 at all three corners, bias at fast and hot 0; ideal 20 / 20 still 3; bias 9 |
| 9 | 8, and cml2cmos's first inverter NMOS 1.0 µm | mmd_ratio 0 at all three corners; bias 3 errors: edges come, but cell 2's modout is a 55 to 80 ps runt that peaks at 1.01 V, so the first cell never swallows |

In attempt 9 we read modin's pulse against latch 3's window. At typical, slow and the fast, hot
crossing it rises 330, 278 and 374 ps before the window ends and falls 370, 430 and 333 ps after
it. The fall comes only 145, 82 and 179 ps before the next window opens. The pulse therefore sits
late in its range already at slow, and every change that moved it earlier (3, 6) broke the fast,
hot crossing or slow.

## Fix

The tenth attempt mends the bias: ib_div and ib_dummy take a fifth of the beta multiplier's
current plus a current that falls with temperature, from a Vth-referenced CTAT loop in the bias
block (doc/bias.md, Divider reference). The divider gets 27.9 / 21.8 / 34.4 µA at typical / slow /
fast, 27.5 µA at slow and -40 °C and 27.6 µA at fast, 125 °C and 1.71 V. The MMD and cml2cmos are
unchanged, and the tap stays on the beta multiplier (26 µA into the MMD passed with the tap at
13.5 µA on the ideal deck).

| mmd_ratio, extracted cell, bias block | ib_div | mmd_errors | mmd_periods | MMD power |
|---|---|---|---|---|
| typical | 27.88 µA | 0 | 9 | 4.24 mW |
| slow | 21.85 µA | 0 | 9 | 3.21 mW |
| fast | 34.39 µA | 0 | 9 | 5.44 mW |
| slow, -40 °C | 27.49 µA | 0 | 9 | 3.91 mW |
| fast, 125 °C, 1.71 V | 27.61 µA | 0 | 9 | 3.85 mW |

Those are `signoff sim` runs of this change's tree. The loop first rang for microseconds, so it has
a dominant-pole capacitor, and its start-up was too slow for the model bench's bias deck (1 µA
into a 0.65 pF node), so the start-up puts in 3 µA. The model bench's bias run goes to 1.5 µs for
this start, and the MMD delay decks take ib_div from an operating point of the bias block at the
corner (div_bias) in place of an ideal 20 µA. The MMD draws 0.94 mW more at typical, and at fast
5.44 mW against the 5.5 mW of its budget line. The PLL draws 44.52 mW at typical against 42.67 mW
before (loop bench, CI's runs of 7e0d255 and 68f3776). In the same runs the loop bench's drift
share moved from 7.26 / 22.0 / 24.0% to 8.74 / 33.7 / 49.4% at typical / slow / fast (slow and
fast were already pending); we have not found why.
