current_design pll_ctrl

# clocks
create_clock -name clk_ref -period 50 [get_ports clk_ref]
create_clock -name clk_div -period 20 [get_ports clk_div]
set_clock_uncertainty 0.25 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port and outputs, timed against the reference
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_ref -max 10 $register_inputs
set_input_delay -clock clk_ref -min 1 $register_inputs
set_output_delay -clock clk_ref -max 10 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# gray counts into the reference synchronisers
# Bounded to one clk_div period, not cut, so that the count's bits reach their first stage within one
# count step of each other and the synchroniser sees at most one changed bit. Only the gray counters
# are clocked by clk_div, and nothing returns from clk_ref.
set_max_delay 20 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# asynchronous inputs
# vlo, vhi and rst_n are referred to clk_ref only so that every input has a clock; the bounds below
# replace that clock's setup check and their hold checks are cut.
set_input_delay -clock clk_ref 0 [get_ports {vlo vhi rst_n}]

# window comparators into their synchronisers
# vlo and vhi change at any time against clk_ref and are sampled by two-flop synchronisers, so only
# their wire delay is bounded, to a tenth of the reference period.
set_max_delay 5 -ignore_clock_latency -from [get_ports {vlo vhi}]
set_false_path -hold -from [get_ports {vlo vhi}]

# asynchronous reset
# rst_n asserts every flop at once and its release is retimed by reset_sync in clk_ref and is
# harmless to the gray counters, whose first count changes bit 0 alone. Only its spread is bounded.
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
