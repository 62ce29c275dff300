lane logic round trip through d_cosim and Icarus

.param vdd = 0.7
.param rx_rail_offset = 0

* clocks and reset
vclk1 clk1 0 pulse(0 {vdd} 0 15p 15p 485p 1000p)
vclk2 clk2 0 pulse(0 {vdd} 0 15p 15p 235p 500p)
vlane_clk2 lane_clk2 0 pulse(0 {vdd} 500p 15p 15p 235p 500p)
vdie_clk1 die_clk1 0 pulse(0 {vdd} 370p 15p 15p 485p 1000p)
vreset reset 0 pwl(0 {vdd} 2.2n {vdd} 2.215n 0)

* bridges and logic
.model lane_sense_tx adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model lane_sense_rx adc_bridge(in_low={(vdd+rx_rail_offset)/2} in_high={(vdd+rx_rail_offset)/2} rise_delay=1p fall_delay=1p)
.model lane_drive_tx dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model lane_logic d_cosim(simulation="ivlng" sim_args=["build/cosim/lane_cosim.vvp" "+tx_words:build/cosim/tx_words.txt" "+rx_words:build/cosim/rx_words.txt"] delay=1p)

asense_tx [clk1 clk2 reset] [clk1_d clk2_d reset_d] lane_sense_tx
alogic [clk1_d clk2_d reset_d
+ rx_d7_d rx_d6_d rx_d5_d rx_d4_d rx_d3_d rx_d2_d rx_d1_d rx_d0_d lane_clk2_d die_clk1_d die_reset_d]
+ [tx_d7_d tx_d6_d tx_d5_d tx_d4_d tx_d3_d tx_d2_d tx_d1_d tx_d0_d valid_d fifo_error_d] lane_logic
adrive_tx [tx_d7_d tx_d6_d tx_d5_d tx_d4_d tx_d3_d tx_d2_d tx_d1_d tx_d0_d]
+ [tx_source7 tx_source6 tx_source5 tx_source4 tx_source3 tx_source2 tx_source1 tx_source0] lane_drive_tx

* source impedance and a stand-in for the mux8to2 inputs
rtx7 tx_source7 tx_d7 1k
rtx6 tx_source6 tx_d6 1k
rtx5 tx_source5 tx_d5 1k
rtx4 tx_source4 tx_d4 1k
rtx3 tx_source3 tx_d3 1k
rtx2 tx_source2 tx_d2 1k
rtx1 tx_source1 tx_d1 1k
rtx0 tx_source0 tx_d0 1k
ctx7 tx_d7 0 2f
ctx6 tx_d6 0 2f
ctx5 tx_d5 0 2f
ctx4 tx_d4 0 2f
ctx3 tx_d3 0 2f
ctx2 tx_d2 0 2f
ctx1 tx_d1 0 2f
ctx0 tx_d0 0 2f

* The analog path is left out. The data nets are sensed straight back, and the
* lane clock samples each group 250 ps after the falling clk2 edge that launches it.
asense_rx [tx_d7 tx_d6 tx_d5 tx_d4 tx_d3 tx_d2 tx_d1 tx_d0 lane_clk2 die_clk1 reset]
+ [rx_d7_d rx_d6_d rx_d5_d rx_d4_d rx_d3_d rx_d2_d rx_d1_d rx_d0_d lane_clk2_d die_clk1_d die_reset_d] lane_sense_rx

.control
set num_threads=1
set norefvalue
option noinit
shell rm -f build/cosim/tx_words.txt build/cosim/rx_words.txt
tran 1p 20n 0 2p
shell python3 benches/cosim/compare_words.py build/cosim/tx_words.txt build/cosim/rx_words.txt
.endc
.end
