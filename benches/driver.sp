driver bench: cml_driver into its pad and the far termination, long and short mode

* package share of one lane: 17 x (8 bumps of 25 pH and 10 mohm in parallel)
vplane plane 0 {vdd}
rbump_vdd plane bump_vdd 21.25m
lbump_vdd bump_vdd bump_die 53.1p
vmeas_bump bump_die vdd_die 0
rbump_vss vss_die bump_vss 21.25m
lbump_vss bump_vss 0 53.1p
xdecap vdd_die vss_die decap share={1/17}

* driver supply and bias, nominal 100 uA
vmeas_driver vdd_die vdd_driver 0
ibias vdd_die bias {100u/res_spread}

* bits 0011010111 repeated, the post pair one UI later
.param ui=62.5p high={vdd} low={vdd-0.3}
vmain_p main_p_source 0 pwl(0 {high} 15p {low} 125p {low} 140p {high} 250p {high} 265p {low} 312.5p {low} 327.5p {high}
+ 375p {high} 390p {low} 437.5p {low} 452.5p {high} 625p {high}) r=0
vmain_n main_n_source 0 pwl(0 {low} 15p {high} 125p {high} 140p {low} 250p {low} 265p {high} 312.5p {high} 327.5p {low}
+ 375p {low} 390p {high} 437.5p {high} 452.5p {low} 625p {low}) r=0
vpost_p post_p_source 0 pwl(0 {high} 15p {low} 125p {low} 140p {high} 250p {high} 265p {low} 312.5p {low} 327.5p {high}
+ 375p {high} 390p {low} 437.5p {low} 452.5p {high} 625p {high}) r=0 td={ui}
vpost_n post_n_source 0 pwl(0 {low} 15p {high} 125p {high} 140p {low} 250p {low} 265p {high} 312.5p {high} 327.5p {low}
+ 375p {low} 390p {high} 437.5p {high} 452.5p {low} 625p {low}) r=0 td={ui}
rmain_p main_p_source mainp 100
rmain_n main_n_source mainn 100
rpost_p post_p_source postp 100
rpost_n post_n_source postn 100

