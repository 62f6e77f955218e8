# Flow bench of the control logic

We take pll_ctrl, the control logic in rtl/, through the stock OpenROAD flow (ORFS) for
sky130hd, from RTL to a routed and extracted layout, and time the result at the kit's slow and
fast Liberty corners with a 5% derate. The flow bench (`benches/flow.sh`, command bench `flow`)
runs it and prints three figures: the worst setup slack and the worst hold slack over both
corners, and the violations left after detailed routing.

## What runs

The bench runs the flow's own Makefile from `$FLOW_HOME` with our design configuration
(flow/pll_ctrl/config.mk) and SDC (flow/pll_ctrl/constraint.sdc), up to the final report. Every
file the flow writes stays under `$SIGNOFF_DIR/orfs`; nothing is written under `$FLOW_HOME`.

| Step | What runs |
|---|---|
| synthesis | Yosys 0.69 through the flow's slang front end (SYNTH_HDL_FRONTEND = slang), both packages and the eight modules, flattened |
| floorplan to route | the stock stages: floorplan, tap cells, grid, placement, clock tree, global route with its repair, detailed route, fill |
| after the tree | the flow's own repair is skipped (SKIP_CTS_REPAIR_TIMING = 1); flow/pll_ctrl/post_cts.tcl reads the SDC again with the tree built, repairs setup and hold and legalises |
| final report | the flow's extraction (OpenRCX, its sky130hd rules) writes 6_final.spef |
| corners | for each of slow and fast, one OpenROAD session (flow/pll_ctrl/final_sta.tcl) reads 6_final.odb, that corner's Liberty only, 6_final.spef and our SDC with the tree built |
| figures | tools/flow_figures.py takes the worst slack of the two corner logs and the violation count from the detailed route's metrics (5_2_route.json); a missing or garbled input stops the bench |

The corners are the kit's Liberty, as config.mk gives them to the flow (CORNERS = slow fast).

| Corner | Liberty | Parasitics |
|---|---|---|
| slow | sky130_fd_sc_hd ss_100C_1v60 | the flow's final SPEF |
| fast | sky130_fd_sc_hd ff_n40C_1v95 | the flow's final SPEF |

Each corner is timed in a session of its own, as signoff times a block, and the SDC is read
there again, so the host's budgets count from the final tree's mean arrival. The flow's own
metrics give only the worst of both corners, against the reference register picked after the
tree (finish__timing__setup__ws 0.149 ns and finish__timing__hold__ws 0.111 ns in CI's run of
e5bc6fb, against our 0.1493 and 0.1118 ns).

Not run: the flow's `make lvs` fails as installed, and the bench builds no GDS and runs no DRC
or LVS. The project's sign-off checks (`signoff run`) are the ones that count.

## Clocks

| Clock | Port | Period | Source |
|---|---|---|---|
| clk_ref | clk_ref | 10 ns | the 100 MHz reference |
| clk_div | clk_div | 8.0 ns | the MMD's output; its shortest cycle is ratio 21 at 2.6 GHz, 8.1 ns |

Both are propagated once the tree is built. In CI's run of e5bc6fb the tree reaches the
registers 1.2 to 1.5 ns after the port at slow and 0.5 to 0.6 ns at fast, with 0.15 ns of setup
skew on clk_ref and 0.17 ns on clk_div at slow (the flow's final report). A 5% derate (early
0.95, late 1.05) applies to every cell and net.

## Crossings

Each crossing that the RTL builds has a bound between the two domains and no hold check. Bounds
ignore clock latency. Nothing else crosses: with these exceptions in place, no path between
clk_ref and clk_div is left to the ordinary checks.

| Crossing | From | To | Scheme in the RTL | Constraint |
|---|---|---|---|---|
| clk_div count | clk_div | clk_ref | registered Gray word into two flops | max delay 8.0 ns into gray_meta: every bit within one clk_div period, so a sample is the old count or the new one |
| MASH request | clk_ref | clk_div | toggle into two flops | max delay 8.0 ns into request_meta, one period of the capturing clock |
| MASH acknowledge | clk_div | clk_ref | toggle into two flops | max delay 10 ns into ack_meta, one period of the capturing clock |
| MASH word | clk_ref | clk_div | double buffer, read after the request is seen | max delay 10 ns from buffer: it is written a clk_ref cycle before the request toggles and read two clk_div edges after the request is seen |
| rst_n | outside | both | asynchronous assertion, two-flop release in each clock | max delay 8.0 ns to the four reset-line flops |
| q_leads, vc_low, vc_high | analog | clk_ref | two flops each | max delay 10 ns to the first flop |

Synthesis merges the top bit of the Gray word with the binary count's, so the Gray bound is
written from the clock clk_div to gray_meta's D pins, which holds whatever the source register
is called. The synchronised resets are ordinary paths: their recovery and removal are timed in
their own clock.

## Ports

