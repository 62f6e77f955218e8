# pll_mash

pll_mash turns the programmed ratio into one divider ratio a clk_div cycle. A MASH 1-1-1 with 24-bit accumulators adds the fraction, and a triangle ramp lowers the word for the down-spread. The MMD takes `ratio` as 16 + ratio[3:0], so the MASH's offset of -3 to +4 around the integer part lands on 21 to 28 with spread on and stays at 25 with spread off.

## Ports

| Port | Width | Direction | Use |
|---|---|---|---|
| clk_div | 1 | in | MMD output, 8.0 ns constraint |
| rst_n | 1 | in | asserted asynchronously, released in step with clk_div |
| cfg_load | 1 | in | one-cycle request from the clk_div side of the register crossing |
| cfg_spread | 1 | in | spread on |
| cfg_ratio | 5 | in | integer part of the word |
| cfg_frac | 24 | in | fraction in units of 2^-24 |
| preload | 1 | in | loads every register from preload_state on the edge |
| preload_state | 225 | in | pll_mash_pkg::mash_state_t |
| ratio | 4 | out | registered, so it settles within clock-to-output of the edge |
| cfg_pending | 1 | out | a write waits for the top of the ramp |

Reset gives spread off at 25 with cleared accumulators, and `ratio` reads 9 as soon as rst_n is low.

## Ramp

With spread on the word is W − 2^-24 − depth, where W is cfg_ratio + cfg_frac / 2^24 and depth climbs by 1321 × 2^-24 on each of 1587 cycles and falls back on the next 1587. 1321 × 1587 is 0.035% short of 0.125 × 2^24, so for W = 25 the word runs from 25 − 2^-24 down to 24.87504. The ramp steps on clk_div. In lock clk_div averages exactly the reference rate, so the triangle is 3174 reference cycles long on average (31.5 kHz).

## Writes

cfg_load captures the three cfg inputs into a pending word. The pending word is applied on the first edge at which the ramp is at its top, which with spread off is the next edge. That edge starts the new word at the top of a new ramp, and each accumulator stage clears as the new word reaches it. The carries already made by the old word still finish their differences, so the phase lost in a mode change is what was left in the first accumulator, under one ratio unit. With spread off at 25 the ratio is exactly 25 from the third word after the top.

A second write inside four cycles of the last one waits until the first word has reached all segments. cfg_load must be a single-cycle pulse. Held high with spread off, it would clear the accumulators on every cycle.

## Pipeline

Every adder is cut into 6-bit segments that pass their carry through a register, because a 24-bit ripple adder takes 10.7 ns at ss_100C_1v60. Segment s works s cycles behind segment 0 and each stage one cycle behind the one before, so the ratio of a word appears seven edges after the edge that starts it. The worst path in a Yosys and OpenSTA trial at ss_100C_1v60, before sizing, was 5.75 ns.

## Preload

preload loads the whole state, so a bench can start at any point of a run. The loop bench uses the state after edge 1135 of a run with spread on from 25 (ramp index 1128), which sits where the ratio switches between 22 and 28 with little phase of its own (the d_cosim wrapper, pll_mash_cosim, holds the constant and the sequence). pll_ctrl ties preload low.

## Tests

| Target | What runs | Result |
|---|---|---|
| test-rtl-mash | Icarus bench: mean and running error at nine fractions and the spread, writes at the bottom and middle of the ramp, back-to-back writes, preload | 63 passed, 0 failed |
| test-rtl-mash-reset | Icarus reset test with unknown inputs, sampled every 0.5 ns | 6 passed, reset_unknowns = 0 |
| lint-rtl | Verilator 5.046 --lint-only -Wall on pll_mash and the d_cosim wrapper | no warnings |
| test-cosim | smoke deck in ngspice 45 through ivlng, against the Icarus run of the same wrapper | 4 passed, 0 failed |
| test-cosim-verilator | the same deck on the vlnggen build | 4 passed, 0 failed |
