# The small-signal tank read the oscillator's gain 25% off

The model bench needs the tuning table of all 16 bands, and a 6 ns QVCO transient costs about 10 CPU s, so 16 bands at five control voltages would take the whole 8-minute budget. We first took the shape from the small-signal tank instead. An ac run at 2.2 and 2.8 GHz across core I's tank gives its capacitance C at every band and vctrl, and 1/(2πf)² = a + l·C + c·(C − C(0.85 V)) was fitted to transients of bands 0 and 15 at 0.4, 0.85 and 1.3 V.

The frequency came within 3 MHz of band 8's transients, but the local gain did not (model bench, typical, schematic of the QVCO with the tail-gate MIM coupling):

| Span in band 8 | Transient | Small-signal fit |
|---|---|---|
| 0.4 to 0.625 V | 93 MHz/V | 116 MHz/V |
| 0.625 to 0.85 V | 120 MHz/V | 101 MHz/V |

Cause: the three varactor groups are biased 0.22 V apart, and at the operating point each group's capacitance steps near its own threshold. The running tank swings 0.45 V a side and averages each group over that swing, which moves and smooths the steps. The small-signal curve therefore carries the right total but the wrong wiggle, and the loop's bandwidth follows the local gain.

Fix: the vctrl shape now comes from transients of one band (band 8 at 0.4, 0.625, 0.85, 1.075 and 1.3 V), and the bank from each band's small-signal capacitance at 0.85 V. The varactor term scales linearly with the bank's capacitance, by a factor fitted to bands 0 and 15, since the swing and so the varactors' share change across the bank. Other bands at 0.4 and 1.3 V check the fit, and the bench fails beyond 5 MHz or 3% of gain.

| Corner | Check error | Gain error | Fit residual | Bank scale |
|---|---|---|---|---|
| typical | −0.20 MHz | −0.15% | −0.46 MHz | 0.101 /pF |
| slow | −0.22 MHz | −0.16% | −0.77 MHz | 0.127 /pF |
| fast | −0.11 MHz | +0.07% | −0.09 MHz | 0.059 /pF |

(model bench runs of the working tree, schematic of the QVCO with the PMOS coupling pair; the check is band 12 at 0.4 and 1.3 V, the residual the worst over the nine fit points.) On the tail-gate QVCO, with bands 0 and 15 also fitted at 0.4 V and bands 4 and 12 checking, the check read −1.03 MHz and +0.12% at typical and −2.79 MHz and −0.51% at slow. At typical, the same fit applied to the first run's records agreed with all 48 points of the qvco bench (typical, schematic) within 1.4 MHz, and with each band's gain from 0.4 to 1.3 V within 0.1%. Without the bank scale the gain of band 0 read 5.3% low and band 15's 4.3% high.
