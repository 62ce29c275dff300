.subckt clock_spine in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 vdd vss

* feed from the receiver, 25 um
* Without it the receiver's output net carried only two repeater inputs, and at ff the gate-drain
* kick of its output pair pushed it 26 mV past the rails in 2 ps.
x13 in entry vss clock_spine_feed

* repeaters, one a third of the half-spine
x1 entry start vdd vss clock_spine_repeater
x2 tap3 middle vdd vss clock_spine_repeater
x3 tap6 end vdd vss clock_spine_repeater

* wire, nine sections of 55.6 um, three to a repeater
x4 start tap1 vss clock_spine_section
x5 tap1 tap2 vss clock_spine_section
x6 tap2 tap3 vss clock_spine_section
x7 middle tap4 vss clock_spine_section
x8 tap4 tap5 vss clock_spine_section
x9 tap5 tap6 vss clock_spine_section
x10 end tap7 vss clock_spine_section
x11 tap7 tap8 vss clock_spine_section
x12 tap8 tap9 vss clock_spine_section

.ends clock_spine

.subckt clock_spine_repeater in out vdd vss
M1 mid in vdd vdd pmos_lvt L=20n nfin=30 $ 30 to 24 fins, fan-out of four into the output stage
M2 mid in vss vss nmos_lvt L=20n nfin=24
M3 out mid vdd vdd pmos_lvt L=20n nfin=120 $ 120 fins, the p fin carries 0.74 of an n fin at ss
M4 out mid vss vss nmos_lvt L=20n nfin=96 $ 96 fins, 100 fF of section and taps at ss with wire = 2 in 20 ps

* local wiring
cmid mid vss {0.15f*cap_spread*wire}
.ends clock_spine_repeater

* The technology LEF of the ASAP7 platform gives no RESISTANCE or CAPACITANCE on any routing layer,
* so R and C come from the platform's OpenRCX pattern rules for the top pair, M8 and M9, strapped
* 0.4 um wide: 0.433 ohm/um and 0.211 fF/um.
.subckt clock_spine_section in out vss
r1 in out {24.06*res_spread*wire}
c1 in vss {5.86f*cap_spread*wire}
c2 out vss {5.86f*cap_spread*wire}
.ends clock_spine_section

.subckt clock_spine_feed in out vss
r1 in out {10.8*res_spread*wire}
c1 in vss {2.64f*cap_spread*wire}
c2 out vss {2.64f*cap_spread*wire}
.ends clock_spine_feed
