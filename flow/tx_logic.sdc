current_design tx_logic

# clocks
# clk2 comes from the same source as clk1, its rising edges on clk1's, so the two are timed together.
create_clock -name clk1 -period 1000 [get_ports clk1]
create_clock -name clk2 -period 500 [get_ports clk2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# core side of the sending die, half the word clock each side of the port
set_input_delay 500 -clock clk1 [get_ports payload*]
set_output_delay 500 -clock clk1 [get_ports {sideband_out* long_mode}]

# ser16to8 launches lane_bits on clk2's falling edge and mux8to2 latches them on the next one. 125 ps of
# the cycle are left to the wire and the latch's setup, and the latch needs them held 20 ps past its edge.
set_output_delay -max 125 -clock clk2 -clock_fall [get_ports lane_bits*]
set_output_delay -min -20 -clock clk2 -clock_fall [get_ports lane_bits*]

# sideband_in comes from the other die and is taken through two flops on clk1
set_false_path -from [get_ports sideband_in*]

# reset is asserted asynchronously and released through a two-flop synchroniser on clk1
set_false_path -from [get_ports reset]
