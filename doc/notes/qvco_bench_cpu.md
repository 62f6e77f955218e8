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

Fix so far: qvco uses res_high_po, the tuning points are 6 ns long (read from 3 ns) with a step of 50 points a cycle at each band's fast-corner frequency, and the start-up run is a bench of its own. With the two cml_div23 first stages in, the runs still take:

| Bench | typical | slow | fast |
|---|---|---|---|
| qvco | 863 s | 803 s | 857 s |
| qvco_start (450 ns) | 1173 s | not run | not run |

Not fixed: the rest is in the load cells' bias resistors, and the profile above suggests res_high_po of the same values would roughly halve it.
