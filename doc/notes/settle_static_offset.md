# Loop settles 21 ps off at the PFD inputs

The settle bench at typical (transistor PFD, pump, filter and bias, behavioural oscillator and MMD from the plan's tuning numbers) locked cleanly from a 1 ns lag with vctrl 50 mV high, but the phase error crept from 0 at 4.5 us to +20.9 ps at 8 us and stayed there. It never stays inside +-20 ps, so rqs_meas gives no settle time and the settle_time row fails.

| Run | Pump | Error after 10 us |
|---|---|---|
| settle bench, typical | cp cell | +20.9 ps (divided clock late) |
| same bench, scratch | ideal currents scaled by up and dn | +9.1 ps |

The loop holds zero net charge, so any up/dn asymmetry becomes a static phase offset. The ideal-pump run puts about 9 ps on the PFD and on the different edges at its inputs (the reference's 100 ps ramp through 50 ohm against the inverter that drives fdiv). The cp cell adds about 12 ps, about what 3% of up/down current mismatch over the PFD's 0.4 ns reset overlap would give.

Fix: not made yet. The static offset needs to come down to about 10 ps to leave margin in the 20 ps window, by matching the pump's up and dn charge during the overlap (the replica loop, or switch timing) and checking the PFD's own skew with matched input edges.
