# Pump lost charge at every switching edge

The first PFD drove each pair of steering switches with complementary signals that crossed at
mid-rail. The pump's source nodes sit near 1.1 V (ps) and 0.78 V (ns), so at 0.9 V both switches
of a pair are off, ps and ns float, and each edge spilled charge. With ref and fdiv aligned the
pump put -7.4 fC a cycle into the filter at typical, worth a ripple of about 300 uV at f_ref
(-76 dBc at 100 MHz/V).

Two changes were needed.

- The PFD now overlaps each pair: both PMOS gates are low, and both NMOS gates high, while they
  cross. A first version used and2/or2 against nor2/nand2 gates, which gave the PMOS pair about
  170 ps of overlap and the NMOS pair 30 ps. During an overlap half the current goes to dump, so
  the difference came out as -12 fC a cycle. One-stage nor2/nand2 gates on a three-inverter chain
  give both pairs the same total overlap (one and three inverter delays, in opposite order).
- dump carries 1 pF. In the overlaps dump has one current for 50 to 100 ps, far faster than its
  buffer, and it moved by 60 mV without the capacitor.

With these two the aligned-edge charge was -3.9 fC a cycle at typical, mostly the source arrays'
drain capacitance (about 150 fF on ps) moving by 40 mV while both switches conduct. The pump's
enable gates (two-stage and2/or2 on all four switch gates) later evened the edges further: the
pfdcp bench now reads -0.6 fC a cycle and a ripple of 19 uV at typical (-100 dBc at 100 MHz/V).
