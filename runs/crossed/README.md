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
| deskew | cml_mux, cml_driver, pad, rx_termination, clock_receiver, clock_spine, deskew_line, strongarm, demux2to8 | 0 demux errors over all 64 codes, range 140 to 156 ps (2.24 to 2.50 UI), steps of 3.11 ps or less at every crossing and wire load; the duty cycle at the line's output, worst code, misses the own row's 47 to 53 % at fast with high passives and wire = 1 (44.2 %) and at slow and cold with wire = 1 (46.5 %), and is 47.2 to 50.6 % elsewhere |

The serializer runs were made before the slicer's latch was resized, which they do not carry. The receiver runs were made again with the resized strongarm and gave 0 errors at every crossing. The deskew runs carry the clock receiver with its slow hysteresis feedback and the deskew line with slvt stages. The logs are the printed output of each run, and `failed.txt` names the runs whose rows missed.

The two duty-cycle misses are listed in `signoff/pending` (`crossed_clock_duty`). The receiver's output inverters centre the duty cycle at ss, and the line moves it by about 2 % over its codes, so a corner that moves the receiver's p to n balance the other way leaves the window. A duty-cycle corrector after the receiver, which the architecture names as the alternative to a larger input pair, is the mend and has not been built.
