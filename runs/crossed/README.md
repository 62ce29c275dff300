# Crossed corners

Each block's shortest bench was run once, outside CI, by `make corners-crossed` at the crossings that the specification's ranges allow, on schematic netlists. The locked corners are not changed by these runs.

| crossing | signoff corner | settings |
|---|---|---|
| slow_cold | ss | temp = 0 °C |
| fast_hot_low | ff | vdd = 0.665 V, temp = 105 °C |
| slow_low_passives | ss | res_spread = 0.85 (and cap_spread = 0.85 where the deck takes it) |
| fast_high_passives | ff | res_spread = 1.15 (and cap_spread = 1.15 where the deck takes it) |

`signoff sim` refuses a parameter that a deck's own text never uses. The serializer, receiver and driver decks take cap_spread only through their cells, so their passive crossings moved res_spread alone. The deskew bench carries the clock path, whose wire loads double at the layout step, so it ran at each crossing with wire = 1 and 2.

| bench | cells | result at the four crossings |
|---|---|---|
| serializer | mux8to2, cml_mux | 0 serial, post-cursor and clock errors at every crossing |
| receiver | strongarm, reference_ladder, demux2to8 | 0 errors at every crossing |
| driver | cml_mux, cml_driver, pad, rx_termination, decap | every row met: return loss 12.3 dB or more, supply deviation under 1 % |
| clock_receiver | clock_receiver | the window with the clock stopped is 16 mV at fast and hot at 0.665 V and 29.5 mV at slow with passives −15 %, against 9 to 15 mV at the locked corners; it is 5 mV at fast with passives +15 %, under the own row's 7 mV; at slow and cold a 0.7 ns step of about 5 mV flipped `clk8`, which fell back before the fall sweep began, so the deck stopped on its own check; the duty cycle on a 47 mV sine is 49.4 to 50.8 % wherever the deck ran, with wire = 1 and 2 alike |
| deskew | cml_mux, cml_driver, pad, rx_termination, clock_receiver, clock_spine, deskew_line, strongarm, demux2to8 | 0 demux errors over all 64 codes, range 140 to 156 ps (2.24 to 2.50 UI), steps of 3.11 ps or less at every crossing and wire load; the duty cycle at the line's output, worst code, misses the own row's 47 to 53 % at fast with high passives and wire = 1 (44.2 %) and at slow and cold with wire = 1 (46.5 %), and is 47.2 to 50.6 % elsewhere |

The serializer runs were made before the slicer's latch was resized, which they do not carry. The receiver runs were made again with the resized strongarm and gave 0 errors at every crossing. The deskew runs carry the clock receiver with its slow hysteresis feedback and the deskew line with slvt stages. The logs are the printed output of each run, and `failed.txt` names the runs whose rows missed.

The clock receiver's window and the two duty-cycle misses are listed in `signoff/pending` (`crossed_clock_hysteresis` and `crossed_clock_duty`). The window is the feedback pair's current against the input pair's transconductance, and both move with the passives and the temperature, so the window spreads from 5 to 29.5 mV over the crossings, and at slow and cold the averaged feedback did not hold the output after a 0.7 ns step. The clock itself passed every crossing in the deskew bench. The receiver's output inverters centre the duty cycle at ss, and the line moves it by about 2 % over its codes, so a corner that moves the receiver's p to n balance the other way leaves the window. A duty-cycle corrector after the receiver, which the architecture names as the alternative to a larger input pair, is the mend and has not been built.
