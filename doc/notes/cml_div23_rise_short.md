# A lower resistor row's rise landed on a load's head

The layout script places the cell's resistors in rows below the channel, and each head rises to its
track on met3. In the first placement the bias row started at the same x as the load row above it,
so gp's rise ran through the via stack on XR31's vdd head: a short between gp and vdd, which the
script's own check stopped before DRC (rises of different nets under 0.8 um apart).

Fix: each resistor of the lower rows, and each MIM's rise, is slid right from its start until both
heads lie at least 0.8 um from every rise already placed, so they pass between the heads above.
