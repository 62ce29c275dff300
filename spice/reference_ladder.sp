.subckt reference_ladder ibias trim5 trim4 trim3 trim2 trim1 trim0 vref vdd vss

* bias mirror, 20 uA in and 80 uA down the string
M1 ibias ibias bias_upper vss nmos_lvt L=20n nfin=4 $ stack of three for output resistance, 20 uA nominal
M2 bias_upper ibias bias_lower vss nmos_lvt L=20n nfin=4
M3 bias_lower ibias vss vss nmos_lvt L=20n nfin=4
M4 tap40 ibias sink_upper vss nmos_lvt L=20n nfin=16 $ four times the diode, 80 uA
M5 sink_upper ibias sink_lower vss nmos_lvt L=20n nfin=16
M6 sink_lower ibias vss vss nmos_lvt L=20n nfin=16

* string from the rail, 5 mV a segment
* Each segment is 0.6% under 62.5 ohm because the mirror runs that much high at tt with its drain
* 60 mV above the diode. The drain moves with the rail, so tap40 is still 1.4 mV off at ss and ff.
r1 vdd tap1 {62.1*res_spread}
r2 tap1 tap2 {62.1*res_spread}
r3 tap2 tap3 {62.1*res_spread}
r4 tap3 tap4 {62.1*res_spread}
r5 tap4 tap5 {62.1*res_spread}
r6 tap5 tap6 {62.1*res_spread}
r7 tap6 tap7 {62.1*res_spread}
r8 tap7 tap8 {62.1*res_spread}
r9 tap8 tap9 {62.1*res_spread}
r10 tap9 tap10 {62.1*res_spread}
r11 tap10 tap11 {62.1*res_spread}
r12 tap11 tap12 {62.1*res_spread}
r13 tap12 tap13 {62.1*res_spread}
r14 tap13 tap14 {62.1*res_spread}
r15 tap14 tap15 {62.1*res_spread}
r16 tap15 tap16 {62.1*res_spread}
r17 tap16 tap17 {62.1*res_spread}
r18 tap17 tap18 {62.1*res_spread}
r19 tap18 tap19 {62.1*res_spread}
r20 tap19 tap20 {62.1*res_spread}
r21 tap20 tap21 {62.1*res_spread}
r22 tap21 tap22 {62.1*res_spread}
r23 tap22 tap23 {62.1*res_spread}
r24 tap23 tap24 {62.1*res_spread}
r25 tap24 tap25 {62.1*res_spread}
r26 tap25 tap26 {62.1*res_spread}
r27 tap26 tap27 {62.1*res_spread}
r28 tap27 tap28 {62.1*res_spread}
r29 tap28 tap29 {62.1*res_spread}
r30 tap29 tap30 {62.1*res_spread}
r31 tap30 tap31 {62.1*res_spread}
r32 tap31 tap32 {62.1*res_spread}
r33 tap32 tap33 {62.1*res_spread}
r34 tap33 tap34 {62.1*res_spread}
r35 tap34 tap35 {62.1*res_spread}
r36 tap35 tap36 {62.1*res_spread}
r37 tap36 tap37 {62.1*res_spread}
r38 tap37 tap38 {62.1*res_spread}
r39 tap38 tap39 {62.1*res_spread}
r40 tap39 tap40 {62.1*res_spread}

