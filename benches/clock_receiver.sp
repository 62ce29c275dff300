clock_receiver bench: hysteresis against the pad's own average, then the forwarded clock

* receiving rail
vrail vdd_rx 0 {vdd+rx_rail_offset}
vsense vdd_rx vdd_receiver 0

* bias, nominal 100 uA from a mirror of 1 Mohm output resistance
ibias vdd_receiver ibias {100u/res_spread}
rbias vdd_receiver ibias 1meg
cbias ibias 0 {0.15f*cap_spread*wire}

* pad behind 50 ohm and its own 150 fF, idling 90 mV below the rail as behind the termination
* With sign at 1 the pad steps up from its mean and back, with sign at -1 down, and enable at 1 adds the clock.
.param mean={vdd+rx_rail_offset-0.09}
bpad pad_source 0 v = {mean} + v(sign)*(v(amount)*v(steps) - v(condition)) + v(enable)*v(clock)
rpad pad_source pad 50
cpad pad 0 {150f*cap_spread}
vsign sign 0 1
venable enable 0 0

* first the pad is pushed 20 mV the other way and led back slowly, so the output starts on the far side
vcondition condition 0 pwl(0 0 200p 0 215p 20m 600p 20m 4.6n 0)

* steps from 5.2 ns, one every 1.6 ns, held 0.7 ns, 0.5 mV larger each time
* The control block below reads a flip's step from these times.
.param first=5.2n period=1.6n levels=30
vsteps steps 0 pulse(0 1 {first} 15p 15p 685p {period})
vamount amount 0 pwl(0 0.5m {first} 0.5m {first+levels*period} {0.5m*(levels+1)})

* forwarded clock at ss with wire = 2, about 47 mV peak after the channel
vclock clock 0 sin(0 47m 8g)

* device under test, each phase loaded by two spine feeds (25 um and a repeater input)
xreceiver pad ibias clk8 clk8b vdd_receiver 0 clock_receiver
cfeed clk8 0 {2*5.3f*cap_spread}
cfeedb clk8b 0 {2*5.3f*cap_spread}
Nload_p1 load1 clk8 vdd_rx vdd_rx pmos_lvt L=20n nfin=30
Nload_n1 load1 clk8 0 0 nmos_lvt L=20n nfin=24
Nload_p2 load2 clk8 vdd_rx vdd_rx pmos_lvt L=20n nfin=30
Nload_n2 load2 clk8 0 0 nmos_lvt L=20n nfin=24
Nload_p3 load3 clk8b vdd_rx vdd_rx pmos_lvt L=20n nfin=30
Nload_n3 load3 clk8b 0 0 nmos_lvt L=20n nfin=24
Nload_p4 load4 clk8b vdd_rx vdd_rx pmos_lvt L=20n nfin=30
Nload_n4 load4 clk8b 0 0 nmos_lvt L=20n nfin=24
cload1 load1 0 {20f*cap_spread}
cload2 load2 0 {20f*cap_spread}
cload3 load3 0 {20f*cap_spread}
cload4 load4 0 {20f*cap_spread}

* working levels for the start: the ac-coupled gates and the replica at mid rail
.ic v(pad)={mean} v(xreceiver.average)={mean} v(xreceiver.trip)={(vdd+rx_rail_offset)/2}
+ v(xreceiver.gate_p)={(vdd+rx_rail_offset)/2} v(xreceiver.gate_n)={(vdd+rx_rail_offset)/2}

.control
set num_threads=1
set norefvalue
* Gear integration stopped on a too small time step at ff with wire = 2 where the feedback pair switches.
option method=trap
let failures = 0
let half = 0
let stop_time = 0
let rise_level = 0
let fall_level = 0
let rise_flip = -1
let fall_flip = -1
let rise_mv = 0
let fall_mv = 0
let first_rise = -1
let last_rise = -1
let rise_time = -1
let fall_time = -1
let high_time = 0
let supply = -1

* rise sweep: the first step that lifts clk8 sets the upper threshold
tran 1p 53.6n 0 5p
let stop_time = time[length(time)-1]
if stop_time < 53.5n
  echo "error: rise sweep stopped at $&stop_time s"
  let failures = failures + 1
end
let half = v(vdd_rx)[0]/2
meas tran rise_level find v(clk8) at=5.15n
if rise_level > half
  echo "error: clk8 high before the rise sweep"
  let failures = failures + 1
end
meas tran rise_flip when v(clk8)=$&half rise=1 td=5.2n
if rise_flip < 0
  echo "error: no step up to 15 mV lifted clk8"
  let failures = failures + 1
end
let rise_mv = 0.5*(1 + floor((rise_flip - 5.2n)/1.6n))

* fall sweep, mirrored
alter vsign dc=-1
tran 1p 53.6n 0 5p
let stop_time = time[length(time)-1]
if stop_time < 53.5n
  echo "error: fall sweep stopped at $&stop_time s"
  let failures = failures + 1
end
meas tran fall_level find v(clk8) at=5.15n
if fall_level < half
  echo "error: clk8 low before the fall sweep"
  let failures = failures + 1
end
meas tran fall_flip when v(clk8)=$&half fall=1 td=5.2n
if fall_flip < 0
  echo "error: no step down to 15 mV dropped clk8"
  let failures = failures + 1
end
let fall_mv = 0.5*(1 + floor((fall_flip - 5.2n)/1.6n))

* forwarded clock: duty cycle at clk8 over eight periods and the receiver's power, after 6.5 ns of settling
alter vsign dc=0
alter venable dc=1
tran 1p 8n 0 5p
let stop_time = time[length(time)-1]
if stop_time < 7.95n
  echo "error: clock run stopped at $&stop_time s"
  let failures = failures + 1
end
meas tran first_rise when v(clk8)=$&half rise=1 td=6.5n
meas tran last_rise when v(clk8)=$&half rise=9 td=6.5n
if first_rise < 0 or last_rise <= first_rise
  echo "error: clk8 did not follow the clock"
  let failures = failures + 1
end
let edge = 1
while edge < 9
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when v(clk8)=$&half rise=$&edge td=6.5n
  meas tran fall_time when v(clk8)=$&half fall=1 td=$&rise_time
  if rise_time < 0 or fall_time <= rise_time
    echo "error: clk8 period $&edge has no fall"
    let failures = failures + 1
  end
  let high_time = high_time + fall_time - rise_time
  let edge = edge + 1
end
meas tran supply avg i(vsense) from=6.5n to=7.5n
if supply <= 0
  echo "error: no supply current measured"
  let failures = failures + 1
end

if failures > 0
  echo "error: $&failures failed checks"
  quit 1
end
echo "hysteresis_rise_mv = $&rise_mv"
echo "hysteresis_fall_mv = $&fall_mv"
let window = rise_mv + fall_mv
echo "hysteresis_mv = $&window"
let duty = 100*high_time/(last_rise - first_rise)
echo "clock_duty_pct = $&duty"
let power = 1000*v(vdd_rx)[0]*supply
echo "power_mw = $&power"
.endc

.end
