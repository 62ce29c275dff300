###############################################################################
# Created by write_sdc
###############################################################################
current_design tx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk1 -period 1000.0000 [get_ports {clk1}]
set_propagated_clock [get_clocks {clk1}]
create_clock -name clk2 -period 500.0000 [get_ports {clk2}]
set_output_delay 500.0000 -clock [get_clocks {clk1}] -add_delay [get_ports {sideband_out[0]}]
set_output_delay 500.0000 -clock [get_clocks {clk1}] -add_delay [get_ports {sideband_out[1]}]
set_output_delay 500.0000 -clock [get_clocks {clk1}] -add_delay [get_ports {sideband_out[2]}]
set_output_delay 500.0000 -clock [get_clocks {clk1}] -add_delay [get_ports {sideband_out[3]}]
set_false_path\
    -from [list [get_ports {reset}]\
           [get_ports {sideband_in[0]}]\
           [get_ports {sideband_in[1]}]\
           [get_ports {sideband_in[2]}]\
           [get_ports {sideband_in[3]}]\
           [get_ports {sideband_in[4]}]\
           [get_ports {sideband_in[5]}]\
           [get_ports {sideband_in[6]}]\
           [get_ports {sideband_in[7]}]]
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
