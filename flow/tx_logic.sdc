current_design tx_logic

# clk2 comes from the same source as clk1, its rising edges on clk1's
create_clock -name clk1 -period 1000 [get_ports clk1]
create_clock -name clk2 -period 500 [get_ports clk2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay 200 -clock clk1 [get_ports {payload* sideband_in* reset}]
set_output_delay 200 -clock clk1 [get_ports {sideband_out* long_mode}]
set_output_delay 100 -clock clk2 [get_ports lane_bits*]
