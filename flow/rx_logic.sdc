current_design rx_logic

# clocks
# The die's own word clock, and one clk2 from each lane's demux2to8 with no fixed phase to it or to each
# other. Every crossing is a Gray-coded FIFO pointer or a two-flop synchroniser, and a FIFO word is read
# only after its pointer has crossed.
create_clock -name clk1 -period 1000 [get_ports clk1]

# The core logic and the registers beside the block take the same die clock at the leaves of their own
# tree, so the ports facing them are budgeted against a virtual copy of clk1 that arrives 200 ps late,
# under the 270 ps that this block's own tree takes at ss.
create_clock -name clk1_core -period 1000
set_clock_latency -source 200 [get_clocks clk1_core]

set lane_groups [list -group {clk1 clk1_core}]
for {set lane 0} {$lane < 17} {incr lane} {
    create_clock -name lane_clk2_$lane -period 500 [get_ports "lane_clk2\[$lane\]"]
    lappend lane_groups -group lane_clk2_$lane
}
set_clock_groups -asynchronous {*}$lane_groups

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# demux2to8 changes its outputs 250 ps before its clk2 rises and has them settled 170 ps before it at ss
for {set bit 0} {$bit < 136} {incr bit} {
    set lane_clock lane_clk2_[expr {$bit / 8}]
    set_input_delay -max 330 -clock $lane_clock [get_ports "lane_bits\[$bit\]"]
    set_input_delay -min 250 -clock $lane_clock [get_ports "lane_bits\[$bit\]"]
}

# core side of the receiving die, half the word clock each side of the port
set_input_delay 500 -clock clk1_core [get_ports {reg_write reg_read reg_address* reg_write_data*}]
set_output_delay 500 -clock clk1_core [get_ports {payload* active failed reg_read_data* reg_refused}]

# The analog controls and the sideband are registered on clk1, peak through the mode's select; they are held to the same budget.
set_output_delay 500 -clock clk1_core [get_ports {deskew_code* trim_code* long_mode peak* sideband_out*}]

# sideband_in comes from the other die and lane_phase from each deskew_line, both taken through two flops
set_false_path -from [get_ports {sideband_in* lane_phase*}]

# reset is asserted asynchronously and released through two-flop synchronisers on each clock
set_false_path -from [get_ports reset]
