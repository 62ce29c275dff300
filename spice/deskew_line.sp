.subckt deskew_line clk code0 code1 code2 code3 code4 code5 clkout clkoutb phase vdd vss

* input from the spine
xinput clk entry vdd vss deskew_line_input
M1 gain entry vdd vdd pmos_lvt L=20n nfin=3 $ 3 fins, same ratio as the replica
M2 gain entry vss vss nmos_lvt L=20n nfin=3
M3 line0 gain vdd vdd pmos_lvt L=20n nfin=3 $ two gain stages lift 40 mV from a long spine at ss
M4 line0 gain vss vss nmos_lvt L=20n nfin=3

* loaded line, twenty-six stages
* Eighteen stages of the first design gave 107 ps at tt and 103 ps at ff; twenty-six give 141 ps at ff and 154 ps
* at ss with wire = 2.
xstage1 line0 line1 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage2 line1 line2 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage3 line2 line3 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage4 line3 line4 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage5 line4 line5 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage6 line5 line6 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage7 line6 line7 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage8 line7 line8 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage9 line8 line9 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage10 line9 line10 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage11 line10 line11 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage12 line11 line12 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage13 line12 line13 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage14 line13 line14 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage15 line14 line15 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage16 line15 line16 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage17 line16 line17 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage18 line17 line18 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage19 line18 line19 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage20 line19 line20 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage21 line20 line21 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage22 line21 line22 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage23 line22 line23 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage24 line23 line24 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage25 line24 line25 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage
xstage26 line25 line26 load0 load1 load2 load3 segment1 segment2 segment3 vdd vss deskew_line_stage

* unloaded pair between the line and the splitter
* At ss with wire = 2 the keepers, seen through the pass gate, held back the slow last stage above code 59 until
* its edges no longer crossed; the pair gives the splitter a sharp edge and the last stage a gate load like the others.
M69 tail_n line26 vdd vdd pmos_lvt L=20n nfin=4
M70 tail_n line26 vss vss nmos_lvt L=20n nfin=4
M71 tail tail_n vdd vdd pmos_lvt L=20n nfin=4
M72 tail tail_n vss vss nmos_lvt L=20n nfin=4

* phase splitter
* The pass gate stands in for the inverter delay of the other branch, and the keepers pull the crossings together.
M5 split_b tail vdd vdd pmos_lvt L=20n nfin=2
M6 split_b tail vss vss nmos_lvt L=20n nfin=2
M7 tail vdd split_a vss nmos_lvt L=20n nfin=2
M8 tail vss split_a vdd pmos_lvt L=20n nfin=2
M9 split_a split_b vdd vdd pmos_lvt L=20n nfin=1 $ 1 fin keepers, weak against the branches
M10 split_a split_b vss vss nmos_lvt L=20n nfin=1
M11 split_b split_a vdd vdd pmos_lvt L=20n nfin=1
M12 split_b split_a vss vss nmos_lvt L=20n nfin=1

* outputs, 4 fF each plus the phase flop
M13 clkout split_b vdd vdd pmos_lvt L=20n nfin=4 $ 4 fins, two slicers and the demux
M14 clkout split_b vss vss nmos_lvt L=20n nfin=4
M15 clkoutb split_a vdd vdd pmos_lvt L=20n nfin=4
M16 clkoutb split_a vss vss nmos_lvt L=20n nfin=4