* PRBS7 from all ones, repeated every 127 bits, the post pair one UI later
* These sources stay off (1 Tohm) until the word-average runs, so every other figure sees the pattern above.
vprbs_main_p prbs_main_p_source 0 pwl(0p {high} 15p {low} 375p {low} 390p {high} 437.5p {high} 452.5p {low}
+ 750p {low} 765p {high} 875p {high} 890p {low} 1125p {low} 1140p {high} 1187.5p {high} 1202.5p {low}
+ 1250p {low} 1265p {high} 1312.5p {high} 1327.5p {low} 1500p {low} 1515p {high} 1750p {high} 1765p {low}
+ 1875p {low} 1890p {high} 1937.5p {high} 1952.5p {low} 2125p {low} 2140p {high} 2187.5p {high} 2202.5p {low}
+ 2250p {low} 2265p {high} 2375p {high} 2390p {low} 2500p {low} 2515p {high} 2687.5p {high} 2702.5p {low}
+ 2750p {low} 2765p {high} 2812.5p {high} 2827.5p {low} 2875p {low} 2890p {high} 2937.5p {high} 2952.5p {low}
+ 3062.5p {low} 3077.5p {high} 3375p {high} 3390p {low} 3437.5p {low} 3452.5p {high} 3500p {high} 3515p {low}
+ 3750p {low} 3765p {high} 3937.5p {high} 3952.5p {low} 4125p {low} 4140p {high} 4187.5p {high} 4202.5p {low}
+ 4312.5p {low} 4327.5p {high} 4375p {high} 4390p {low} 4500p {low} 4515p {high} 4625p {high} 4640p {low}
+ 4687.5p {low} 4702.5p {high} 4812.5p {high} 4827.5p {low} 4875p {low} 4890p {high} 4937.5p {high}
+ 4952.5p {low} 5000p {low} 5015p {high} 5125p {high} 5140p {low} 5187.5p {low} 5202.5p {high} 5437.5p {high}
+ 5452.5p {low} 5500p {low} 5515p {high} 5625p {high} 5640p {low} 5812.5p {low} 5827.5p {high} 5937.5p {high}
+ 5952.5p {low} 6000p {low} 6015p {high} 6062.5p {high} 6077.5p {low} 6187.5p {low} 6202.5p {high}
+ 6250p {high} 6265p {low} 6312.5p {low} 6327.5p {high} 6500p {high} 6515p {low} 6562.5p {low} 6577.5p {high}
+ 6750p {high} 6765p {low} 6875p {low} 6890p {high} 7000p {high} 7015p {low} 7125p {low} 7140p {high}
+ 7187.5p {high} 7202.5p {low} 7250p {low} 7265p {high} 7312.5p {high} 7327.5p {low} 7375p {low} 7390p {high}
+ 7437.5p {high} 7452.5p {low} 7500p {low} 7515p {high} 7937.5p {high}) r=0
vprbs_main_n prbs_main_n_source 0 pwl(0p {low} 15p {high} 375p {high} 390p {low} 437.5p {low} 452.5p {high}
+ 750p {high} 765p {low} 875p {low} 890p {high} 1125p {high} 1140p {low} 1187.5p {low} 1202.5p {high}
+ 1250p {high} 1265p {low} 1312.5p {low} 1327.5p {high} 1500p {high} 1515p {low} 1750p {low} 1765p {high}
+ 1875p {high} 1890p {low} 1937.5p {low} 1952.5p {high} 2125p {high} 2140p {low} 2187.5p {low} 2202.5p {high}
+ 2250p {high} 2265p {low} 2375p {low} 2390p {high} 2500p {high} 2515p {low} 2687.5p {low} 2702.5p {high}
+ 2750p {high} 2765p {low} 2812.5p {low} 2827.5p {high} 2875p {high} 2890p {low} 2937.5p {low} 2952.5p {high}
+ 3062.5p {high} 3077.5p {low} 3375p {low} 3390p {high} 3437.5p {high} 3452.5p {low} 3500p {low} 3515p {high}
+ 3750p {high} 3765p {low} 3937.5p {low} 3952.5p {high} 4125p {high} 4140p {low} 4187.5p {low} 4202.5p {high}
+ 4312.5p {high} 4327.5p {low} 4375p {low} 4390p {high} 4500p {high} 4515p {low} 4625p {low} 4640p {high}
+ 4687.5p {high} 4702.5p {low} 4812.5p {low} 4827.5p {high} 4875p {high} 4890p {low} 4937.5p {low}
+ 4952.5p {high} 5000p {high} 5015p {low} 5125p {low} 5140p {high} 5187.5p {high} 5202.5p {low} 5437.5p {low}
+ 5452.5p {high} 5500p {high} 5515p {low} 5625p {low} 5640p {high} 5812.5p {high} 5827.5p {low} 5937.5p {low}
+ 5952.5p {high} 6000p {high} 6015p {low} 6062.5p {low} 6077.5p {high} 6187.5p {high} 6202.5p {low}
+ 6250p {low} 6265p {high} 6312.5p {high} 6327.5p {low} 6500p {low} 6515p {high} 6562.5p {high} 6577.5p {low}
+ 6750p {low} 6765p {high} 6875p {high} 6890p {low} 7000p {low} 7015p {high} 7125p {high} 7140p {low}
+ 7187.5p {low} 7202.5p {high} 7250p {high} 7265p {low} 7312.5p {low} 7327.5p {high} 7375p {high} 7390p {low}
+ 7437.5p {low} 7452.5p {high} 7500p {high} 7515p {low} 7937.5p {low}) r=0
vprbs_post_p prbs_post_p_source 0 pwl(0p {high} 15p {low} 375p {low} 390p {high} 437.5p {high} 452.5p {low}
+ 750p {low} 765p {high} 875p {high} 890p {low} 1125p {low} 1140p {high} 1187.5p {high} 1202.5p {low}
+ 1250p {low} 1265p {high} 1312.5p {high} 1327.5p {low} 1500p {low} 1515p {high} 1750p {high} 1765p {low}
+ 1875p {low} 1890p {high} 1937.5p {high} 1952.5p {low} 2125p {low} 2140p {high} 2187.5p {high} 2202.5p {low}
+ 2250p {low} 2265p {high} 2375p {high} 2390p {low} 2500p {low} 2515p {high} 2687.5p {high} 2702.5p {low}
+ 2750p {low} 2765p {high} 2812.5p {high} 2827.5p {low} 2875p {low} 2890p {high} 2937.5p {high} 2952.5p {low}
+ 3062.5p {low} 3077.5p {high} 3375p {high} 3390p {low} 3437.5p {low} 3452.5p {high} 3500p {high} 3515p {low}
+ 3750p {low} 3765p {high} 3937.5p {high} 3952.5p {low} 4125p {low} 4140p {high} 4187.5p {high} 4202.5p {low}
+ 4312.5p {low} 4327.5p {high} 4375p {high} 4390p {low} 4500p {low} 4515p {high} 4625p {high} 4640p {low}
+ 4687.5p {low} 4702.5p {high} 4812.5p {high} 4827.5p {low} 4875p {low} 4890p {high} 4937.5p {high}
+ 4952.5p {low} 5000p {low} 5015p {high} 5125p {high} 5140p {low} 5187.5p {low} 5202.5p {high} 5437.5p {high}
+ 5452.5p {low} 5500p {low} 5515p {high} 5625p {high} 5640p {low} 5812.5p {low} 5827.5p {high} 5937.5p {high}
+ 5952.5p {low} 6000p {low} 6015p {high} 6062.5p {high} 6077.5p {low} 6187.5p {low} 6202.5p {high}
+ 6250p {high} 6265p {low} 6312.5p {low} 6327.5p {high} 6500p {high} 6515p {low} 6562.5p {low} 6577.5p {high}
+ 6750p {high} 6765p {low} 6875p {low} 6890p {high} 7000p {high} 7015p {low} 7125p {low} 7140p {high}
+ 7187.5p {high} 7202.5p {low} 7250p {low} 7265p {high} 7312.5p {high} 7327.5p {low} 7375p {low} 7390p {high}
+ 7437.5p {high} 7452.5p {low} 7500p {low} 7515p {high} 7937.5p {high}) r=0 td={ui}
vprbs_post_n prbs_post_n_source 0 pwl(0p {low} 15p {high} 375p {high} 390p {low} 437.5p {low} 452.5p {high}
+ 750p {high} 765p {low} 875p {low} 890p {high} 1125p {high} 1140p {low} 1187.5p {low} 1202.5p {high}
+ 1250p {high} 1265p {low} 1312.5p {low} 1327.5p {high} 1500p {high} 1515p {low} 1750p {low} 1765p {high}
+ 1875p {high} 1890p {low} 1937.5p {low} 1952.5p {high} 2125p {high} 2140p {low} 2187.5p {low} 2202.5p {high}
+ 2250p {high} 2265p {low} 2375p {low} 2390p {high} 2500p {high} 2515p {low} 2687.5p {low} 2702.5p {high}
+ 2750p {high} 2765p {low} 2812.5p {low} 2827.5p {high} 2875p {high} 2890p {low} 2937.5p {low} 2952.5p {high}
+ 3062.5p {high} 3077.5p {low} 3375p {low} 3390p {high} 3437.5p {high} 3452.5p {low} 3500p {low} 3515p {high}
+ 3750p {high} 3765p {low} 3937.5p {low} 3952.5p {high} 4125p {high} 4140p {low} 4187.5p {low} 4202.5p {high}
+ 4312.5p {high} 4327.5p {low} 4375p {low} 4390p {high} 4500p {high} 4515p {low} 4625p {low} 4640p {high}
+ 4687.5p {high} 4702.5p {low} 4812.5p {low} 4827.5p {high} 4875p {high} 4890p {low} 4937.5p {low}
+ 4952.5p {high} 5000p {high} 5015p {low} 5125p {low} 5140p {high} 5187.5p {high} 5202.5p {low} 5437.5p {low}
+ 5452.5p {high} 5500p {high} 5515p {low} 5625p {low} 5640p {high} 5812.5p {high} 5827.5p {low} 5937.5p {low}
+ 5952.5p {high} 6000p {high} 6015p {low} 6062.5p {low} 6077.5p {high} 6187.5p {high} 6202.5p {low}
+ 6250p {low} 6265p {high} 6312.5p {high} 6327.5p {low} 6500p {low} 6515p {high} 6562.5p {high} 6577.5p {low}
+ 6750p {low} 6765p {high} 6875p {high} 6890p {low} 7000p {low} 7015p {high} 7125p {high} 7140p {low}
+ 7187.5p {low} 7202.5p {high} 7250p {high} 7265p {low} 7312.5p {low} 7327.5p {high} 7375p {high} 7390p {low}
+ 7437.5p {low} 7452.5p {high} 7500p {high} 7515p {low} 7937.5p {low}) r=0 td={ui}
rprbs_main_p prbs_main_p_source mainp 1e12
rprbs_main_n prbs_main_n_source mainn 1e12
rprbs_post_p prbs_post_p_source postp 1e12
rprbs_post_n prbs_post_n_source postn 1e12

