.subckt clock_receiver pad ibias clk8 clk8b vdd vss

* bias, 100 uA nominal into ibias
M1 ibias ibias vss vss nmos_lvt L=20n nfin=10 $ 10 fins, 10 uA a fin
M2 input_tail ibias vss vss nmos_lvt L=20n nfin=50 $ 500 uA
M3 feedback_tail ibias vss vss nmos_lvt L=20n nfin=3 $ 30 uA, sets the hysteresis against the input pair's transconductance
M4 second_tail ibias vss vss nmos_lvt L=20n nfin=40 $ 400 uA
M29 third_tail ibias vss vss nmos_lvt L=20n nfin=40 $ 400 uA

* pad average as the threshold
R1 pad average {4k*res_spread}
C1 average vdd {50f*cap_spread} $ 0.2 ns, 12 mV of ripple at 8 GHz in quadrature, so both edges move alike

* input amplifier with hysteresis
* A cross pair on the first stage's own outputs cannot latch with a window of about 10 mV, and feedback at clock speed
* widened the duty-cycle spread over mismatch. The output phases, averaged over 1 ns, steer the feedback pair instead,
* so a silent or slow pad meets the whole window and the running clock meets almost none.
M5 first_n pad input_tail vss nmos_lvt L=20n nfin=256 $ 256 fins, 0.9 mV offset sigma
M6 first_p average input_tail vss nmos_lvt L=20n nfin=256
R2 vdd first_n {0.8k*res_spread} $ 0.4 V, a gain of five at ss
R3 vdd first_p {0.8k*res_spread}
M7 first_n slow_p feedback_tail vss nmos_lvt L=20n nfin=8 $ 8 fins, switched fully by the averaged phases, flips at 4.5 to 7.5 mV either way at the locked corners
M8 first_p slow_n feedback_tail vss nmos_lvt L=20n nfin=8
R12 sharp_p slow_p {20k*res_spread} $ 1 ns with C4, long against the 125 ps clock period
R13 sharp_n slow_n {20k*res_spread}
C4 slow_p vss {50f*cap_spread}
C5 slow_n vss {50f*cap_spread}

* second stage, wide swing
M9 second_n first_p second_tail vss nmos_lvt L=20n nfin=32 $ 32 fins, 2.5 mV sigma over the first stage's gain
M10 second_p first_n second_tail vss nmos_lvt L=20n nfin=32
R4 vdd second_n {1.1k*res_spread} $ 0.44 V
R5 vdd second_p {1.1k*res_spread}

* third stage, full swing and steep edges into the cmos trip points
M30 third_n second_p third_tail vss nmos_lvt L=20n nfin=32
M31 third_p second_n third_tail vss nmos_lvt L=20n nfin=32
R10 vdd third_n {1.1k*res_spread}
R11 vdd third_p {1.1k*res_spread}

* cml to cmos, ac coupled onto the trip point of a replica
* R8 and R9 leak the latched levels of the third stage in, so a silent pad still gives logic levels.
C2 third_p gate_p {30f*cap_spread} $ 30 fF, twenty times the gate
C3 third_n gate_n {30f*cap_spread}
R6 trip gate_p {4k*res_spread} $ 120 ps with C2, settles within 0.6 ns of a start
R7 trip gate_n {4k*res_spread}
R8 third_p gate_p {80k*res_spread} $ 20 mV at the gate when silent
R9 third_n gate_n {80k*res_spread}
M11 trip trip vdd vdd pmos_lvt L=20n nfin=10 $ 10 to 8 fins, trip point 2.5 mV sigma
M12 trip trip vss vss nmos_lvt L=20n nfin=8
M13 sharp_n gate_p vdd vdd pmos_lvt L=20n nfin=20 $ 20 to 16 fins, same ratio as the replica
M14 sharp_n gate_p vss vss nmos_lvt L=20n nfin=16
M15 sharp_p gate_n vdd vdd pmos_lvt L=20n nfin=20
M16 sharp_p gate_n vss vss nmos_lvt L=20n nfin=16
M17 sharp_n sharp_p vdd vdd pmos_lvt L=20n nfin=4 $ 4 fin keepers pull the two phases together
M18 sharp_n sharp_p vss vss nmos_lvt L=20n nfin=4
M19 sharp_p sharp_n vdd vdd pmos_lvt L=20n nfin=4
M20 sharp_p sharp_n vss vss nmos_lvt L=20n nfin=4

* spine drivers, two spine feeds each
M21 drive_n sharp_p vdd vdd pmos_lvt L=20n nfin=10
M22 drive_n sharp_p vss vss nmos_lvt L=20n nfin=8
M23 clk8 drive_n vdd vdd pmos_lvt L=20n nfin=36 $ 36 to 24 fins, two feeds and repeater inputs, ss duty cycle centred at the line output
M24 clk8 drive_n vss vss nmos_lvt L=20n nfin=24
M25 drive_p sharp_n vdd vdd pmos_lvt L=20n nfin=10
M26 drive_p sharp_n vss vss nmos_lvt L=20n nfin=8
M27 clk8b drive_p vdd vdd pmos_lvt L=20n nfin=36
M28 clk8b drive_p vss vss nmos_lvt L=20n nfin=24

* local wiring
cinput_tail input_tail vss {0.15f*cap_spread*wire}
cfeedback_tail feedback_tail vss {0.15f*cap_spread*wire}
cslow_p slow_p vss {0.15f*cap_spread*wire}
cslow_n slow_n vss {0.15f*cap_spread*wire}
csecond_tail second_tail vss {0.15f*cap_spread*wire}
caverage average vss {0.15f*cap_spread*wire}
cfirst_n first_n vss {0.15f*cap_spread*wire}
cfirst_p first_p vss {0.15f*cap_spread*wire}
csecond_n second_n vss {0.15f*cap_spread*wire}
csecond_p second_p vss {0.15f*cap_spread*wire}
cthird_tail third_tail vss {0.15f*cap_spread*wire}
cthird_n third_n vss {0.15f*cap_spread*wire}
cthird_p third_p vss {0.15f*cap_spread*wire}
csharp_n sharp_n vss {0.15f*cap_spread*wire}
csharp_p sharp_p vss {0.15f*cap_spread*wire}
cdrive_n drive_n vss {0.15f*cap_spread*wire}
cdrive_p drive_p vss {0.15f*cap_spread*wire}
cgate_p gate_p vss {0.15f*cap_spread*wire}
cgate_n gate_n vss {0.15f*cap_spread*wire}
ctrip trip vss {0.15f*cap_spread*wire}

.ends clock_receiver
