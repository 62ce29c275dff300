.subckt ctle in vref peak1 peak0 ibias outp outn vdd vss

* bias mirror, 25 uA in and eleven times that to each tail
M1 ibias ibias bias_source vss nmos_lvt L=20n nfin=6 $ 6 fins, one eleventh of a tail
r4 bias_source vss {4400*res_spread} $ eleven times r5, so the diode copies the tails' degeneration
M2 source_p ibias tail_p vss nmos_lvt L=20n nfin=66 $ 66 fins, 275 uA nominal a side
M3 source_n ibias tail_n vss nmos_lvt L=20n nfin=66 $ matches M2
r5 tail_p vss {400*res_spread} $ 0.11 V, divides the tails' current mismatch by about 2.5
r6 tail_n vss {400*res_spread} $ matches r5

* input pair
* The pad drives M4, so outn falls and outp rises when in rises above vref. The pair is lvt although
* slvt would leave the tails more room: with the pad at the rail and outn low, an slvt M4 enters triode
* and 100 mV above vref comes out 25% short of the small-signal gain at ss, against 13% for lvt.
M4 outn in source_p vss nmos_lvt L=20n nfin=64 $ 64 fins, offset sigma 1.25 mV a device, 2.5 fF at in
M5 outp vref source_n vss nmos_lvt L=20n nfin=64 $ matches M4

* loads
r1 vdd outp {745*res_spread} $ 0.2 V drop at the nominal tail, output common mode 0.46 V at ss
r2 vdd outn {745*res_spread} $ matches r1

* degeneration
* The gain at DC tends to 2*r1/r3 as the pair's gm rises, which holds it under 0 dB at ff.
r3 source_p source_n {1040*res_spread} $ gm*r3/2 near 2 at tt, gain at DC -0.8 to -0.4 dB
c1 source_p source_n {21f*cap_spread} $ code 0, about 2.6 dB at 8 GHz

* switched capacitor bank
c2 source_p bank0 {14f*cap_spread} $ code 1, about 4.5 dB
M6 bank0 peak0 source_n vss nmos_slvt L=20n nfin=24 $ slvt, fully on with 0.4 V of gate drive at ss
c3 source_p bank1 {60f*cap_spread} $ codes 2 and 3, about 6.7 and 7.1 dB
M7 bank1 peak1 source_n vss nmos_slvt L=20n nfin=48 $ twice M6 for about four times the capacitance

* output wiring
c4 outp vss {0.5f*cap_spread} $ estimated wire to the two slicers
c5 outn vss {0.5f*cap_spread} $ matches c4

.ends ctle