* mode, both dies
vlong long 0 {vdd}
vlong_far long_far 0 {vdd+rx_rail_offset}

* driver and pad
vmeas_ground vss_driver vss_die 0
xdriver mainp mainn postp postn long bias pad vdd_driver vss_driver cml_driver
xpad pad vdd_die vss_die pad

* line stand-in: the far termination straight on the pad, open in short mode, lifted for return loss
vfar far_supply 0 {vdd+rx_rail_offset}
vmeas_far far_supply far_rail 0
rline pad line_end 1m
xtermination line_end long_far far_rail 0 rx_termination

* resistor spread, read back by the power sum
vspread spread 0 {res_spread}

* forwarded clock lane: cml_mux on 1 and 0 into its own driver, pad and termination
vclock_p clock_p_source 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
vclock_n clock_n_source 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)
rclock_p clock_p_source clk8p 200
rclock_n clock_n_source clk8n 200
rclock_even vdd_die clock_even 200
rclock_odd clock_odd vss_die 200
vmeas_clock vdd_die vdd_clock 0
iclock_mux_bias vdd_clock clock_mux_bias {40u/res_spread}
iclock_driver_bias vdd_clock clock_driver_bias {100u/res_spread}
xclock_mux clock_even clock_odd clk8p clk8n clock_mux_bias clock_mainp clock_mainn clock_postp clock_postn vdd_clock vss_die cml_mux
xclock_driver clock_mainp clock_mainn clock_postp clock_postn long clock_driver_bias clock_pad vdd_clock vss_die cml_driver
xclock_pad clock_pad vdd_die vss_die pad
xclock_termination clock_pad long_far far_supply 0 rx_termination

