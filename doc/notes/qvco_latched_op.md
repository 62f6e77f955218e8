# Runs that start from a false operating point

With the coupling of the qvco_coupling_recycling note, the qvco bench stopped at typical and at slow on "band 14 is not below band 13". Two of its 48 tuning runs, band 13 at 0.85 V and band 14 at 0.4 V, began with the tank at 2.0 V differential and xi at -1.65 V, and their frequency was read while that start decayed (2.22 GHz at slow in band 13, below band 14).

Cause: each run's operating point is searched from where the run before it ended, mid-oscillation. From there the search stopped on a point that is no DC solution at all: ip at -0.08 V and in at 1.86 V, with 1.6 V across an ideal coil half. ngspice accepted it after gmin stepping and started the transient from it. The committed circuit never met it in CI; the new one meets it in the same two runs at both corners.

Fix: every run of the qvco bench, of the shared QVCO fit (settle and loop benches) and of qvco_coupling starts with `reset`, which reads the deck again, so the search starts from nothing as the first run does. It costs under 0.5 s a run. The qvco and qvco_coupling benches fail a run whose first sample is not balanced (more than 50 mV across the tank or the buffer outputs).

A second case met on the way: the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) on each pair's p-well stopped the operating point at fast from a run's end state. Gmin and source stepping failed, and the transient operating point ran for over 15 minutes. Not fixed: the diode is left out of the schematic, so each tail lacks about 0.2 pF (0.38 fF/um2 over 700 um2 and its sidewall, less at 1.3 V of reverse bias), which would lower the tails' 2f and weaken the coupling further.