* phase flop, input clock captured on the rising clkout
M17 data gain vdd vdd pmos_lvt L=20n nfin=1
M18 data gain vss vss nmos_lvt L=20n nfin=1
M19 data clkoutb master vss nmos_lvt L=20n nfin=1
M20 data clkout master vdd pmos_lvt L=20n nfin=1
M21 master_bar master vdd vdd pmos_lvt L=20n nfin=1
M22 master_bar master vss vss nmos_lvt L=20n nfin=1
M23 master_keep master_bar vdd vdd pmos_lvt L=20n nfin=1
M24 master_keep master_bar vss vss nmos_lvt L=20n nfin=1
M25 master_keep clkout master vss nmos_lvt L=20n nfin=1
M26 master_keep clkoutb master vdd pmos_lvt L=20n nfin=1
M27 master_bar clkout slave vss nmos_lvt L=20n nfin=1
M28 master_bar clkoutb slave vdd pmos_lvt L=20n nfin=1
M29 slave_bar slave vdd vdd pmos_lvt L=20n nfin=1
M30 slave_bar slave vss vss nmos_lvt L=20n nfin=1
M31 slave_keep slave_bar vdd vdd pmos_lvt L=20n nfin=1
M32 slave_keep slave_bar vss vss nmos_lvt L=20n nfin=1
M33 slave_keep clkoutb slave vss nmos_lvt L=20n nfin=1
M34 slave_keep clkout slave vdd pmos_lvt L=20n nfin=1
M35 phase slave vdd vdd pmos_lvt L=20n nfin=2
M36 phase slave vss vss nmos_lvt L=20n nfin=2

* load enables, high switches a load in
* Each buffer has one fin for twenty-six switch fins, and its p side and the n side of its driver are doubled,
* because the slvt loads follow the enable up to the rail and a slow rise read as a short step after a change.
M37 code0_bar code0 vdd vdd pmos_lvt L=20n nfin=1
M38 code0_bar code0 vss vss nmos_lvt L=20n nfin=2
M39 load0 code0_bar vdd vdd pmos_lvt L=20n nfin=2
M40 load0 code0_bar vss vss nmos_lvt L=20n nfin=1
M41 code1_bar code1 vdd vdd pmos_lvt L=20n nfin=1
M42 code1_bar code1 vss vss nmos_lvt L=20n nfin=2
M43 load1 code1_bar vdd vdd pmos_lvt L=20n nfin=4
M44 load1 code1_bar vss vss nmos_lvt L=20n nfin=2
M45 code2_bar code2 vdd vdd pmos_lvt L=20n nfin=2
M46 code2_bar code2 vss vss nmos_lvt L=20n nfin=4
M47 load2 code2_bar vdd vdd pmos_lvt L=20n nfin=8
M48 load2 code2_bar vss vss nmos_lvt L=20n nfin=4
M49 code3_bar code3 vdd vdd pmos_lvt L=20n nfin=4
M50 code3_bar code3 vss vss nmos_lvt L=20n nfin=8
M51 load3 code3_bar vdd vdd pmos_lvt L=20n nfin=16 $ 16 fins, 208 switch fins
M52 load3 code3_bar vss vss nmos_lvt L=20n nfin=8

* upper two bits to three equal segments
M53 nor_stack code5 vdd vdd pmos_lvt L=20n nfin=16 $ 16 fins in series, turns a segment off
M54 nor_out code4 nor_stack vdd pmos_lvt L=20n nfin=16
M55 nor_out code4 vss vss nmos_lvt L=20n nfin=16 $ 16 fins, a third of the segment buffer's gate
M56 nor_out code5 vss vss nmos_lvt L=20n nfin=16
M57 segment1 nor_out vdd vdd pmos_lvt L=20n nfin=32 $ 32 fins, 416 switch fins
M58 segment1 nor_out vss vss nmos_lvt L=20n nfin=16
M59 code5_bar code5 vdd vdd pmos_lvt L=20n nfin=8
M60 code5_bar code5 vss vss nmos_lvt L=20n nfin=16
M61 segment2 code5_bar vdd vdd pmos_lvt L=20n nfin=32
M62 segment2 code5_bar vss vss nmos_lvt L=20n nfin=16
M63 nand_out code4 vdd vdd pmos_lvt L=20n nfin=8
M64 nand_out code5 vdd vdd pmos_lvt L=20n nfin=8
M65 nand_out code4 nand_stack vss nmos_lvt L=20n nfin=32 $ 32 fins in series, as strong as the nor pull-down
M66 nand_stack code5 vss vss nmos_lvt L=20n nfin=32
M67 segment3 nand_out vdd vdd pmos_lvt L=20n nfin=32
M68 segment3 nand_out vss vss nmos_lvt L=20n nfin=16

