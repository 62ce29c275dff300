reference ladder: every trim code, settling after code steps and the kickback of 34 slicers

.param code=20 probe=0
.param high={vdd+rx_rail_offset}
.param burst=100u

* receiving rail, the ladder's own current sense
vrail vdd_rx 0 {high}
vsense_ladder vdd_rx vdd_ladder 0

* ladder, bias fed through the sense so that its power counts
ibias_ladder vdd_ladder ibias {20u/res_spread}
xladder ibias trim5 trim4 trim3 trim2 trim1 trim0 vref vdd_ladder 0 reference_ladder
itest vref 0 {probe}

* trim register outputs behind 1 kohm
* The dc value is the code of an operating point and the pwl the transient's code sequence:
* 20, 39, 40, 0, 63, 31, 32, 7, 8, 19 and 20, one segment each.
vtrim5 trim5_source 0 dc {high*(floor(code/32)-2*floor(code/64))} pwl(0 0 1.5u 0 1.50002u {high} 4.5u {high}
+ 4.50002u 0 6u 0 6.00002u {high} 7.5u {high} 7.50002u 0 9u 0 9.00002u {high} 10.5u {high} 10.50002u 0)
vtrim4 trim4_source 0 dc {high*(floor(code/16)-2*floor(code/32))} pwl(0 {high} 1.5u {high} 1.50002u 0 6u 0
+ 6.00002u {high} 9u {high} 9.00002u 0 13.5u 0 13.50002u {high})
vtrim3 trim3_source 0 dc {high*(floor(code/8)-2*floor(code/16))} pwl(0 0 3u 0 3.00002u {high} 4.5u {high}
+ 4.50002u 0 6u 0 6.00002u {high} 9u {high} 9.00002u 0 12u 0 12.00002u {high} 13.5u {high} 13.50002u 0)
vtrim2 trim2_source 0 dc {high*(floor(code/4)-2*floor(code/8))} pwl(0 {high} 3u {high} 3.00002u 0 6u 0
+ 6.00002u {high} 9u {high} 9.00002u 0 10.5u 0 10.50002u {high} 12u {high} 12.00002u 0 15u 0 15.00002u {high})
vtrim1 trim1_source 0 dc {high*(floor(code/2)-2*floor(code/4))} pwl(0 0 1.5u 0 1.50002u {high} 3u {high}
+ 3.00002u 0 6u 0 6.00002u {high} 9u {high} 9.00002u 0 10.5u 0 10.50002u {high} 12u {high} 12.00002u 0 13.5u 0
+ 13.50002u {high} 15u {high} 15.00002u 0)
vtrim0 trim0_source 0 dc {high*(code-2*floor(code/2))} pwl(0 0 1.5u 0 1.50002u {high} 3u {high} 3.00002u 0 6u
+ 0 6.00002u {high} 9u {high} 9.00002u 0 10.5u 0 10.50002u {high} 12u {high} 12.00002u 0 13.5u 0 13.50002u
+ {high} 15u {high} 15.00002u 0)
rtrim5 trim5_source trim5 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* time-step guard, breakpoints every 5 ps for 300 ps after each code edge
* The pmos switches stop the transient on a too small time step when a step of 20 ps or more
* lands on a bus crossing its tap, so the solver is held to short steps while the decoder switches.
vguard guard 0 pwl(0 0 20p 0 25p 1m 30p 0m 35p 1m 40p 0m 45p 1m 50p 0m 55p 1m 60p 0m 65p 1m 70p 0m 75p 1m
+ 80p 0m 85p 1m 90p 0m 95p 1m 100p 0m 105p 1m 110p 0m 115p 1m 120p 0m 125p 1m 130p 0m 135p 1m 140p 0m 145p 1m
+ 150p 0m 155p 1m 160p 0m 165p 1m 170p 0m 175p 1m 180p 0m 185p 1m 190p 0m 195p 1m 200p 0m 205p 1m 210p 0m
+ 215p 1m 220p 0m 225p 1m 230p 0m 235p 1m 240p 0m 245p 1m 250p 0m 255p 1m 260p 0m 265p 1m 270p 0m 275p 1m
+ 280p 0m 285p 1m 290p 0m 295p 1m 300p 0m 305p 1m 310p 0m 315p 1m 320p 0m 1.5u 0) r=0
rguard guard 0 1k

* slicers on vref, each standing for the 17 of its clock phase
* A current-controlled source draws 16 more copies of each slicer's reference current, so the
* ladder sees 34 slicers clocked in step at the cost of two.
vsense_even vref vref_even 0
vsense_odd vref vref_odd 0
feven vref 0 vsense_even 16
fodd vref 0 vsense_odd 16
xeven data vref_even clk8 q_even qb_even vdd_rx 0 strongarm
xodd data vref_odd clk8b q_odd qb_odd vdd_rx 0 strongarm
cq_even q_even 0 {1f*cap_spread}
cq_odd q_odd 0 {1f*cap_spread}