* return loss probe
iprobe 0 pad dc 0 ac 1

* output stage current (pull-up, far termination and dummy), 1 V for 1 A
btail tail 0 v = (v(vdd_driver)-v(pad))/(50*res_spread) + i(vmeas_far)
+ + (v(vdd_driver)-v(xdriver.dump))/(50*res_spread) + (v(xdriver.dump_long)-v(xdriver.dump))/(40*res_spread)

.control
set num_threads=1
let ui = 62.5p
let start = 1.25n
let stop = 1.875n
let mode_index = 0

foreach mode long short
  if mode_index = 1
    alter vlong dc=0
    alter vlong_far dc=0
  end
  tran 0.25p 2n

  * delay through the driver, on the full rise into bit 5
  let vdd_value = v(plane)[0]
  set vdd_text = "$&vdd_value"
  let far_value = v(far_supply)[0]
  set far_text = "$&far_value"
  let input_middle = vdd_value - 0.15
  let pad_middle = vdd_value - 0.1
  let from_time = start + 4.5*ui
  meas tran delay trig v(mainp) val=$&input_middle rise=1 td=$&from_time targ v(pad) val=$&pad_middle rise=1 td=$&from_time
  let drop = v(vdd_die) - v(pad)
  let offset = start + 7.5p + delay + ui/2

  * levels at the eye centre: bit 4 transition low, 1 repeated low, 5 transition high, 3 repeated high
  let at_time = offset + 4*ui
  meas tran transition_low find drop at=$&at_time
  let at_time = offset + 1*ui
  meas tran repeated_low find drop at=$&at_time
  let at_time = offset + 5*ui
  meas tran transition_high find drop at=$&at_time
  let at_time = offset + 3*ui
  meas tran repeated_high find drop at=$&at_time

  * 20-80% edges between the transition levels, bit 4 to 5 and bit 5 to 6
  let swing = transition_low - transition_high
  let pad_low = vdd_value - transition_low
  let level20 = pad_low + 0.2*swing
  let level80 = pad_low + 0.8*swing
  let from_time = start + 4.5*ui
  meas tran rise trig v(pad) val=$&level20 rise=1 td=$&from_time targ v(pad) val=$&level80 rise=1 td=$&from_time
  let from_time = start + 5.5*ui
  meas tran fall trig v(pad) val=$&level80 fall=1 td=$&from_time targ v(pad) val=$&level20 fall=1 td=$&from_time

  * supply current over one pattern, the driver pin plus the far termination, and its ground pin
  let supply = i(vmeas_driver) + i(vmeas_far)
  let window_start = start + delay
  let window_stop = stop + delay
  meas tran supply_pp pp supply from=$&window_start to=$&window_stop
  meas tran supply_mean avg supply from=$&window_start to=$&window_stop
  meas tran near_pp pp i(vmeas_driver) from=$&window_start to=$&window_stop
  meas tran tail_mean avg v(tail) from=$&window_start to=$&window_stop
  meas tran ground_pp pp i(vmeas_ground) from=$&window_start to=$&window_stop
  meas tran common_low min v(xdriver.main_common) from=$&window_start to=$&window_stop
  let rail = v(vdd_die) - v(vss_die)
  meas tran ripple pp rail from=$&window_start to=$&window_stop

  * supply current averaged over each bit
  let bit = 0
  let bit_high = 0
  let bit_low = 1
  while bit < 10
    let bit_start = window_start + bit*ui
    let bit_stop = bit_start + ui
    meas tran bit_mean avg supply from=$&bit_start to=$&bit_stop
    if bit_mean > bit_high
      let bit_high = bit_mean
    end
    if bit_mean < bit_low
      let bit_low = bit_mean
    end
    let bit = bit + 1
  end

  * power, the driver with its bias and the far termination
  meas tran far_mean avg i(vmeas_far) from=$&window_start to=$&window_stop
  meas tran driver_mean avg i(vmeas_driver) from=$&window_start to=$&window_stop
  let power = vdd_value*(driver_mean + 100u/v(spread)[0]) + v(far_supply)[0]*far_mean

  * far termination with its switch, long mode only
  if mode_index = 0
    let across = v(far_rail) - v(line_end)
    meas tran across_mean avg across from=$&window_start to=$&window_stop
    let result = across_mean/far_mean
    echo "termination_ohm = $&result"
  end

  let result = 1000*transition_low
  echo "level_{$mode}_transition_low_mv = $&result"
  let result = 1000*repeated_low
  echo "level_{$mode}_repeated_low_mv = $&result"
  let result = 1000*transition_high
  echo "level_{$mode}_transition_high_mv = $&result"
  let result = 1000*repeated_high
  echo "level_{$mode}_repeated_high_mv = $&result"
  let result = 1e12*rise
  echo "edge_{$mode}_rise_ps = $&result"
  let result = 1e12*fall
  echo "edge_{$mode}_fall_ps = $&result"
  let result = 1e12*delay
  echo "delay_{$mode}_ps = $&result"
  let result = 1000*supply_pp
  echo "supply_{$mode}_pp_ma = $&result"
  let result = 1000*(bit_high - bit_low)
  echo "supply_{$mode}_bit_pp_ma = $&result"
  let result = 1000*supply_mean
  echo "supply_{$mode}_mean_ma = $&result"
  let result = 1000*near_pp
  echo "near_supply_{$mode}_pp_ma = $&result"
  let result = 1000*tail_mean
  echo "tail_{$mode}_ma = $&result"
  let result = 1000*ground_pp
  echo "ground_{$mode}_pp_ma = $&result"
  let result = 1000*common_low
  echo "tail_headroom_{$mode}_mv = $&result"
  let result = 1000*power
  echo "power_{$mode}_mw = $&result"
  let result = 1000*ripple
  echo "ripple_{$mode}_mv = $&result"
  meas tran clock_swing pp v(clock_pad) from=$&window_start to=$&window_stop
  let result = 1000*clock_swing
  echo "clock_swing_{$mode}_mv = $&result"
  let mode_index = mode_index + 1
