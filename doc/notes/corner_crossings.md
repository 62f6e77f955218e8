# The pump loses its dn current at 1.3 V when slow and cold

Design review DR22 asks for each block's shortest bench at the corners' crossings: slow
transistors at -40 °C, and fast transistors at 125 °C with 1.71 V. We ran the QVCO's bands and the
pump this way, once, outside CI (`signoff sim ... --corner slow --at temp=-40` and
`--corner fast --at temp=125 --at vdd=1.71`, schematic, scratch configurations rq-me-ysc,
rq-me-yfh, rq-me-cpsc, rq-me-cpfh and rq-me-cptb).

| Bench and figure | slow, -40 °C, 1.71 V | fast, 125 °C, 1.71 V | Row |
|---|---|---|---|
| qvco, band_low | 2.190 GHz | 2.305 GHz | ≤ 2.45, met |
| qvco, band_high | 2.780 GHz | 2.827 GHz | ≥ 2.56, met |
| qvco, band_overlap | 0.592 | 0.740 | ≥ 0.3334, met |
| qvco, quadrature error with no mismatch | 0.05° | -0.22° | |
| qvco, least one-sided band margin | -12.4 MHz | +1.6 MHz | |
| cp_offset at 0.4 / 0.85 / 1.3 V | +2.85 / +1.28 / +36.2 fC | +0.66 / +0.05 / -0.64 fC | ±0.3 fC, missed but 0.85 V at fast and hot |
| cp_tb, up and dn at 1.3 V, code 01 | 81.8 / 58.4 µA | not run | |
| cp_tb, compliance | 0.13 to 1.10 V | not run | |

The pump fails at the slow and cold crossing. At 1.3 V its dn current falls by a third at codes 00
to 10 (43.9, 58.4 and 72.9 µA against 61.6, 81.8 and 102.0 µA up), and its upper
compliance falls to 1.10 V, where slow at 125 °C had 1.36 V. The lock window lets vctrl reach 1.1 V
and the plan's gain count presets it to 1.3 V, so at this crossing the loop gain at the high lock points
drops and the pump's static offset grows to 36 fC a cycle. We have not found which device leaves
saturation. The dump buffer's top cascode has about 0.4 V between vdd and out at 1.3 V and 1.71 V,
and a colder threshold takes more of it; that was not probed. Not fixed; listed under crossings.

Not run at the crossings: the QVCO's start and quadrature, the loop, and passives at one corner
against transistors at the other.