* local wiring
centry entry vss {0.15f*cap_spread*wire}
cgain gain vss {0.15f*cap_spread*wire}
cline0 line0 vss {0.15f*cap_spread*wire}
ctail_n tail_n vss {0.15f*cap_spread*wire}
ctail tail vss {0.15f*cap_spread*wire}
csplit_a split_a vss {0.15f*cap_spread*wire}
csplit_b split_b vss {0.15f*cap_spread*wire}
cdata data vss {0.15f*cap_spread*wire}
cmaster master vss {0.15f*cap_spread*wire}
cmaster_bar master_bar vss {0.15f*cap_spread*wire}
cmaster_keep master_keep vss {0.15f*cap_spread*wire}
cslave slave vss {0.15f*cap_spread*wire}
cslave_bar slave_bar vss {0.15f*cap_spread*wire}
cslave_keep slave_keep vss {0.15f*cap_spread*wire}
ccode0_bar code0_bar vss {0.15f*cap_spread*wire}
ccode1_bar code1_bar vss {0.15f*cap_spread*wire}
ccode2_bar code2_bar vss {0.15f*cap_spread*wire}
ccode3_bar code3_bar vss {0.15f*cap_spread*wire}
ccode5_bar code5_bar vss {0.15f*cap_spread*wire}
cload0 load0 vss {0.15f*cap_spread*wire}
cload1 load1 vss {0.15f*cap_spread*wire}
cload2 load2 vss {0.15f*cap_spread*wire}
cload3 load3 vss {0.15f*cap_spread*wire}
cnor_stack nor_stack vss {0.15f*cap_spread*wire}
cnor_out nor_out vss {0.15f*cap_spread*wire}
cnand_out nand_out vss {0.15f*cap_spread*wire}
cnand_stack nand_stack vss {0.15f*cap_spread*wire}
csegment1 segment1 vss {0.15f*cap_spread*wire}
csegment2 segment2 vss {0.15f*cap_spread*wire}
csegment3 segment3 vss {0.15f*cap_spread*wire}

.ends deskew_line

.subckt deskew_line_stage in out load0 load1 load2 load3 segment1 segment2 segment3 vdd vss

* driver
* With lvt drivers of equal fins the rising output took 22 ps against 15 ps falling at ss with every load in,
* and the slow edges of the loaded line drew the duty cycle out to 62 % at code 63 with the clock held there.
* slvt drivers with a p to n ratio of 5 to 3 even the edges, and the duty cycle at clkout stays within 47.7 to 51.2 %
* over every code at every corner and wire load.
M1 out in vdd vdd pmos_slvt L=20n nfin=5 $ 5 fins, the p side also charges the loads' inverted channels
M2 out in vss vss nmos_slvt L=20n nfin=3 $ 3 fins, full swing with every load in at ss

* switched mos loads, channel on the line, gate on its enable
* slvt loads stay inverted up to vdd less their lower threshold, so they load the falling edge as well and
* give the range that the stronger drivers would lose.
M3 out load0 out vss nmos_slvt L=20n nfin=1
M4 out load1 out vss nmos_slvt L=20n nfin=2
M5 out load2 out vss nmos_slvt L=20n nfin=4
M6 out load3 out vss nmos_slvt L=20n nfin=8
M7 out segment1 out vss nmos_slvt L=20n nfin=16
M8 out segment2 out vss nmos_slvt L=20n nfin=16
M9 out segment3 out vss nmos_slvt L=20n nfin=16

* local wiring
cout out vss {0.15f*cap_spread*wire}

.ends deskew_line_stage

.subckt deskew_line_input in out vdd vss

* ac coupling onto the trip point of a replica
* R2 leaks the input level in, so a still spine gives a defined state and the operating point converges.
C1 in out {4f*cap_spread} $ 4 fF, ten times the gate it drives
R1 trip out {25k*res_spread} $ 100 ps with C1, a corner at 1.6 GHz
R2 in out {500k*res_spread} $ moves out 17 mV at a still rail
M1 trip trip vdd vdd pmos_lvt L=20n nfin=1 $ same ratio as the gain stage that follows
M2 trip trip vss vss nmos_lvt L=20n nfin=1

* local wiring
ctrip trip vss {0.15f*cap_spread*wire}

.ends deskew_line_input
