receiver data path: equaliser, two strongarm slicers, reference ladder and demux2to8

* receiving rail, one current sense a block
vrail vdd_rx 0 {vdd+rx_rail_offset}
vsense_ladder vdd_rx vdd_ladder 0
vsense_even vdd_rx vdd_even 0
vsense_odd vdd_rx vdd_odd 0
vsense_demux vdd_rx vdd_demux 0
vsense_ctle vdd_rx vdd_ctle 0
vsense_test vdd_rx vdd_test 0

* reference ladder, 20 uA nominal bias, trim code 20 (010100) for the nominal tap
ibias_ladder vdd_rx ibias_ladder {20u/res_spread}
xladder ibias_ladder 0 vdd_ladder 0 vdd_ladder 0 0 vref vdd_ladder 0 reference_ladder

* power-up from zero with the rails and the decoupled reference preset
* A DC operating point of this deck is not reliable, because gmin and source stepping stall on the flops' keepers.
* Starting every other node at 0 V also shows the divider counting from power-up with no reset.
.ic v(vdd_rx)={vdd+rx_rail_offset} v(vdd_ladder)={vdd+rx_rail_offset} v(vref)={vdd+rx_rail_offset-0.1}

* deskewed clocks, rising edges at the bit centres
vclk8 clk8_source 0 pulse(0 {vdd+rx_rail_offset} 23.75p 15p 15p 47.5p 125p)
rclk8 clk8_source clk8 200
vclk8b clk8b_source 0 pulse({vdd+rx_rail_offset} 0 23.75p 15p 15p 47.5p 125p)
rclk8b clk8b_source clk8b 200

* 16 Gb/s data, the 128-bit training pattern from 250 ps, 50 mV either side of the centre
vcentre centre 0 {vdd+rx_rail_offset-0.1}
vdata data_source centre pwl(
+ 0p -0.05 617.5p -0.05 632.5p 0.05 680p 0.05 695p -0.05 992.5p -0.05 1007.5p 0.05 1117.5p 0.05
+ 1132.5p -0.05 1367.5p -0.05 1382.5p 0.05 1430p 0.05 1445p -0.05 1492.5p -0.05 1507.5p 0.05 1555p 0.05
+ 1570p -0.05 1742.5p -0.05 1757.5p 0.05 1992.5p 0.05 2007.5p -0.05 2117.5p -0.05 2132.5p 0.05 2180p 0.05
+ 2195p -0.05 2367.5p -0.05 2382.5p 0.05 2430p 0.05 2445p -0.05 2492.5p -0.05 2507.5p 0.05 2617.5p 0.05
+ 2632.5p -0.05 2742.5p -0.05 2757.5p 0.05 2930p 0.05 2945p -0.05 2992.5p -0.05 3007.5p 0.05 3055p 0.05
+ 3070p -0.05 3117.5p -0.05 3132.5p 0.05 3180p 0.05 3195p -0.05 3305p -0.05 3320p 0.05 3617.5p 0.05
+ 3632.5p -0.05 3680p -0.05 3695p 0.05 3742.5p 0.05 3757.5p -0.05 3992.5p -0.05 4007.5p 0.05 4180p 0.05
+ 4195p -0.05 4367.5p -0.05 4382.5p 0.05 4430p 0.05 4445p -0.05 4555p -0.05 4570p 0.05 4617.5p 0.05
+ 4632.5p -0.05 4742.5p -0.05 4757.5p 0.05 4867.5p 0.05 4882.5p -0.05 4930p -0.05 4945p 0.05 5055p 0.05
+ 5070p -0.05 5117.5p -0.05 5132.5p 0.05 5180p 0.05 5195p -0.05 5242.5p -0.05 5257.5p 0.05 5367.5p 0.05
+ 5382.5p -0.05 5430p -0.05 5445p 0.05 5680p 0.05 5695p -0.05 5742.5p -0.05 5757.5p 0.05 5867.5p 0.05
+ 5882.5p -0.05 6055p -0.05 6070p 0.05 6180p 0.05 6195p -0.05 6242.5p -0.05 6257.5p 0.05 6305p 0.05
+ 6320p -0.05 6430p -0.05 6445p 0.05 6492.5p 0.05 6507.5p -0.05 6555p -0.05 6570p 0.05 6742.5p 0.05
+ 6757.5p -0.05 6805p -0.05 6820p 0.05 6992.5p 0.05 7007.5p -0.05 7117.5p -0.05 7132.5p 0.05 7242.5p 0.05
+ 7257.5p -0.05 7367.5p -0.05 7382.5p 0.05 7430p 0.05 7445p -0.05 7492.5p -0.05 7507.5p 0.05 7555p 0.05
+ 7570p -0.05 7617.5p -0.05 7632.5p 0.05 7680p 0.05 7695p -0.05 7742.5p -0.05 7757.5p 0.05 8180p 0.05
+ 8195p -0.05 )
rdata data_source data 50
cdata data 0 4f