end

* return loss against 50 ohm with the far end taken off, short mode first
alter rline 1e12
foreach mode short long
  if mode_index = 3
    alter vlong dc=$vdd_text
  end
  ac lin 80 0.1G 8G
  let return_loss = -20*log10(abs((v(pad)-50)/(v(pad)+50)))
  let result = vecmin(return_loss)
  echo "return_loss_{$mode}_db = $&result"
  let result = 1e15*imag(1/v(pad)[79])/(2*pi*8e9)
  echo "pad_capacitance_{$mode}_ff = $&result"
  let mode_index = mode_index + 1
end

* PRBS7 runs for the word averages and the rail ripple, line stand-in back on
alter rline 1m
foreach source main_p main_n post_p post_n
  alter r{$source} 1e12
  alter rprbs_{$source} 100
end
alter vlong_far dc=$far_text
save vmeas_bump#branch vmeas_clock#branch vmeas_far#branch vdd_die vss_die pad
foreach mode long short
  if mode_index = 5
    alter vlong dc=0
    alter vlong_far dc=0
  end
  tran 1p 17.2n 0 2p
  wrdata driver_prbs_{$mode}.txt i(vmeas_bump) i(vmeas_clock) i(vmeas_far) v(vdd_die) v(vss_die) v(pad)
  let mode_index = mode_index + 1
end
echo "prbs runs done"
.endc

.end
