current_design rx_logic

# own word clock, and one clk2 from each lane's deskew line with no fixed phase to it or to each other
create_clock -name clk1 -period 1000 [get_ports clk1]
set lane_groups [list -group clk1]
for {set lane 0} {$lane < 17} {incr lane} {
    create_clock -name lane_clk2_$lane -period 500 [get_ports "lane_clk2\[$lane\]"]
    lappend lane_groups -group lane_clk2_$lane
}
set_clock_groups -asynchronous {*}$lane_groups

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay 200 -clock clk1 [get_ports {reset sideband_in* lane_phase* reg_*}]
set_output_delay 200 -clock clk1 [get_ports {deskew_code* trim_code* long_mode sideband_out* payload* active failed reg_read_data* reg_refused}]