* trim buffers, complement first
M7 trim5_low trim5 vss vss nmos_lvt L=20n nfin=1 $ one fin, the bits are static
M8 trim5_low trim5 vdd vdd pmos_lvt L=20n nfin=1
M9 trim5_high trim5_low vss vss nmos_lvt L=20n nfin=1
M10 trim5_high trim5_low vdd vdd pmos_lvt L=20n nfin=1
M11 trim4_low trim4 vss vss nmos_lvt L=20n nfin=1
M12 trim4_low trim4 vdd vdd pmos_lvt L=20n nfin=1
M13 trim4_high trim4_low vss vss nmos_lvt L=20n nfin=1
M14 trim4_high trim4_low vdd vdd pmos_lvt L=20n nfin=1
M15 trim3_low trim3 vss vss nmos_lvt L=20n nfin=1
M16 trim3_low trim3 vdd vdd pmos_lvt L=20n nfin=1
M17 trim3_high trim3_low vss vss nmos_lvt L=20n nfin=1
M18 trim3_high trim3_low vdd vdd pmos_lvt L=20n nfin=1
M19 trim2_low trim2 vss vss nmos_lvt L=20n nfin=1
M20 trim2_low trim2 vdd vdd pmos_lvt L=20n nfin=1
M21 trim2_high trim2_low vss vss nmos_lvt L=20n nfin=1
M22 trim2_high trim2_low vdd vdd pmos_lvt L=20n nfin=1
M23 trim1_low trim1 vss vss nmos_lvt L=20n nfin=1
M24 trim1_low trim1 vdd vdd pmos_lvt L=20n nfin=1
M25 trim1_high trim1_low vss vss nmos_lvt L=20n nfin=1
M26 trim1_high trim1_low vdd vdd pmos_lvt L=20n nfin=1
M27 trim0_low trim0 vss vss nmos_lvt L=20n nfin=1
M28 trim0_low trim0 vdd vdd pmos_lvt L=20n nfin=1
M29 trim0_high trim0_low vss vss nmos_lvt L=20n nfin=1
M30 trim0_high trim0_low vdd vdd pmos_lvt L=20n nfin=1

* fine select from trim2..trim0, low selects
M31 fine0 trim2_low fine0_stack1 vss nmos_lvt L=20n nfin=2 $ minimum gates, the selects only move when the code does
M32 fine0_stack1 trim1_low fine0_stack2 vss nmos_lvt L=20n nfin=2
M33 fine0_stack2 trim0_low vss vss nmos_lvt L=20n nfin=2
M34 fine0 trim2_low vdd vdd pmos_lvt L=20n nfin=1
M35 fine0 trim1_low vdd vdd pmos_lvt L=20n nfin=1
M36 fine0 trim0_low vdd vdd pmos_lvt L=20n nfin=1
M37 fine1 trim2_low fine1_stack1 vss nmos_lvt L=20n nfin=2
M38 fine1_stack1 trim1_low fine1_stack2 vss nmos_lvt L=20n nfin=2
M39 fine1_stack2 trim0_high vss vss nmos_lvt L=20n nfin=2
M40 fine1 trim2_low vdd vdd pmos_lvt L=20n nfin=1
M41 fine1 trim1_low vdd vdd pmos_lvt L=20n nfin=1
M42 fine1 trim0_high vdd vdd pmos_lvt L=20n nfin=1
M43 fine2 trim2_low fine2_stack1 vss nmos_lvt L=20n nfin=2
M44 fine2_stack1 trim1_high fine2_stack2 vss nmos_lvt L=20n nfin=2
M45 fine2_stack2 trim0_low vss vss nmos_lvt L=20n nfin=2
M46 fine2 trim2_low vdd vdd pmos_lvt L=20n nfin=1
M47 fine2 trim1_high vdd vdd pmos_lvt L=20n nfin=1
M48 fine2 trim0_low vdd vdd pmos_lvt L=20n nfin=1
M49 fine3 trim2_low fine3_stack1 vss nmos_lvt L=20n nfin=2
M50 fine3_stack1 trim1_high fine3_stack2 vss nmos_lvt L=20n nfin=2
M51 fine3_stack2 trim0_high vss vss nmos_lvt L=20n nfin=2
M52 fine3 trim2_low vdd vdd pmos_lvt L=20n nfin=1
M53 fine3 trim1_high vdd vdd pmos_lvt L=20n nfin=1
M54 fine3 trim0_high vdd vdd pmos_lvt L=20n nfin=1
M55 fine4 trim2_high fine4_stack1 vss nmos_lvt L=20n nfin=2
M56 fine4_stack1 trim1_low fine4_stack2 vss nmos_lvt L=20n nfin=2
M57 fine4_stack2 trim0_low vss vss nmos_lvt L=20n nfin=2
M58 fine4 trim2_high vdd vdd pmos_lvt L=20n nfin=1
M59 fine4 trim1_low vdd vdd pmos_lvt L=20n nfin=1
M60 fine4 trim0_low vdd vdd pmos_lvt L=20n nfin=1
M61 fine5 trim2_high fine5_stack1 vss nmos_lvt L=20n nfin=2
M62 fine5_stack1 trim1_low fine5_stack2 vss nmos_lvt L=20n nfin=2
M63 fine5_stack2 trim0_high vss vss nmos_lvt L=20n nfin=2
M64 fine5 trim2_high vdd vdd pmos_lvt L=20n nfin=1
M65 fine5 trim1_low vdd vdd pmos_lvt L=20n nfin=1
M66 fine5 trim0_high vdd vdd pmos_lvt L=20n nfin=1
M67 fine6 trim2_high fine6_stack1 vss nmos_lvt L=20n nfin=2
M68 fine6_stack1 trim1_high fine6_stack2 vss nmos_lvt L=20n nfin=2
M69 fine6_stack2 trim0_low vss vss nmos_lvt L=20n nfin=2
M70 fine6 trim2_high vdd vdd pmos_lvt L=20n nfin=1
M71 fine6 trim1_high vdd vdd pmos_lvt L=20n nfin=1
M72 fine6 trim0_low vdd vdd pmos_lvt L=20n nfin=1
M73 fine7 trim2_high fine7_stack1 vss nmos_lvt L=20n nfin=2
M74 fine7_stack1 trim1_high fine7_stack2 vss nmos_lvt L=20n nfin=2
M75 fine7_stack2 trim0_high vss vss nmos_lvt L=20n nfin=2
M76 fine7 trim2_high vdd vdd pmos_lvt L=20n nfin=1
M77 fine7 trim1_high vdd vdd pmos_lvt L=20n nfin=1
M78 fine7 trim0_high vdd vdd pmos_lvt L=20n nfin=1

