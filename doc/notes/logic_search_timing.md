# Band search missed 10 ns at the slow corner

The first pll_band_search chose the pump code by forming Icp × d for the four codes and taking
the nearest to 576, and it ranked a count by computing 5c − 798 and its magnitude, all in the
cycle that the count window closed. Mapped onto sky130_fd_sc_hd at ss_100C_1v60 by Yosys and ABC
and timed in OpenSTA, with no buffering, the worst clk_ref path (count_high through the products
to the code register) took 19.2 ns against 10 ns.

Fix: the code rule is monotonic in d, so the package turns it into three thresholds at
elaboration and the logic only compares d with them. The distance is replaced by a rank that
needs one subtraction, the window's count and its rank are registered when the window closes,
and the neighbour stage registers its cache look-up a cycle before it uses it. The same trial
(`make logic-timing`) now gives −1.2 to +0.8 ns on clk_ref depending on the mapping, on paths
whose last nets have a fanout of 24 to 26 and no buffer. Each window is one cycle longer and
each neighbour look-up one cycle, about 0.1 µs in all.
