###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
create_clock -name clk_ref -period 50.0000 [get_ports {clk_ref}]
set_clock_transition 0.1500 [get_clocks {clk_ref}]
set_clock_uncertainty 0.2500 clk_ref
set_propagated_clock [get_clocks {clk_ref}]
create_clock -name clk_div -period 20.0000 [get_ports {clk_div}]
set_clock_transition 0.1500 [get_clocks {clk_div}]
set_clock_uncertainty 0.2500 clk_div
set_propagated_clock [get_clocks {clk_div}]
set_input_delay 1.0000 -clock [get_clocks {clk_ref}] -min -add_delay [get_ports {reg_addr[0]}]
set_input_delay 10.0000 -clock [get_clocks {clk_ref}] -max -add_delay [get_ports {reg_addr[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk_ref}] -min -add_delay [get_ports {band[0]}]
set_output_delay 10.0000 -clock [get_clocks {clk_ref}] -max -add_delay [get_ports {band[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