* group select from trim5..trim3, low selects
M79 group0 trim5_low group0_stack1 vss nmos_lvt L=20n nfin=2
M80 group0_stack1 trim4_low group0_stack2 vss nmos_lvt L=20n nfin=2
M81 group0_stack2 trim3_low vss vss nmos_lvt L=20n nfin=2
M82 group0 trim5_low vdd vdd pmos_lvt L=20n nfin=1
M83 group0 trim4_low vdd vdd pmos_lvt L=20n nfin=1
M84 group0 trim3_low vdd vdd pmos_lvt L=20n nfin=1
M85 group1 trim5_low group1_stack1 vss nmos_lvt L=20n nfin=2
M86 group1_stack1 trim4_low group1_stack2 vss nmos_lvt L=20n nfin=2
M87 group1_stack2 trim3_high vss vss nmos_lvt L=20n nfin=2
M88 group1 trim5_low vdd vdd pmos_lvt L=20n nfin=1
M89 group1 trim4_low vdd vdd pmos_lvt L=20n nfin=1
M90 group1 trim3_high vdd vdd pmos_lvt L=20n nfin=1
M91 group2 trim5_low group2_stack1 vss nmos_lvt L=20n nfin=2
M92 group2_stack1 trim4_high group2_stack2 vss nmos_lvt L=20n nfin=2
M93 group2_stack2 trim3_low vss vss nmos_lvt L=20n nfin=2
M94 group2 trim5_low vdd vdd pmos_lvt L=20n nfin=1
M95 group2 trim4_high vdd vdd pmos_lvt L=20n nfin=1
M96 group2 trim3_low vdd vdd pmos_lvt L=20n nfin=1
M97 group3 trim5_low group3_stack1 vss nmos_lvt L=20n nfin=2
M98 group3_stack1 trim4_high group3_stack2 vss nmos_lvt L=20n nfin=2
M99 group3_stack2 trim3_high vss vss nmos_lvt L=20n nfin=2
M100 group3 trim5_low vdd vdd pmos_lvt L=20n nfin=1
M101 group3 trim4_high vdd vdd pmos_lvt L=20n nfin=1
M102 group3 trim3_high vdd vdd pmos_lvt L=20n nfin=1
M103 group4 trim5_high group4_stack1 vss nmos_lvt L=20n nfin=2
M104 group4_stack1 trim4_low group4_stack2 vss nmos_lvt L=20n nfin=2
M105 group4_stack2 trim3_low vss vss nmos_lvt L=20n nfin=2
M106 group4 trim5_high vdd vdd pmos_lvt L=20n nfin=1
M107 group4 trim4_low vdd vdd pmos_lvt L=20n nfin=1
M108 group4 trim3_low vdd vdd pmos_lvt L=20n nfin=1

