# vc_window flags pulse after en rises

In the first runs of vc_window_tb, with vctrl at 0.85 V (inside the window), vc_low rose for
28 ns and vc_high for 6 ns after en rose. Two causes: the divider's enable switch sat at its
foot, so with en low both taps floated to vdd and vlo started above vctrl; and each comparator
starts from whichever side its off state leaves it, then crosses to the right one once its tail
runs.

Fix: the divider's switch now sits between the taps, so with en low vhi rises to vdd and vlo falls
to vss, both on the inside-the-window side. A start-up mask holds both flags low until a 2 uA
copy of the bias has charged a 0.45 pF MIM past an inverter: 156, 182 and 127 ns after en
(typical, slow, fast), against 13 ns for the comparators to settle at slow. A MOS cap in its
place held only 100 ns at typical, not the 250 ns expected, since it loses most of its value
below threshold, where the node spends the wait. The deck counts each flag's edges over the run
(vc_low_edges 4, vc_high_edges 2); any pulse adds two.

The logic reads the flags only 16 reference cycles after lock, so the pulses could not reach a
decision; the mask keeps the flags clean for any other reader.
