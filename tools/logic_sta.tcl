read_liberty $::env(LOGIC_LIB)
read_verilog $::env(LOGIC_NETLIST)
link_design pll_ctrl

create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name clk_div -period 8.0 [get_ports clk_div]
set_clock_groups -asynchronous -group clk_ref -group clk_div
set_load 0.01 [all_outputs]

# DATA PATHS
# Reset and MASH hold nets are not buffered before the flow, so their
# recovery checks are left to it.
report_checks -path_delay max -to [all_registers -data_pins] -group_path_count 1 -format end
report_checks -path_delay min -to [all_registers -data_pins] -group_path_count 1 -format end
report_checks -path_delay max -to [all_registers -data_pins] -fields {fanout cap} -digits 2
