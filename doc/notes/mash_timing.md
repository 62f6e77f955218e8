# MASH missed 8 ns at the slow corner

The first pll_mash chained the ramp subtraction and the three 24-bit accumulators in one clk_div cycle. Synthesised by Yosys onto sky130_fd_sc_hd at ss_100C_1v60 and timed in OpenSTA before any sizing, its worst register-to-register path took 35 ns against the 8.0 ns clk_div constraint. One 24-bit ripple accumulator alone took 10.7 ns, and a prefix adder written out in the RTL came back from ABC nearly as a ripple (7.7 ns).

We split every adder into 6-bit segments that pass their carry through a register. Segment s runs s cycles behind segment 0, each MASH stage one cycle behind the stage before, and the ramp word is built the same way, so the worst path is one 6-bit segment and a mux. The same synthesis now gives 5.75 ns and 1.95 ns of slack before the flow sizes anything. The price is seven clk_div cycles from a word to its ratio, which only shifts where a write lands.
