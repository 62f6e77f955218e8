# The high gain preset read 2% short through the preset switches

The gain count takes the difference of two counts, one at each preset, and the logic reads it
over a nominal 0.9 V. During each count C1 follows the preset through R1, and its current
(up to 63 µA after the step from the low preset) flows through the driver and both switches, so
vctrl sits short of the preset by that current times their resistance.

In the first cut the high preset's path was 525 Ω at the pump's out at typical: the pump's
preset switch at W 20 µm, whose NMOS is off at 1.3 V and whose lvt PMOS carries the preset alone,
and a 40 µm standard PMOS select switch in the bias block. The preset_tb deck read vctrl 17.5 mV
below the high preset over its count window, and the difference of the two windows 2.2% short
of the presets' span (typical, schematic). The low preset's path was 163 Ω, since both NMOS
switches conduct well at 0.4 V.

Fix: the pump's preset PMOS is 60 µm and the high select switch 80 µm. The path is then
231 / 297 / 178 Ω at typical / slow / fast, and the span reads 1.1 / 1.4 / 0.9% short (preset_tb
at each corner, schematic). The rest is the driver and the NMOS switches, and each halving
costs switch area on vctrl's side for a fraction of a count. The wider PMOS adds no measurable
leakage: with the pump and its preset off, out draws at most 0.11 nA at slow and 125 °C.

The model ties the pump node to the preset's DC level and does not carry this drop.