* equaliser at the short mode's reset peaking code
ibias_ctle vdd_ctle ibias_ctle {25u/res_spread}
xctle data vref vdd_ctle 0 ibias_ctle outp outn vdd_ctle 0 ctle

* slicers on the equaliser's outputs
xeven outp outn clk8 even even_b vdd_even 0 strongarm
xodd outp outn clk8b odd odd_b vdd_odd 0 strongarm

* deserialiser and its des8to16 load
xdemux even odd clk8 clk8b d0 d1 d2 d3 d4 d5 d6 d7 clk2 vdd_demux 0 demux2to8
cload_d0 d0 0 1f
cload_d1 d1 0 1f
cload_d2 d2 0 1f
cload_d3 d3 0 1f
cload_d4 d4 0 1f
cload_d5 d5 0 1f
cload_d6 d6 0 1f
cload_d7 d7 0 1f
cload_clk2 clk2 0 4f

* overdrive slicers, input alternating sign every clk8 cycle
* Each slicer sits behind its own equaliser at the same code, so the overdrive is referred to the pad, and the
* kickback on its input is what reaches a pad. Each reference pin has the same 50 ohm and 4 fF as its input.
vod10 od10_source centre pulse(-0.01 0.01 117.5p 15p 15p 110p 250p)
rod10 od10_source od10 50
cod10 od10 0 4f
rod10_ref centre od10_ref 50
cod10_ref od10_ref 0 4f
ibias_ctle_od10 vdd_test ibias_ctle_od10 {25u/res_spread}
xctle_od10 od10 od10_ref vdd_test 0 ibias_ctle_od10 od10_outp od10_outn vdd_test 0 ctle
xod10 od10_outp od10_outn clk8 od10_q od10_qb vdd_test 0 strongarm
cod10_q od10_q 0 0.5f
vod5 od5_source centre pulse(-0.005 0.005 117.5p 15p 15p 110p 250p)
rod5 od5_source od5 50
cod5 od5 0 4f
rod5_ref centre od5_ref 50
cod5_ref od5_ref 0 4f
ibias_ctle_od5 vdd_test ibias_ctle_od5 {25u/res_spread}
xctle_od5 od5 od5_ref vdd_test 0 ibias_ctle_od5 od5_outp od5_outn vdd_test 0 ctle
xod5 od5_outp od5_outn clk8 od5_q od5_qb vdd_test 0 strongarm
cod5_q od5_q 0 0.5f
vod2 od2_source centre pulse(-0.002 0.002 117.5p 15p 15p 110p 250p)
rod2 od2_source od2 50
cod2 od2 0 4f
rod2_ref centre od2_ref 50
cod2_ref od2_ref 0 4f
ibias_ctle_od2 vdd_test ibias_ctle_od2 {25u/res_spread}
xctle_od2 od2 od2_ref vdd_test 0 ibias_ctle_od2 od2_outp od2_outn vdd_test 0 ctle
xod2 od2_outp od2_outn clk8 od2_q od2_qb vdd_test 0 strongarm
cod2_q od2_q 0 0.5f

.control
set num_threads=1
tran 1p 8.25n uic
linearize