* codes 40 to 63 select tap40
M109 upper trim4_low upper_stack vss nmos_lvt L=20n nfin=2
M110 upper_stack trim3_low vss vss nmos_lvt L=20n nfin=2
M111 upper trim4_low vdd vdd pmos_lvt L=20n nfin=1
M112 upper trim3_low vdd vdd pmos_lvt L=20n nfin=1
M113 top trim5_high top_stack vss nmos_lvt L=20n nfin=2
M114 top_stack upper vss vss nmos_lvt L=20n nfin=2
M115 top trim5_high vdd vdd pmos_lvt L=20n nfin=1
M116 top upper vdd vdd pmos_lvt L=20n nfin=1

* tap switches onto each group's bus
* The taps sit 0 to 200 mV below the rail, where an nmos pass gate is off, so every switch is a pmos
* with its gate pulled to vss when on and held at the rail when off.
M117 bus0 fine0 vdd vdd pmos_lvt L=20n nfin=24 $ 24 fins lvt, 0.7 kohm at 0.455 V and ss hot, so vref settles in 91 ns at ss; off, 55 nA at most
M118 bus0 fine1 tap1 vdd pmos_lvt L=20n nfin=24
M119 bus0 fine2 tap2 vdd pmos_lvt L=20n nfin=24
M120 bus0 fine3 tap3 vdd pmos_lvt L=20n nfin=24
M121 bus0 fine4 tap4 vdd pmos_lvt L=20n nfin=24
M122 bus0 fine5 tap5 vdd pmos_lvt L=20n nfin=24
M123 bus0 fine6 tap6 vdd pmos_lvt L=20n nfin=24
M124 bus0 fine7 tap7 vdd pmos_lvt L=20n nfin=24
M125 bus1 fine0 tap8 vdd pmos_lvt L=20n nfin=24
M126 bus1 fine1 tap9 vdd pmos_lvt L=20n nfin=24
M127 bus1 fine2 tap10 vdd pmos_lvt L=20n nfin=24
M128 bus1 fine3 tap11 vdd pmos_lvt L=20n nfin=24
M129 bus1 fine4 tap12 vdd pmos_lvt L=20n nfin=24
M130 bus1 fine5 tap13 vdd pmos_lvt L=20n nfin=24
M131 bus1 fine6 tap14 vdd pmos_lvt L=20n nfin=24
M132 bus1 fine7 tap15 vdd pmos_lvt L=20n nfin=24
M133 bus2 fine0 tap16 vdd pmos_lvt L=20n nfin=24
M134 bus2 fine1 tap17 vdd pmos_lvt L=20n nfin=24
M135 bus2 fine2 tap18 vdd pmos_lvt L=20n nfin=24
M136 bus2 fine3 tap19 vdd pmos_lvt L=20n nfin=24
M137 bus2 fine4 tap20 vdd pmos_lvt L=20n nfin=24
M138 bus2 fine5 tap21 vdd pmos_lvt L=20n nfin=24
M139 bus2 fine6 tap22 vdd pmos_lvt L=20n nfin=24
M140 bus2 fine7 tap23 vdd pmos_lvt L=20n nfin=24
M141 bus3 fine0 tap24 vdd pmos_lvt L=20n nfin=24
M142 bus3 fine1 tap25 vdd pmos_lvt L=20n nfin=24
M143 bus3 fine2 tap26 vdd pmos_lvt L=20n nfin=24
M144 bus3 fine3 tap27 vdd pmos_lvt L=20n nfin=24
M145 bus3 fine4 tap28 vdd pmos_lvt L=20n nfin=24
M146 bus3 fine5 tap29 vdd pmos_lvt L=20n nfin=24
M147 bus3 fine6 tap30 vdd pmos_lvt L=20n nfin=24
M148 bus3 fine7 tap31 vdd pmos_lvt L=20n nfin=24
M149 bus4 fine0 tap32 vdd pmos_lvt L=20n nfin=24
M150 bus4 fine1 tap33 vdd pmos_lvt L=20n nfin=24
M151 bus4 fine2 tap34 vdd pmos_lvt L=20n nfin=24
M152 bus4 fine3 tap35 vdd pmos_lvt L=20n nfin=24
M153 bus4 fine4 tap36 vdd pmos_lvt L=20n nfin=24
M154 bus4 fine5 tap37 vdd pmos_lvt L=20n nfin=24
M155 bus4 fine6 tap38 vdd pmos_lvt L=20n nfin=24
M156 bus4 fine7 tap39 vdd pmos_lvt L=20n nfin=24