The budgets of the ports that meet a synchronous host count from the mean clock arrival at our
registers once the tree is built (`at_mean_arrival` from signoff's sdc.tcl); before the tree
they count from the clock. The analog's timing is tied to its own edges, so the ports to the
analog count from the clock at the port.

| Port | Constraint | Why |
|---|---|---|
| reg_wr, reg_addr, reg_wdata | input 3.0 ns max, 0 min, from the mean arrival | a host on clk_ref; a read's combinational path from reg_addr to reg_rdata keeps 4 ns |
| reg_rdata | output 3.0 ns max, 0 min, from the mean arrival | as above |
| win | input 2.5 ns max after the rising edge; 0 min after the falling edge, from the mean arrival | set 1.1 to 1.7 ns after a phase error starts, about 0.3 ns after the reference edge, and sampled at the falling edge; cleared only by clr, which that edge raises |
| q_leads, vc_low, vc_high, rst_n | bounded crossings above | asynchronous |
| bias_en, cp_en, cp_preset, preset_sel, cp_code, band, swap, locked, cal_fail | output 2.0 ns max, 0 min | levels that settle within their cycle |
| clr | output 2.0 ns max, 0 min | rises from the falling edge and is due 2 ns before the next reference edge, so the PFD's 0.45 ns clear is over before the next error starts |
| ratio | output 5.0 ns max on clk_div, 0 min | the MMD wants the new ratio 3 ns after out rises (note "Multi-modulus divider", Ratio timing) |

Inputs are driven by a kit buf_2, win by the PFD's inv_2, and each output carries 10 fF.

## Floorplan

| Item | Value |
|---|---|
| die | 267.9 µm square, core margin 2 µm, 96 rows |
| utilisation | 45% set, 51% after buffering and repair |
| placement density | 0.60 |
| padding | one site each side of every cell in detailed placement; conb_1 keeps its site each side through every legalisation (npc.2) |
| port buffers | kit buf_2 (the flow's own pick is a clock delay cell) |
| global route | the platform's 20% adjustment, with 60% of met1 and 30% of met2 held back |
| cells | 647 flops, 1982 logic cells and inverters, 124 clock buffers and inverters, 174 port and repair buffers, 931 taps, 4 diodes |

Die, utilisation after repair and cells are from CI's run of e5bc6fb. The padding and the layer
adjustments leave the first detailed-route pass fewer met1 shorts at the cells' pins: 695
violations in the first pass and none after the fifth in that run. In an earlier run, not
rerun here, the design of that time had 678 and none after the fourth, and without them started
at 1029 and took five passes; the padding also cut its global route's pin access from about 110
to 65 CPU s. In CI's run of e5bc6fb that pin access took 85 CPU s.

## Results

Routed logic, stock flow, CI's run of e5bc6fb (`signoff sim signoff/rushquadspread.toml flow
--corner typical`):

| Figure | Value | Corner | Worst path |
|---|---|---|---|
| setup_slack_ns | 0.1493 | slow | u_mash.ratio to the ratio port |
| hold_slack_ns | 0.1118 | fast | reg_wdata to u_regs.cfg_frac |
| route_violations | 0 | | after five detailed-route passes, then a diode and four more |

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 0.1493 ns | 0.3106 ns |
| fast | 2.0072 ns | 0.1118 ns |

The worst setup path of each clock is an output whose budget counts from the clock at the port,
ratio on clk_div and clr from toggle (0.265 ns) on clk_ref: the clock tree's 1.3 to 1.5 ns at
slow is part of the path. Between registers the worst setup slack at slow is 0.41 ns on clk_div
(the MASH's ratio) and 0.53 ns on clk_ref (the band search's rank). The worst hold slack between
registers at fast is 0.20 ns on clk_div; on clk_ref our fast session logs only reg_wdata paths,
and the flow's final report gives 0.19 ns (gray_meta to gray_sync). Recovery keeps 3.84 ns at
slow (the lock detector's falling-edge reset) and removal 0.14 ns at fast (the MASH's reset from
u_cross.hold). The tightest crossing bound is the Gray word's bit 9, with 6.80 ns to spare.

The extraction covers all 3141 nets of the detailed route. That the SPEF annotates every driven
net, and that the 105 drivers without parasitics drive nothing (unused adder outputs, unused
ties and inputs, the tree's dummy loads), is from an earlier run: the corner sessions do not
report annotation, and CI's logs of e5bc6fb do not give it.

## CPU

The bench took 580.9 CPU s (cpu_s) in CI's run of e5bc6fb, on two threads (NUM_CORES = 2), 6.4
minutes of wall time by the run folder's file times.

| Stage | CPU s |
|---|---|
| synthesis to detailed placement | 43.7 |
| clock tree and repair | 12.2 |
| global route (pin access 85, antenna repair, repair and routes) | 109.9 |
| detailed route (pin access 75, five passes 158; a diode, pin access 80, four passes 46) | 378.7 |
| fill and final report with extraction | 12.6 |
| the flow's make and scripts between stages | 17.7 |
| two corner sessions and the figures | 6.2 |

An earlier layout took 347.4 CPU s with a single detailed route, and 406 CPU s in another
earlier run while other benches shared the machine. Pin access runs once for the global
route and again inside each detailed route: three times in CI's run of e5bc6fb, 240 s of the
total. A net that breaks the antenna rule after the detailed route costs the flow a diode and a
second detailed route with its own pin access. In that run one net did: the second route had 18
violations in its first pass and none after the fourth, and cost about 130 s more. A change to
the RTL or the floorplan can bring such a net or take it away. The flow draws no random numbers;
two runs of an earlier configuration gave the same figures and the same detailed-route passes,
and e5bc6fb ran once.

Placement without its timing-driven and routability-driven modes (GPL_TIMING_DRIVEN = 0,
GPL_ROUTABILITY_DRIVEN = 0) took 461.4 CPU s in one scratch run of 8996599's configuration
with those two lines added, against 347 to 366 s in earlier stock runs, with setup slack
0.2368 ns and hold slack 0.0882 ns: the routes got longer, so the stock modes stay.
