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
tree (finish__timing__setup__ws 0.241 ns and finish__timing__hold__ws 0.112 ns in this run,
against our 0.2411 and 0.1130 ns).

Not run: the flow's `make lvs` fails as installed, and the bench builds no GDS and runs no DRC
or LVS. The project's sign-off checks (`signoff run`) are the ones that count.

## Clocks

| Clock | Port | Period | Source |
|---|---|---|---|
| clk_ref | clk_ref | 10 ns | the 100 MHz reference |
| clk_div | clk_div | 8.0 ns | the MMD's output; its shortest cycle is ratio 21 at 2.6 GHz, 8.1 ns |

Both are propagated once the tree is built. The tree reaches the registers about 1.3 ns after
the port at slow and 0.5 ns at fast, with 0.16 ns of setup skew on clk_ref and 0.11 ns on
clk_div at slow. A 5% derate (early 0.95, late 1.05) applies to every cell and net.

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
| die | 268.1 µm square, core margin 2 µm, 96 rows |
| utilisation | 45% set, 51% after buffering and repair |
| placement density | 0.60 |
| padding | one site each side of every cell in detailed placement; conb_1 keeps its site each side through every legalisation (npc.2) |
| port buffers | kit buf_2 (the flow's own pick is a clock delay cell) |
| global route | the platform's 20% adjustment, with 60% of met1 and 30% of met2 held back |
| cells | 647 flops, 1927 logic cells and inverters, 124 clock buffers and inverters, 173 port and repair buffers, 931 taps |

The padding and the layer adjustments leave the first detailed-route pass fewer met1 shorts at
the cells' pins: 678 violations in the first pass, none after the fourth. Without them the same
design started at 1029 and took five passes. The padding also cuts the global route's pin
access from about 110 to 65 CPU s.

## Results

Routed logic, stock flow, this run (`signoff sim signoff/rushquadspread.toml flow --corner
typical`):

| Figure | Value | Corner | Worst path |
|---|---|---|---|
| setup_slack_ns | 0.2411 | slow | u_mash.ratio to the ratio port, and toggle to clr |
| hold_slack_ns | 0.1130 | fast | reg_wdata to u_regs.cfg_frac |
| route_violations | 0 | | after four passes of the detailed route |

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 0.2411 ns | 0.3303 ns |
| fast | 1.9995 ns | 0.1130 ns |

Both worst setup paths are outputs whose budget counts from the clock at the port: the clock
tree's 1.3 ns at slow is part of the path. Between registers the worst setup slack at slow is
0.38 ns on clk_div (the MASH's ratio) and 0.43 ns on clk_ref (the band search's rank), and the
worst hold slack at fast is 0.18 ns. Recovery keeps 3.79 ns at slow (the lock detector's
falling-edge reset) and removal 0.15 ns at fast. The tightest crossing bound is the Gray word's
bit 9, with 6.77 ns to spare. The SPEF annotates every driven net; the 105 drivers
without parasitics drive nothing (unused adder outputs, unused ties and inputs, the tree's
dummy loads).

## CPU

The bench took 347.4 CPU s (cpu_s) in this run, on two threads (NUM_CORES = 2), 3.5 minutes of
wall time.

| Stage | CPU s |
|---|---|
| synthesis to detailed placement | 33 |
| clock tree and repair | 8.5 |
| global route (pin access 64, repair and routes) | 82.8 |
| detailed route (pin access 67, four passes 117) | 194.0 |
| fill and final report with extraction | 10.8 |
| the flow's make and scripts between stages | 14 |
| two corner sessions and the figures | 3.6 |

The same layout took 406 CPU s in an earlier run while other benches shared the machine. Pin
access runs twice, once for the global route and again inside the detailed route, and costs
about 130 s of the total. A net that breaks the antenna rule after the detailed route costs the
flow a diode and a second detailed route with its own pin access, about 100 to 150 s more; this
layout has none, but a change to the RTL or the floorplan can bring one back. The flow draws no
random numbers, and two runs of this configuration gave the same figures and the same
detailed-route passes.

Placement without its timing-driven and routability-driven modes (GPL_TIMING_DRIVEN = 0,
GPL_ROUTABILITY_DRIVEN = 0) took 461.4 CPU s in one scratch run of 8996599's configuration
with those two lines added, against 347 to 366 s, with setup slack 0.2368 ns and hold slack
0.0882 ns: the routes got longer, so the stock modes stay.
