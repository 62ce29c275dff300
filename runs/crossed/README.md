# Crossed corners

Each block's shortest bench was run once, outside CI, by `make corners-crossed` at the crossings that the specification's ranges allow, on schematic netlists. The locked corners are not changed by these runs.

| crossing | signoff corner | settings |
|---|---|---|
| slow_cold | ss | temp = 0 °C |
| fast_hot_low | ff | vdd = 0.665 V, temp = 105 °C |
| slow_low_passives | ss | res_spread = 0.85 (and cap_spread = 0.85 where the deck takes it) |
| fast_high_passives | ff | res_spread = 1.15 (and cap_spread = 1.15 where the deck takes it) |

`signoff sim` refuses a parameter that a deck's own text never uses. The serializer, receiver and driver decks take cap_spread only through their cells, so their passive crossings moved res_spread alone.

| bench | cells | result at the four crossings |
|---|---|---|
| serializer | mux8to2, cml_mux | 0 serial, post-cursor and clock errors at every crossing |
| receiver | strongarm, reference_ladder, demux2to8 | 0 errors at every crossing |
| driver | cml_mux, cml_driver, pad, rx_termination, decap | every row met: return loss 12.3 dB or more, supply deviation under 1 % |
| deskew | clock_receiver, clock_spine, deskew_line | not run |

The serializer and receiver runs were made before the slicer's latch was resized (its offset fix), so the receiver logs show the earlier strongarm. The logs are the printed output of each run.
