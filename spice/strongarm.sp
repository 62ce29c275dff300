.subckt strongarm in vref clk q qb vdd vss

* clocked tail
M1 tail clk vss vss nmos_slvt L=20n nfin=12 $ slvt, 10 mV resolves 43 ps after clk at ss

* input pair
* nmos pair because the inputs sit about 100 mV below the rail
M2 xn in tail vss nmos_lvt L=20n nfin=24 $ 24 fins, offset sigma 2 mV a device, 1.5 fF at in
M3 xp vref tail vss nmos_lvt L=20n nfin=24 $ matches the in side

* regenerative latch
* An lvt latch pair passes its threshold mismatch to the input almost undivided at any fin count (3.7 mV
* a device at 6 fins, 3.0 mV at 24). With the latch pair and the tail in slvt it is 1.6 mV at 24 fins.
M4 sn sr xn vss nmos_slvt L=20n nfin=24 $ 24 fins slvt, 1.6 mV at the input a device
M5 sr sn xp vss nmos_slvt L=20n nfin=24 $ matches M4
M6 sn sr vdd vdd pmos_lvt L=20n nfin=12 $ 12 fins, 0.7 mV at the input a device
M7 sr sn vdd vdd pmos_lvt L=20n nfin=12 $ matches M6

* precharge while clk is low
M8 sn clk vdd vdd pmos_lvt L=20n nfin=4 $ 4 fins, resets the larger latch in the low half of clk
M9 sr clk vdd vdd pmos_lvt L=20n nfin=4
M10 xn clk vdd vdd pmos_lvt L=20n nfin=4 $ clears the pair drains so no decision is remembered
M11 xp clk vdd vdd pmos_lvt L=20n nfin=4

* output buffers
* Both latch outputs dip well below vdd/2 before they part, so a NAND latch on them would load the
* winner side by its own stored state and give more than 10 mV of hysteresis. Skewed inverters, with a low
* threshold, see only the final decision and load both sides alike.
M12 set sn vss vss nmos_lvt L=20n nfin=2
M13 set sn vdd vdd pmos_lvt L=20n nfin=1
M14 reset sr vss vss nmos_lvt L=20n nfin=2
M15 reset sr vdd vdd pmos_lvt L=20n nfin=1

* nor latch, holds through precharge
M16 q_up reset vdd vdd pmos_lvt L=20n nfin=2
M17 q qb q_up vdd pmos_lvt L=20n nfin=2
M18 q reset vss vss nmos_lvt L=20n nfin=2
M19 q qb vss vss nmos_lvt L=20n nfin=2
M20 qb_up set vdd vdd pmos_lvt L=20n nfin=2
M21 qb q qb_up vdd pmos_lvt L=20n nfin=2
M22 qb set vss vss nmos_lvt L=20n nfin=2
M23 qb q vss vss nmos_lvt L=20n nfin=2

* local wiring
c1 tail vss {0.15f*cap_spread}
c2 xn vss {0.15f*cap_spread}
c3 xp vss {0.15f*cap_spread}
c4 sn vss {0.15f*cap_spread}
c5 sr vss {0.15f*cap_spread}
c6 set vss {0.15f*cap_spread}
c7 reset vss {0.15f*cap_spread}
c8 q_up vss {0.15f*cap_spread}
c9 qb_up vss {0.15f*cap_spread}

.ends strongarm
