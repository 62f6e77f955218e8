# Bias and vctrl presets

The bias block makes every reference current of the PLL and the voltages that the pump's preset
switch puts on the loop filter while the loop is open. A beta multiplier with a start-up branch
sets 20 µA, and eight equal PMOS copies give one output to each receiver (note "Bias outputs shared
between receivers"). The divider and its dummy take a share of the beta multiplier and a share of
a CTAT reference, below. A switch in the mirror's supply cuts every output with en low (note "Bias
outputs leak with en low").

## Divider reference

The beta multiplier's current goes as 1/(µR²), so it rises with temperature: 13.5 µA at slow and
−40 °C against 20.0 µA at slow (125 °C). The MMD's first stage loses its swallow at 2.9 GHz below
about 24 µA at slow and −40 °C, and cml2cmos stops toggling at 13.5 µA (note "The divider
stops at slow and -40 °C on the bias block's current"). So ib_div and ib_dummy take a fifth of the
beta multiplier's current plus a current that falls with temperature.

The CTAT reference is a Vth-referenced loop: Mc1's gate-source voltage sits across Rc, and Mc2,
a follower onto Rc, closes the loop, so its current is Vgs(Mc1)/Rc, 8.5 µA at typical. Mc1 runs
in weak inversion (0.07 µA/µm with the start-up's current), where its Vgs falls about 0.9 mV/K,
so the current falls by about a third from −40 to 125 °C. Rc is high_po, as the beta multiplier's
resistor. A 0.65 pF gate capacitor at Mc1's drain is the loop's dominant
pole; without it the loop rang for microseconds. The loop has a zero-current state, so a PMOS copy
of the mirror puts about 3 µA into Mc1's drain, which starts it within 1 µs of en at every corner
and at slow and −40 °C, inside the sequencer's 3 µs bias wait. With en low the loop's supply is
the switched one and its drain is pulled low.

Each of the two outputs is a fifth of M3 plus 2.9 copies of the loop's PMOS. The dummy is a whole
first stage beside the divider's, so it takes the same current.

The preset voltages are vmid, which holds vctrl through start, the order check and the band
search, and the two gain presets, at which the logic counts the chosen band to set the pump code
("Control logic", Gain measurement and pump code). The logic's preset_sel picks one of them onto a
single node, vpre, and the pump's preset switch ties its output to vpre while cp_preset is high.

## vmid

vmid is 0.4722 of vdd from a divider of two high_po resistors, buffered by a servo amplifier and a
class AB diamond whose replica the servo holds at the divider's tap. Its output resistance is 0.5
to 0.6 kΩ. The diamond's output pair needs a gate drive above vmid plus an NMOS threshold with
body effect, and below vmid less a PMOS threshold, so it cannot reach 0.4 or 1.3 V. The gain
presets therefore have drivers of their own.

## Gain presets

The presets are 4/18 and 13/18 of vdd (0.400 and 1.300 V at 1.8 V), from one divider of eighteen
equal high_po units, as in vc_window. The ratios hold over process and temperature, and the span
follows vdd. We chose that on purpose. The pump's current is a fixed share of vdd across a
resistor of R1's type (Icp × R1 ∝ vdd), and the count difference d is the band's gain times the
span. The logic picks the code whose current times d is nearest a fixed product, so the code
falls as vdd rises, and the loop gain Icp × R1 × Kvco stays where it was at 1.8 V. With a fixed
span the loop gain would follow vdd by ±5%.

Each preset has a two-stage amplifier in unity gain, which holds its own output at the tap. The
low preset uses an lvt PMOS pair (0.38 V leaves no room under an NMOS pair) and an NMOS output
that sinks, since C1 sits above the low preset after vmid. The high preset is the mirror image,
with an NMOS pair and a PMOS output that sources. Each output stage runs at 40 µA, and a Miller
capacitor of 2 pF with a 2 kΩ zero resistor puts unity gain near 5 to 7 MHz, against a second
pole of 14 to 20 MHz with the filter's 5 pF on the output. A two-stage amplifier holds its
output to a few tens of ohms below the loop's bandwidth, where R1's current changes.

Both drivers run whenever en is high, so a select switch always closes onto a node that is
already at its level. preset_sel 0 (and the unused 3) closes a transmission gate from vmid, 1 an
NMOS switch from the low driver, and 2 a PMOS switch from the high driver. Each switch sees
about 1.3 V of gate drive at its preset.

The pump's preset switch is an NMOS and an lvt PMOS. At the high preset the NMOS is off and the
PMOS carries it alone, so the PMOS is 60 µm, three times the NMOS (note "The high gain preset
read 2% short through the preset switches"). With the pump's preset open, only this switch
reaches vctrl, and vpre sits at vmid as before, so the static offset does not move. The off
pump's out draws at most 0.11 nA at slow and 125 °C over 0.4 to 1.3 V, which is 0.01 ps of
static offset at 100 µA.

The drivers, the divider and the decode add 0.19 mW to the block (bias_dc, typical).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.8 V | |
| en | in | CMOS | high turns the block on; low cuts every output and driver |
| preset_sel1, preset_sel0 | in | CMOS | the logic's preset_sel: 0 vmid, 1 low gain preset, 2 high gain preset, 3 as 0 |
| vpre | out | 0.38 to 1.37 V | the selected preset, to the pump's preset switch |
| ib_vco, ib_cp, ib_buf_i, ib_buf_q, ib_tap_i, ib_tap_q, ib_seq, ib_c2c | out | 20 µA sourced | one receiver each; ib_c2c biases vc_window, since cml2cmos takes its bias from the MMD's first stage |
| ib_div, ib_dummy | out | 27.9 / 21.8 / 34.4 µA sourced at typical / slow / fast, 27.5 µA at slow and −40 °C | the MMD and the dummy first stage; a share of the beta multiplier and of the CTAT reference |

The pump's port that was vmid is now vpre. Its other ports are unchanged.

## Results

The figures come from preset_tb and bias_dc on the schematic, run with `signoff sim` at each
corner on the working tree of this change. preset_tb reads the levels and the resistance at the
pump's out (both switches and the driver, from 20 µA sunk and sourced) at operating points. Its
transient presets the loop filter, with 1.5 pF for the varactors on vctrl, at vmid, then steps
preset_sel to 1, 2 and 0 at the count's pace (171 cycles each), with C1 starting at vmid. A
window's error is the mean of vctrl from 10 cycles after the step to the end of the 160 counting
cycles, less the level. The span error is the difference of the two windows' means against the
difference of the levels, which is the count difference's error.

| Figure | typical | slow | fast |
|---|---|---|---|
| vdd | 1.80 V | 1.71 V | 1.89 V |
| vmid (preset_mid_v) | 0.8504 V | 0.8081 V | 0.8931 V |
| low preset (preset_low_v) | 0.4016 V | 0.3818 V | 0.4214 V |
| high preset (preset_high_v) | 1.3004 V | 1.2355 V | 1.3654 V |
| span over vdd (preset_span_frac) | 0.4993 | 0.4993 | 0.4995 |
| resistance at out, vmid / low / high | PENDING |
| vctrl against the low preset over its window (preset_low_err_mv) | +2.65 mV | +4.50 mV | +1.88 mV |
| vctrl against the high preset over its window (preset_high_err_mv) | −6.95 mV | −7.14 mV | −6.42 mV |
| span error (preset_span_err_pct) | −1.07% | −1.36% | −0.88% |
| vctrl within 5 mV of the low preset after the step | 50 ns | 672 ns | 33 ns |
| C1 above vmid when the loop closes (c1_close_off_mv) | 199 mV | 163 mV | 242 mV |
| out current, pump and preset off, 0.4 to 1.3 V (preset_off_leak_na) | 0.002 nA | 0.11 nA | 0.002 nA |
| block power, en high (bias_dc power_uw) | PENDING |

vctrl never comes within 5 mV of the high preset inside its window, since C1's current through
231 to 297 Ω holds it 5 to 7 mV short. The count error that matters is the span error: 1.4% at
worst, against the count's own resolution of one count in 5.8 (17%). At 100 MHz/V it is 0.08 of
a count.

When the logic goes back to vmid and closes the loop 10 cycles later, vctrl is at vmid but C1 is
still 0.16 to 0.24 V above it, since it followed the high preset for 1.7 µs. The loop starts with
that charge on C1, and the model carries it (C1 follows the preset through R1).

The combined impedance of the driver and the filter at the pump's out stays below the filter's
own from 10 kHz to 200 MHz at every corner, in a scratch ac run of the same deck, so the
drivers add no resonance with the filter. The preset steps settle without ringing.

The divider reference, from bias_dc and mmd_ratio on the schematic (`signoff sim` of this
change's tree; the crossing with `--at temp=-40`):

| Figure | typical | slow | fast | slow, −40 °C |
|---|---|---|---|---|
| beta multiplier's outputs (bias_dc ib_vco_ua) | 19.84 µA | 19.95 µA | 20.53 µA | 13.46 µA |
| ib_div and ib_dummy (bias_dc, mmd_ratio ib_div_ua) | 27.88 µA | 21.85 µA | 34.39 µA | 27.49 µA |
| start from en, every output within 2% (bias_dc bias_start_ns) | 311 ns | 306 ns | 297 ns | 394 ns |
| block power, en high (bias_dc power_uw) | 0.86 mW | 0.79 mW | 0.96 mW | 0.57 mW |
| outputs' current with en low (bias_dc ib_off_na) | 0.03 nA | 0.62 nA | 0.02 nA | 0.02 nA |

Mismatch is not in sign-off. PENDING
