.subckt cml_driver mainp mainn postp postn long ibias pad vdd vss

* mode control
minv_n short long vss vss nmos_lvt L=20n nfin=2
minv_p short long vdd vdd pmos_lvt L=20n nfin=2

* bias mirror, 100 uA nominal in
mbias ibias ibias vss vss nmos_slvt L=20n nfin=10 $ 10 uA a fin, as in every tail
cbias ibias vss {200f*cap_spread} $ holds the tails still while the common nodes kick
mlong_pass ibias long bias_long vss nmos_lvt L=20n nfin=2
mlong_off bias_long short vss vss nmos_lvt L=20n nfin=2
cbias_long bias_long vss {100f*cap_spread}

* main pre-driver, first stage
rmain_buffer_p vdd main_buffer_p {600*res_spread} $ 0.3 V on 0.5 mA
rmain_buffer_n vdd main_buffer_n {600*res_spread}
mmain_buffer_a main_buffer_n mainp main_buffer_common vss nmos_slvt L=20n nfin=36 $ under 2 fF at the input at every corner
mmain_buffer_b main_buffer_p mainn main_buffer_common vss nmos_slvt L=20n nfin=36
mmain_buffer_tail main_buffer_common ibias vss vss nmos_slvt L=20n nfin=50 $ 0.5 mA

* main pre-driver, second stage
rmain_pad_gate vdd main_pad_gate {250*res_spread} $ 0.4 V on 1.6 mA
rmain_dump_gate vdd main_dump_gate {250*res_spread}
mmain_gate_a main_pad_gate main_buffer_p main_gate_common vss nmos_slvt L=20n nfin=128
mmain_gate_b main_dump_gate main_buffer_n main_gate_common vss nmos_slvt L=20n nfin=128
mmain_gate_tail main_gate_common ibias vss vss nmos_slvt L=20n nfin=160 $ 1.6 mA

* post pre-driver, first stage
rpost_buffer_p vdd post_buffer_p {600*res_spread}
rpost_buffer_n vdd post_buffer_n {600*res_spread}
mpost_buffer_a post_buffer_n postp post_buffer_common vss nmos_slvt L=20n nfin=36 $ same load as the main inputs
mpost_buffer_b post_buffer_p postn post_buffer_common vss nmos_slvt L=20n nfin=36
mpost_buffer_tail post_buffer_common bias_long vss vss nmos_slvt L=20n nfin=50 $ 0.5 mA, off in short mode

* post pre-driver, second stage
rpost_pad_gate vdd post_pad_gate {750*res_spread} $ a third of the main stage for the same delay
rpost_dump_gate vdd post_dump_gate {750*res_spread}
mpost_gate_a post_dump_gate post_buffer_p post_gate_common vss nmos_slvt L=20n nfin=43
mpost_gate_b post_pad_gate post_buffer_n post_gate_common vss nmos_slvt L=20n nfin=43
mpost_gate_tail post_gate_common bias_long vss vss nmos_slvt L=20n nfin=53 $ 0.53 mA, off in short mode

* main pair
mmain_pad pad main_pad_gate main_common vss nmos_slvt L=20n nfin=512 $ low density keeps the common node near 0.26 V at ss
mmain_dump dump main_dump_gate main_common vss nmos_slvt L=20n nfin=512
mmain_tail main_common ibias vss vss nmos_slvt L=20n nfin=400 $ 4 mA in both modes
mmain_tail_long main_common bias_long vss vss nmos_slvt L=20n nfin=200 $ 2 mA more in long mode

* post pair
mpost_pad pad post_pad_gate post_common vss nmos_slvt L=20n nfin=171 $ a third of the main pair
mpost_dump dump post_dump_gate post_common vss nmos_slvt L=20n nfin=171
mpost_tail post_common bias_long vss vss nmos_slvt L=20n nfin=200 $ 2 mA, off in short mode

* source termination and dummy
rpull_up vdd pad {50*res_spread}
rdump vdd dump {50*res_spread}
mdump_switch dump_long short vdd vdd pmos_slvt L=20n nfin=660 $ 10 ohm at tt, 15 at ss
rdump_long dump_long dump {40*res_spread} $ with the switch, 50 ohm more for 25 ohm in long mode

* short-mode replica of the pad's load on the dump side
* The pull-up charges the pad and the open line for a round trip at each rising edge, and the line
* empties through the pad pair at each falling one. The line's current returns through the plane, so
* half of it loads the rail pair. A replica of the pad and half the line keeps the current between
* the rails flat in short mode, its line part behind a resistor so that it fills over the round trip.
mreplica_switch replica long dump vdd pmos_slvt L=20n nfin=200 $ on in short mode only
creplica_pad replica vss {0.15p*cap_spread} $ the pad's 155 fF
rreplica_line replica replica_line {100*res_spread} $ 67 ps with the line part and rdump
creplica_line replica_line vss {0.45p*cap_spread} $ half of 0.78 pF of line and of the 150 fF far pad

* pad route estimate
cpad_route pad vss {5f*cap_spread}

* local wiring
c1 short vss {0.15f*cap_spread}
c2 bias_long vss {0.15f*cap_spread}
c3 main_buffer_p vss {0.15f*cap_spread}
c4 main_buffer_n vss {0.15f*cap_spread}
c5 main_buffer_common vss {0.15f*cap_spread}
c6 main_pad_gate vss {0.15f*cap_spread}
c7 main_dump_gate vss {0.15f*cap_spread}
c8 main_gate_common vss {0.15f*cap_spread}
c9 post_buffer_p vss {0.15f*cap_spread}
c10 post_buffer_n vss {0.15f*cap_spread}
c11 post_buffer_common vss {0.15f*cap_spread}
c12 post_pad_gate vss {0.15f*cap_spread}
c13 post_dump_gate vss {0.15f*cap_spread}
c14 post_gate_common vss {0.15f*cap_spread}
c15 main_common vss {0.15f*cap_spread}
c16 post_common vss {0.15f*cap_spread}
c17 dump vss {0.15f*cap_spread}
c18 dump_long vss {0.15f*cap_spread}

.ends cml_driver
