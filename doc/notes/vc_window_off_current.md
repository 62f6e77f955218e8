# vc_window draws 93 uA with en low

With en low, the first cut pulled o1h to vss and o1l to vdd, so that each second stage held its
flag on the side that reads inside the window. The input pairs still conduct with their tails
off: with en low, vhi sits at vdd, and vctrl at 1.5 V turned on both XMh1 and XMh2, so current
ran from vdd through the diode XMh3, the pair and the pull-down on o1h. The low comparator did
the same through XMl_off, XMl2, XMl1 and XMl3 with vctrl at 0.3 V. The vc_window_tb deck read
176 uW with en low at fast (93 uA at 1.89 V, vctrl 1.5 V).

Fix: each pull now ties a first-stage output to the rail that its own diode side already sits
at (o1h to vdd, o1l to vss), which leaves no path through the pair, and a second pull sets each
second-stage output on the inside-the-window side. The same deck reads 0.16, 0.66 and 13 nW
with en low (fast, typical, slow).