* grid and window
let dt = time[1] - time[0]
let n = length(time)
let ui = 62.5e-12
let start = 250e-12
let rail = v(vdd_rx)
let vh = rail[0]/2
let first = floor(2e-9/dt + 0.5)
let last = floor(8e-9/dt + 0.5)

* reference and supply power, over twelve clk2 cycles
let below = rail - v(vref)
let vref_mv_below_vdd = 1000*mean(below[first,last])
let kickback_vref_mv = 0
let cycle = first
while cycle lt last
  let span = below[cycle,cycle + floor(2*ui/dt)]
  let kickback_vref_mv = max(kickback_vref_mv, 1000*(vecmax(span) - vecmin(span)))
  let cycle = cycle + floor(2*ui/dt)
end
let ieven = i(vsense_even)
let iodd = i(vsense_odd)
let idemux = i(vsense_demux)
let ictle = i(vsense_ctle)
let power_uw_strongarm = 1e6*rail[0]*(mean(ieven[first,last]) + mean(iodd[first,last]))/2
let power_uw_demux = 1e6*rail[0]*mean(idemux[first,last])
let power_uw_ctle = 1e6*rail[0]*mean(ictle[first,last])
let kick = abs(v(od10) - v(od10_source))
let kickback_in_mv = 1000*vecmax(kick[first,last])

* slicer decisions and clock-to-q at each clk8 rising edge
let clock = v(clk8)
let even_q = v(even)
let od10_in = v(od10_source) - v(centre)
let od10_q = v(od10_q)
let od5_q = v(od5_q)
let od2_q = v(od2_q)
let wrong10 = 0
let wrong5 = 0
let wrong2 = 0
let tcq_data = 0
let tcq10 = 0
let tcq5 = 0
let tcq2 = 0
let i = first
while i lt last
  if (clock[i] lt vh) and (clock[i+1] ge vh)
    let edge = time[i] + dt*(vh - clock[i])/(clock[i+1] - clock[i])
    let expect = od10_in[i+1] gt 0
    let settled = i + 1 + floor(ui/dt)
    let wrong10 = wrong10 + ((od10_q[settled] gt vh) ne expect)
    let wrong5 = wrong5 + ((od5_q[settled] gt vh) ne expect)
    let wrong2 = wrong2 + ((od2_q[settled] gt vh) ne expect)
    let slicer = 0
    while slicer lt 4
      if slicer eq 0
        let q = even_q
      end
      if slicer eq 1
        let q = od10_q
      end
      if slicer eq 2
        let q = od5_q
      end
      if slicer eq 3
        let q = od2_q
      end
      let j = i + 1
      let found = 0
      while (j lt i + 120) and (found eq 0)
        if (q[j] - vh)*(q[j+1] - vh) le 0
          let found = time[j] + dt*(vh - q[j])/(q[j+1] - q[j]) - edge
        end
        let j = j + 1
      end
      if slicer eq 0
        let tcq_data = max(tcq_data, found)
      end
      if slicer eq 1
        let tcq10 = max(tcq10, found)
      end
      if slicer eq 2
        let tcq5 = max(tcq5, found)
      end
      if slicer eq 3
        let tcq2 = max(tcq2, found)
      end
      let slicer = slicer + 1
    end
  end
  let i = i + 1
end
let overdrive_min_mv = 1000
if (wrong10 eq 0) and (tcq10 lt ui)
  let overdrive_min_mv = 10
end
if (wrong5 eq 0) and (tcq5 lt ui) and (overdrive_min_mv eq 10)
  let overdrive_min_mv = 5
end
if (wrong2 eq 0) and (tcq2 lt ui) and (overdrive_min_mv eq 5)
  let overdrive_min_mv = 2
end
let slicer_clk_to_q_ps = 1e12*tcq_data
let clk_to_q_10mv_ps = 1e12*tcq10
let clk_to_q_5mv_ps = 1e12*tcq5
let clk_to_q_2mv_ps = 1e12*tcq2

