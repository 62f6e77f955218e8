current_design pll_ctrl

# CLOCKS
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
# The MMD's shortest cycle is ratio 21 at 2.6 GHz, 8.1 ns.
create_clock -name clk_div -period 8.0 [get_ports clk_div]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
# The PFD's window latch leaves through an inv_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports win]
# 10 fF, the wire load that the PLL's deck puts on each logic net.
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budgets of the clk_ref ports that meet the host count from the mean clock arrival at our
# registers once the tree is built ('signoff help timing').
source /opt/signoff/sdc.tcl
set host [at_mean_arrival clk_ref]

# REGISTER PORT
# A host on clk_ref, 3 ns each way, so a read's combinational path from reg_addr to
# reg_rdata keeps 4 ns.
set reg_in [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$host -max 3.0 $reg_in
set_input_delay {*}$host -min 0.0 $reg_in
set_output_delay {*}$host -max 3.0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$host -min 0.0 [get_ports {reg_rdata[*]}]

# FROM THE ANALOG
# win is cleared only by clr's rising edge, which the falling edge raises through a flop and
# an XOR, so it holds past the falling-edge sample.
set_input_delay {*}$host -clock_fall -min 0.0 [get_ports win]
# It is set 1.1 to 1.7 ns after a phase error starts, and an error starts about 0.3 ns after
# the reference edge at the PFD's inputs (cell pfd, clear pulse); the sample is half a cycle on.
set_input_delay -clock clk_ref -max 2.5 -add_delay [get_ports win]

# q_leads, vc_low and vc_high are asynchronous, into two-flop synchronisers: each bound to one
# period of the capturing clock, as every synchroniser below. Their clock only marks them as
# constrained; the bound replaces the check.
set async_in [get_ports {q_leads vc_low vc_high}]
set_input_delay -clock clk_ref 0.0 $async_in
set_max_delay 10.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# rst_n asserts asynchronously and is released through a two-flop line in each clock, bound to
# the shorter period.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# TO THE ANALOG
# Levels that the analog reads over many cycles, each settled within its cycle. clr rises from
# the falling edge and is due 2 ns before the next reference edge, so the PFD's 0.45 ns clear
# is over before the next phase error starts.
set to_analog [get_ports {bias_en cp_en cp_preset preset_sel[*] cp_code[*] band[*] swap clr locked cal_fail}]
set_output_delay -clock clk_ref -max 2.0 $to_analog
set_output_delay -clock clk_ref -min 0.0 $to_analog

# The MMD wants its new ratio 3 ns after out rises (Multi-modulus divider, Ratio timing).
set_output_delay -clock clk_div -max 5.0 [get_ports {ratio[*]}]
set_output_delay -clock clk_div -min 0.0 [get_ports {ratio[*]}]

# CLOCK CROSSINGS
# Gray count, clk_div to clk_ref: each bit within one clk_div period, so the sampled word is
# at most one count off.
set gray_meta [get_pins u_count.gray_meta*/D]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk_div] -to $gray_meta
set_false_path -hold -from [get_clocks clk_div] -to $gray_meta

# Configuration request toggle, clk_ref to clk_div, into a two-flop synchroniser.
set request_meta [get_pins u_cross.request_meta*/D]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk_ref] -to $request_meta
set_false_path -hold -from [get_clocks clk_ref] -to $request_meta

# Its acknowledge, clk_div to clk_ref, the same way.
set ack_meta [get_pins u_cross.ack_meta*/D]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_div] -to $ack_meta
set_false_path -hold -from [get_clocks clk_div] -to $ack_meta

# Configuration word, clk_ref to clk_div: the buffer is written a clk_ref cycle before the
# request toggles and read two clk_div edges after the request is seen, so one clk_ref period
# holds it stable with two clk_div periods to spare.
set buffer [get_cells u_cross.buffer*]
set_max_delay 10.0 -ignore_clock_latency -from $buffer -to [get_clocks clk_div]
set_false_path -hold -from $buffer -to [get_clocks clk_div]
