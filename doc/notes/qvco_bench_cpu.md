# The qvco bench overran its CPU budget

The first qvco bench ran 16 bands at three control voltages, 13 ns each, and timed out at 15 minutes at typical (about 18 s a point). The budget is 8 minutes a corner (architecture, Budgets).

We timed 5 ns of one point (typical, band 8, 0.85 V) with parts of the load removed:

| Deck | CPU |
|---|---|
| whole bench circuit, qvco still on res_xhigh_po | 11.7 s |
| same, every res_xhigh_po replaced by a plain resistor | 4.7 s |
| whole bench circuit, qvco on res_high_po | 11.5 s |
| without seq_det | 7.8 s |
| without both cml_buf and their serializer loads | 8.3 s |
| without both cml_tap, their divider inputs and seq_det | 6.8 s |
| qvco and coils alone | 2.8 s |
| qvco alone with its 12 varactors as fixed capacitors | 1.6 s |

Cause: res_xhigh_po's body is a behavioural resistor whose value is an expression of its own voltage, and each instance costs about as much as a large transistor. The bench holds 34 of them in cml_buf, cml_tap, seq_det and cml_div23. The kit varactor is a behavioural charge and costs about as much again.

Fix so far: qvco uses res_high_po, the tuning points are 6 ns long (read from 3 ns) with a step of 50 points a cycle at each band's fast-corner frequency, and the start-up run is a bench of its own. The 34 bias resistors of the load cells are now res_high_po of the same resistance as well (the note on the CML bias resistors has the values). The qvco bench, run once at each corner before and after that change, on one core each (cpu_s of the bench, schematic):

| Bench | typical | slow | fast |
|---|---|---|---|
| qvco, load cells on res_xhigh_po | 525 s | 676 s | 871 s |
| qvco, load cells on res_high_po | 439 s | 535 s | 631 s |
| qvco_start (450 ns), the earlier run on res_xhigh_po | 1173 s | not run | not run |

Typical is now within the 8 minutes; slow (8.9 minutes) and fast (10.5 minutes) are still over it, though under the 15 minutes that no bench may pass. band_low, band_high and band_overlap moved by under 0.05% at every corner.

The gain is 16% to 28%, not the half that the profile above suggested. The machine ran six to eight other ngspice processes during these runs, and one 6 ns point (band 8, 0.85 V, typical) repeated three times read 7.2 to 10.2 s on res_high_po and 10.5 to 14.4 s on res_xhigh_po, so each figure here can move by about 20% from run to run. Device evaluation is about 70% of that point's time. One run of the qvco with its coils alone took 2.3 s; runs with single load cells removed gave figures too scattered to rank them.

Not fixed: qvco at slow and fast. Most of the point's time is now in the load cells, which hold only transistors, MIMs and linear kit resistors. qvco_start has not been run since the change.