* sent bits at the bit centres
let source = v(data_source) - v(centre)
let sent = vector(128)
let k = 0
while k lt 128
  let sent[k] = source[floor((start + (k + 0.5)*ui)/dt + 0.5)] gt 0
  let k = k + 1
end

* groups at clk2 rising edges, with the settled time of d0..d7 either side
let b0 = v(d0) gt vh
let b1 = v(d1) gt vh
let b2 = v(d2) gt vh
let b3 = v(d3) gt vh
let b4 = v(d4) gt vh
let b5 = v(d5) gt vh
let b6 = v(d6) gt vh
let b7 = v(d7) gt vh
let change = abs(b0[1,n-1] - b0[0,n-2]) + abs(b1[1,n-1] - b1[0,n-2]) + abs(b2[1,n-1] - b2[0,n-2]) + abs(b3[1,n-1] - b3[0,n-2])
let change = change + abs(b4[1,n-1] - b4[0,n-2]) + abs(b5[1,n-1] - b5[0,n-2]) + abs(b6[1,n-1] - b6[0,n-2]) + abs(b7[1,n-1] - b7[0,n-2])
let word = v(clk2)
let received = vector(256)
let base = vector(32)
let groups = 0
let setup = 1
let hold = 1
let i = first
while i lt n - 2
  if (word[i] lt vh) and (word[i+1] ge vh)
    let e = i + 1
    let received[8*groups] = b0[e]
    let received[8*groups+1] = b1[e]
    let received[8*groups+2] = b2[e]
    let received[8*groups+3] = b3[e]
    let received[8*groups+4] = b4[e]
    let received[8*groups+5] = b5[e]
    let received[8*groups+6] = b6[e]
    let received[8*groups+7] = b7[e]
    let base[groups] = floor((time[e] - start)/ui)
    let j = e - 1
    while (j gt e - 300) and (change[j] eq 0)
      let j = j - 1
    end
    let setup = min(setup, (e - 1 - j)*dt)
    let j = e
    while (j lt e + 300) and (j lt n - 2) and (change[j] eq 0)
      let j = j + 1
    end
    if j lt n - 2
      let hold = min(hold, (j + 1 - e)*dt)
    end
    let groups = groups + 1
  end
  let i = i + 1
end
let rx_setup_ps = 1e12*setup
let rx_hold_ps = 1e12*hold

* errors at the best group alignment, missing groups counted whole
let rx_errors = 1000
let rx_latency_ui = 0
let latency = 8
while latency le 28
  let errors = 0
  let g = 0
  while g lt groups
    let b = 0
    while b lt 8
      let errors = errors + (received[8*g+b] ne sent[base[g] - latency + b])
      let b = b + 1
    end
    let g = g + 1
  end
  if errors lt rx_errors
    let rx_errors = errors
    let rx_latency_ui = latency
  end
  let latency = latency + 1
end
let expected_groups = floor((time[n-1] - 2e-9)/(8*ui))
let rx_errors = rx_errors + 8*max(0, expected_groups - groups)
let rx_bits = 8*groups

echo "rx_errors = $&rx_errors"
echo "rx_bits = $&rx_bits"
echo "rx_latency_ui = $&rx_latency_ui"
echo "rx_setup_ps = $&rx_setup_ps"
echo "rx_hold_ps = $&rx_hold_ps"
echo "vref_mv_below_vdd = $&vref_mv_below_vdd"
echo "kickback_vref_mv = $&kickback_vref_mv"
echo "kickback_in_mv = $&kickback_in_mv"
echo "slicer_clk_to_q_ps = $&slicer_clk_to_q_ps"
echo "clk_to_q_10mv_ps = $&clk_to_q_10mv_ps"
echo "clk_to_q_5mv_ps = $&clk_to_q_5mv_ps"
echo "clk_to_q_2mv_ps = $&clk_to_q_2mv_ps"
echo "overdrive_min_mv = $&overdrive_min_mv"
echo "power_uw_strongarm = $&power_uw_strongarm"
echo "power_uw_demux = $&power_uw_demux"
echo "power_uw_ctle = $&power_uw_ctle"
.endc

.end