* bus switches onto vref
M157 vref group0 bus0 vdd pmos_lvt L=20n nfin=24 $ 24 fins, 1.4 kohm with a tap switch at ss hot, against 2.9 kohm of string
M158 vref group1 bus1 vdd pmos_lvt L=20n nfin=24
M159 vref group2 bus2 vdd pmos_lvt L=20n nfin=24
M160 vref group3 bus3 vdd pmos_lvt L=20n nfin=24
M161 vref group4 bus4 vdd pmos_lvt L=20n nfin=24
M162 vref top tap40 vdd pmos_lvt L=20n nfin=24

* decoupling to the rail, so vref follows vdd
* 10 pF holds the kickback of 34 slicers clocked in step to 0.3 mV peak to peak at ss and 0.8 mV at ff,
* while one code still settles within 91 ns at ss (46 ns at ff).
cdecouple vref vdd {10p*cap_spread}

* local wiring
c1 bias_upper vss {0.15f*cap_spread}
c2 bias_lower vss {0.15f*cap_spread}
c3 sink_upper vss {0.15f*cap_spread}
c4 sink_lower vss {0.15f*cap_spread}
c5 tap1 vss {0.15f*cap_spread}
c6 tap2 vss {0.15f*cap_spread}
c7 tap3 vss {0.15f*cap_spread}
c8 tap4 vss {0.15f*cap_spread}
c9 tap5 vss {0.15f*cap_spread}
c10 tap6 vss {0.15f*cap_spread}
c11 tap7 vss {0.15f*cap_spread}
c12 tap8 vss {0.15f*cap_spread}
c13 tap9 vss {0.15f*cap_spread}
c14 tap10 vss {0.15f*cap_spread}
c15 tap11 vss {0.15f*cap_spread}
c16 tap12 vss {0.15f*cap_spread}
c17 tap13 vss {0.15f*cap_spread}
c18 tap14 vss {0.15f*cap_spread}
c19 tap15 vss {0.15f*cap_spread}
c20 tap16 vss {0.15f*cap_spread}
c21 tap17 vss {0.15f*cap_spread}
c22 tap18 vss {0.15f*cap_spread}
c23 tap19 vss {0.15f*cap_spread}
c24 tap20 vss {0.15f*cap_spread}
c25 tap21 vss {0.15f*cap_spread}
c26 tap22 vss {0.15f*cap_spread}
c27 tap23 vss {0.15f*cap_spread}
c28 tap24 vss {0.15f*cap_spread}
c29 tap25 vss {0.15f*cap_spread}
c30 tap26 vss {0.15f*cap_spread}
c31 tap27 vss {0.15f*cap_spread}
c32 tap28 vss {0.15f*cap_spread}
c33 tap29 vss {0.15f*cap_spread}
c34 tap30 vss {0.15f*cap_spread}
c35 tap31 vss {0.15f*cap_spread}
c36 tap32 vss {0.15f*cap_spread}
c37 tap33 vss {0.15f*cap_spread}
c38 tap34 vss {0.15f*cap_spread}
c39 tap35 vss {0.15f*cap_spread}
c40 tap36 vss {0.15f*cap_spread}
c41 tap37 vss {0.15f*cap_spread}
c42 tap38 vss {0.15f*cap_spread}
c43 tap39 vss {0.15f*cap_spread}
c44 tap40 vss {0.15f*cap_spread}
c45 trim5_low vss {0.15f*cap_spread}
c46 trim5_high vss {0.15f*cap_spread}
c47 trim4_low vss {0.15f*cap_spread}
c48 trim4_high vss {0.15f*cap_spread}
c49 trim3_low vss {0.15f*cap_spread}
c50 trim3_high vss {0.15f*cap_spread}
c51 trim2_low vss {0.15f*cap_spread}
c52 trim2_high vss {0.15f*cap_spread}
c53 trim1_low vss {0.15f*cap_spread}
c54 trim1_high vss {0.15f*cap_spread}
c55 trim0_low vss {0.15f*cap_spread}
c56 trim0_high vss {0.15f*cap_spread}
c57 fine0 vss {0.15f*cap_spread}
c58 fine0_stack1 vss {0.15f*cap_spread}
c59 fine0_stack2 vss {0.15f*cap_spread}
c60 fine1 vss {0.15f*cap_spread}
c61 fine1_stack1 vss {0.15f*cap_spread}
c62 fine1_stack2 vss {0.15f*cap_spread}
c63 fine2 vss {0.15f*cap_spread}
c64 fine2_stack1 vss {0.15f*cap_spread}
c65 fine2_stack2 vss {0.15f*cap_spread}
c66 fine3 vss {0.15f*cap_spread}
c67 fine3_stack1 vss {0.15f*cap_spread}
c68 fine3_stack2 vss {0.15f*cap_spread}
c69 fine4 vss {0.15f*cap_spread}
c70 fine4_stack1 vss {0.15f*cap_spread}
c71 fine4_stack2 vss {0.15f*cap_spread}
c72 fine5 vss {0.15f*cap_spread}
c73 fine5_stack1 vss {0.15f*cap_spread}
c74 fine5_stack2 vss {0.15f*cap_spread}
c75 fine6 vss {0.15f*cap_spread}
c76 fine6_stack1 vss {0.15f*cap_spread}
c77 fine6_stack2 vss {0.15f*cap_spread}
c78 fine7 vss {0.15f*cap_spread}
c79 fine7_stack1 vss {0.15f*cap_spread}
c80 fine7_stack2 vss {0.15f*cap_spread}
c81 group0 vss {0.15f*cap_spread}
c82 group0_stack1 vss {0.15f*cap_spread}
c83 group0_stack2 vss {0.15f*cap_spread}
c84 group1 vss {0.15f*cap_spread}
c85 group1_stack1 vss {0.15f*cap_spread}
c86 group1_stack2 vss {0.15f*cap_spread}
c87 group2 vss {0.15f*cap_spread}
c88 group2_stack1 vss {0.15f*cap_spread}
c89 group2_stack2 vss {0.15f*cap_spread}
c90 group3 vss {0.15f*cap_spread}
c91 group3_stack1 vss {0.15f*cap_spread}
c92 group3_stack2 vss {0.15f*cap_spread}
c93 group4 vss {0.15f*cap_spread}
c94 group4_stack1 vss {0.15f*cap_spread}
c95 group4_stack2 vss {0.15f*cap_spread}
c96 upper vss {0.15f*cap_spread}
c97 upper_stack vss {0.15f*cap_spread}
c98 top vss {0.15f*cap_spread}
c99 top_stack vss {0.15f*cap_spread}
c100 bus0 vss {0.15f*cap_spread}
c101 bus1 vss {0.15f*cap_spread}
c102 bus2 vss {0.15f*cap_spread}
c103 bus3 vss {0.15f*cap_spread}
c104 bus4 vss {0.15f*cap_spread}

.ends reference_ladder