* slicer clocks and data, both slicers held in reset until the burst
* A slicer left evaluating sits at its latch's metastable point in the operating point, and the
* transient then stops on a too small time step when it resolves.
vclk8 clk8_source 0 pulse(0 {high} {burst} 15p 15p 47.5p 125p)
rclk8 clk8_source clk8 200
vclk8b clk8b_source 0 pulse(0 {high} {burst+62.5p} 15p 15p 47.5p 125p)
rclk8b clk8b_source clk8b 200
vdata data_source 0 pulse({high-0.15} {high-0.05} {burst+23.75p} 15p 15p 110p 250p)
rdata data_source data 50
cdata data 0 {150f*cap_spread}

.control
set num_threads=1
set norefvalue
option sparse

* every code at its operating point
setplot const
let taps = vector(64)
let drops = vector(64)
let power = 0
let level = 0
let rout = 0
let rout20 = 0
let resistance = 0
let settle_step_ns = 0
let settle_full_ns = 0
let settle_residual_mv = 0
let c = 0
while c lt 64
  alterparam code = $&const.c
  reset
  op
  let const.taps[const.c] = v(vdd_rx) - v(vref)
  if const.c eq 0
    let const.drops[const.c] = v(vdd_ladder) - v(vref)
  end
  if (const.c gt 0) and (const.c le 40)
    set tapnode = "xladder.tap$&const.c"
    let const.drops[const.c] = v($tapnode) - v(vref)
  end
  if const.c eq 20
    let const.power = v(vdd_rx)*i(vsense_ladder)
  end
  destroy all
  setplot const
  let const.c = const.c + 1
end

* output resistance at the mid and the slowest code
foreach point 20 39
  alterparam code = $point
  alterparam probe = 0
  reset
  op
  let const.level = v(vref)
  alterparam probe = 1u
  reset
  op
  let const.rout = (const.level - v(vref))/1u
  if $point eq 20
    let const.rout20 = const.rout
  end
  let const.resistance = max(const.resistance, const.rout)
  destroy all
  setplot const
end

* tap figures
let expected = vector(64)
let k = 0
while k lt 64
  let expected[k] = 0.005*min(k, 40)
  let k = k + 1
end
let tap_error_max_mv = 1000*vecmax(abs(taps - expected))
let steps = taps[1,40] - taps[0,39]
let step_min_mv = 1000*vecmin(steps)
let step_max_mv = 1000*vecmax(steps)
let monotonic = vecmin(steps) gt 0
let tap_error_code20_mv = 1000*(taps[20] - 0.1)
let hold_error_mv = 1000*vecmax(abs(taps[41,63] - taps[40]))
let switch_error_mv = 1000*vecmax(abs(drops[0,40]))
let power_mw = 1000*power
let out_resistance_kohm = resistance/1000

* code steps from the operating point at code 20, slicers held in reset
alterparam code = 20
alterparam probe = 0
reset
tran 1n 16.5u 0 1n
let below = v(vdd_rx) - v(vref)

* settling to within 0.5 mV of each code's operating point
let codes = vector(11)
let codes[0] = 20
let codes[1] = 39
let codes[2] = 40
let codes[3] = 0
let codes[4] = 63
let codes[5] = 31
let codes[6] = 32
let codes[7] = 7
let codes[8] = 8
let codes[9] = 19
let codes[10] = 20
let settle = vector(11)
let residual = 0
let e = 1
while e lt 11
  let start = 1.5u*e
  let final = const.taps[codes[e]]
  let inside = (time gt start) * (time lt start + 1.5u)
  let outside = abs(below - final) gt 0.5m
  let settle[e] = vecmax(inside*outside*(time - start))
  let after = (time gt start + 1.4u) * (time lt start + 1.5u)
  let residual = max(residual, vecmax(after*abs(below - final)))
  let e = e + 1
end
let const.settle_step_ns = 1e9*max(max(settle[2], settle[6]), max(settle[8], settle[10]))
let const.settle_full_ns = 1e9*max(settle[3], settle[4])
let const.settle_residual_mv = 1000*residual
destroy all

* kickback of 34 slicers at code 20, over the last 16 clock periods of a 3 ns burst
alterparam burst = 20p
reset
tran 1p 3.02n 0 1p
meas tran vref_high max v(vref) from=1.02n to=3.02n
meas tran vref_low min v(vref) from=1.02n to=3.02n
meas tran pin_even avg i(vsense_even) from=1.02n to=3.02n
meas tran pin_odd avg i(vsense_odd) from=1.02n to=3.02n
let kickback_ripple_mv = 1000*(vref_high - vref_low)
let kickback_shift_mv = 1000*17*(pin_even + pin_odd)*const.rout20

echo "tap_error_max_mv = $&const.tap_error_max_mv"
echo "tap_error_code20_mv = $&const.tap_error_code20_mv"
echo "step_min_mv = $&const.step_min_mv"
echo "step_max_mv = $&const.step_max_mv"
echo "monotonic = $&const.monotonic"
echo "hold_error_mv = $&const.hold_error_mv"
echo "switch_error_mv = $&const.switch_error_mv"
echo "out_resistance_kohm = $&const.out_resistance_kohm"
echo "settle_step_ns = $&const.settle_step_ns"
echo "settle_full_ns = $&const.settle_full_ns"
echo "settle_residual_mv = $&const.settle_residual_mv"
echo "kickback_ripple_mv = $&kickback_ripple_mv"
echo "kickback_shift_mv = $&kickback_shift_mv"
echo "power_mw = $&const.power_mw"
.endc

.end
