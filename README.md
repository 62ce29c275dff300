# lazuli-span

lazuli-span is a die-to-die data slice in the style of UCIe, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. A slice carries sixteen data lanes, one spare lane and a half-rate forwarded clock at 16 Gb/s a lane over an organic package, from a sending die to a receiving die that share the package VDD plane. No compliance with UCIe or any other standard is claimed.

Each lane is driven by a single-ended CML stage. The data side of its pair pulls the pad down through a 50 Ω pull-up, which is also the source termination, and the complementary side dumps the same current into an on-chip dummy resistor sized to the pad's load. The tail current therefore stays the same whichever side conducts, so seventeen lanes switching together draw a constant current from the sending die's bumps in short mode, and a constant sum from the two dies in long mode. In long mode the receiver terminates 50 Ω to its rail and a post-cursor tap splits the 8 mA tail 75/25. In short mode the receiver is open and the tail is 4 mA. Both modes centre on VDD − 100 mV, which a resistor string sets as the slicer reference.

```
 sending die                                                                  receiving die
 word 16b @1 GHz                                                              word 16b @1 GHz (own clock)
   |                                                                                 ^
 ser16to8 (RTL) -> mux8to2 -> cml_mux -> cml_driver -> pad ~~ channel ~~ pad -> strongarm x2 -> demux2to8 -> des8to16 (RTL, FIFO)
                   clk2 clk4   clk8                                   | rx_termination      ^ deskewed clk8, own /2 /4
                                                                      | reference_ladder    |
 clk8 -> cml_mux (1/0) -> cml_driver -> pad ~~ clock channel ~~ pad -> clock_receiver -> clock_spine x4 -> deskew_line (one a lane)
```

## Results

Every figure below is from schematic netlists of the blocks (no analog block is drawn or extracted), from the model, from the logic bench or from the logic's routed layout in the flow, as the column says, and comes from the clean-clone CI run of 3e76541 recorded in `runs/ci.txt`, which keeps every row's figure at every corner. In that run the receive equaliser (`ctle`) sits between each lane's pad and its slicers at the reset codes of its peaking register (3 in long mode, 2 in short mode), so the eye at the slicer input is the equaliser's output, `outp` − `outn`. The files `runs/BENCH_CORNER.txt` keep the printed figures of the benches' runs, each with the run that made it. The lane runs in long mode over the 20 mm channel with both aggressors, at each locked corner with the clock path's wire loads at 1 and 2 (tt: 0.70 V, 25 °C; ss: 0.665 V, 105 °C, passives +15 %, receiving rail −10 mV; ff: 0.735 V, 0 °C, passives −15 %, receiving rail +10 mV).

| figure | from | tt w=1 | tt w=2 | ss w=1 | ss w=2 | ff w=1 | ff w=2 | limit |
|---|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (lane) | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared (lane) | schematic | 288 | 288 | 272 | 272 | 280 | 280 | at least 254 |
| long-mode eye at the slicer input, 0.5 UI, aggressor seeds 0x35 and 0x5a (lane) | schematic | 61.8 mV | 62.1 mV | 56.7 mV | 57.6 mV | 55.9 mV | 56.0 mV | at least 40 mV |
| long-mode eye at the receiving pad, same window (lane) | schematic | 57.1 mV | 57.0 mV | 51.4 mV | 51.2 mV | 59.3 mV | 59.3 mV | reported |
| energy per data bit, long mode, equaliser included (lane) | schematic | 0.624 pJ | 0.633 pJ | | | | | at most 2.0 pJ at tt |
| model eye against the lane's, at the slicer input | model | 1.3 % | 1.8 % | 9.9 % | 8.3 % | 2.8 % | 2.6 % | at most 20 % |
| sampling instant, lane against the model's prediction | schematic and model | 0.099 UI | **0.106 UI** | 0.095 UI | 0.060 UI | **0.103 UI** | 0.087 UI | at most 0.1 UI (own row) |
| deskew and trim codes that the logic found on the model (lane) | logic on the model | 22, 17 | 29, 17 | 28, 17 | 24, 17 | 22, 18 | 37, 18 | reported |
| sending rail against the receiving rail, long mode (lane) | schematic | 37.8 mV | 38.0 mV | 36.1 mV | 35.9 mV | 42.2 mV | 42.7 mV | reported |
| worst rail ripple of either die (lane) | schematic | 11.8 mV | 11.8 mV | 11.4 mV | 11.4 mV | 11.2 mV | 11.2 mV | reported |
| lane deck CPU seconds a simulated bit | | **2.24** | **2.20** | **2.05** | **2.02** | **2.23** | **2.26** | budget 1.5 |
| deskew range (deskew) | schematic | 140.3 ps | 141.9 ps | 155.2 ps | 154.7 ps | 140.1 ps | 140.0 ps | at least 62.5 ps, 2.08 UI at ff |
| largest deskew step (deskew) | schematic | 3.10 ps | 2.94 ps | 3.20 ps | 2.94 ps | 2.83 ps | 2.76 ps | at most 4 ps |
| smallest deskew step (deskew) | schematic | 1.77 ps | 1.79 ps | 1.98 ps | 1.75 ps | 1.75 ps | 1.80 ps | at least 0 |
| demux2to8 errors over 64 codes (deskew) | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty cycle at the deskew line's output, worst code (deskew) | schematic | 48.8 % | 50.6 % | 49.1 % | 48.6 % | 48.7 % | 50.9 % | 47 to 53 % (own row) |
| duty cycle, worst of 32 mismatch seeds (clock_mismatch) | schematic | | | 49.0 to 51.5 % | 48.2 to 51.4 % | | | 47 to 53 % (own row) |
| clock receiver window with the clock stopped (clock_receiver) | schematic | 10 mV | 10 mV | 15 mV | 15 mV | 9 mV | 9 mV | at least 7 mV (own row) |
| long-mode eye at the equaliser's output (model) | model | 59.2 mV | 59.2 mV | 62.9 mV | 62.9 mV | 50.3 mV | 50.3 mV | at least 40 mV |
| short-mode eye at the equaliser's output (model) | model | 151.6 mV | 151.6 mV | 128.9 mV | 128.9 mV | 153.9 mV | 153.9 mV | at least 80 mV |
| energy per data bit, short mode, equaliser included (model, from block runs) | model | 0.400 pJ | 0.407 pJ | | | | | at most 1.6 pJ at tt |
| timing margin at 1e-12, 17 lanes (model estimate) | model | **0.130 UI** | **0.150 UI** | **0.150 UI** | **0.121 UI** | **−0.040 UI** | **−0.023 UI** | stretch, 0.3 UI |

The lane bench's two aggressors carry PRBS7 from seeds 0x35 and 0x5a, and its long-mode eye holds for that pair. Other aggressor data give a lower eye at tt and ff, below 40 mV at ff, because code 3 peaks more there than at ss and lifts the far-end crosstalk that lands on the victim's worst bits (schematic runs outside CI, not recorded in `runs/`).

| figure | from | tt | ss | ff | limit |
|---|---|---|---|---|---|
| short-mode eye at the slicer input, 0.5 UI, code 2 (channel) | schematic | 127.8 mV | 118.2 mV | 130.2 mV | at least 80 mV |
| short-mode eye at the receiving pad, same window (channel) | schematic | 99.7 mV | 73.5 mV | 123.4 mV | reported |
| sending rail ripple, short mode (channel) | schematic | 3.9 mV | 3.8 mV | 4.0 mV | at most 5 mV (review R7's budget) |
| driver return loss to 8 GHz, long / short, in the static state with the main pair's pad side off (driver) | schematic | 14.3 / 14.3 dB | 12.2 / 12.3 dB | 15.2 / 15.3 dB | at least 10 dB |
| supply current, worst 1 ns word, long / short, with the far termination on the pad in place of the channel (long) and the pad without its line (short) (driver) | schematic | 0.76 / 0.89 % | 0.60 / 1.17 % | 0.88 / 0.64 % | at most 15 % |
| equaliser peaking at 8 GHz over DC, code 0 / code 3 (ctle) | schematic | 2.6 / 7.1 dB | 3.0 / 6.2 dB | 1.7 / 6.9 dB | at least 1.5 / 6.0 dB (own rows) |
| equaliser noise referred to its input, worst code (ctle) | schematic | **2.01 mV** | **2.29 mV** | **1.88 mV** | reported, 1 mV in the slice architecture |
| slicer's own offset at its input, worst / sigma of 32 seeds (slicer) | schematic | 8.8 / 4.2 mV | 8.8 / 4.3 mV | 8.9 / 4.2 mV | reported |
| offset of equaliser and slicer in series at the pad, worst / sigma of 32 seeds (slicer) | schematic | 9.3 / 4.4 mV | 9.3 / 4.6 mV | 9.7 / 4.3 mV | reported |
| reference ladder: worst tap error / one-tap settling (reference_ladder) | schematic | 0.04 mV / 66 ns | 1.52 mV / 91 ns | 1.30 mV / 46 ns | at most 2.5 mV / 128 ns (own rows) |
| logic bench: failed checks / cases / unknown outputs after reset | logic on the model | 0 / 30 / 0 | | | at most 0 / at least 12 / 0 |
| training with one lane repaired (logic bench) | logic on the model | 7.75 us | | | stretch, at most 10 us |

The driver's return loss is taken in one static state, the operating point of its pattern's first bit, with the main pair's pad side off. The states with that side conducting give a lower return loss at tt and ff (schematic runs outside CI, not recorded in `runs/`).

The logic's flow (bench `flow`, both tops through the kit's stock OpenROAD flow, timed on the flow's extracted parasitics with the kit's SS and FF libraries one corner a session and a derate of 5 %; the rows take the worst over both tops):

| figure | from | tx_logic | rx_logic | limit |
|---|---|---|---|---|
| route violations after the detailed route | extracted layout (flow) | 0 | 0 | 0 |
| worst setup slack, slow / fast | extracted layout (flow) | 15.3 / 185.5 ps | 34.5 / 165.3 ps | at least 0 |
| worst hold slack, slow / fast | extracted layout (flow) | 44.2 / 18.6 ps | 43.8 / 19.8 ps | at least 0 |
| derate | constraints | 5.0 % | 5.0 % | at least 5 % |
| cells in the final database (after the flow's synthesis) | extracted layout (flow) | 4,356 (2,625) | 30,020 (27,965) | budget 8,000 for both, after synthesis |
| area of those cells | extracted layout (flow) | 576 µm² | 5,389 µm² | reported |
| power at tt, vectorless (0.1 transitions a cycle on every input) | extracted layout (flow) | 2.90 mW | 32.0 mW | reported |
| flow and measurement, wall / CPU | | 6.0 / 14.4 min | 44.6 / 139.2 min | reported |

The datasheet (`doc/datasheet.rst`) gives every row at each corner and wire load with its source, and `doc/margins.rst` each row's margin against its limit; both tables and the datasheet's plots are generated from this CI run by `make datasheet-tables` and `make datasheet-plots`.

Bold figures miss their limit and are listed in `signoff/pending` with their analysis: the lane's sampling instant against the model's prediction at tt with wire = 2 and at ff with wire = 1, the model's timing margin (a stretch row that gates nothing) at every corner, the equaliser's noise against the 1 mV of the slice architecture, and the lane deck's CPU time a simulated bit against its budget. The timing margin is an estimate: it takes the offset sigma, aperture and noise of the slicer and of the equaliser from the model's own runs at the corner (the slicer's noise estimated from its input pair's transconductance, 1.11 mV rms at tt and 1.49 mV at ss, and the equaliser's measured in a noise run over the slicer's window, 1.87 and 2.02 mV, which make 2.18 and 2.51 mV at the slicer input), the clock's duty-cycle error at the slicers and the largest deskew step from the model's own clock-path and deskew-table runs at the corner (0.7 to 4.2 % and 2.28 to 2.57 ps), and assumes 0.5 ps rms of random jitter. The bit counts are the bits simulated and compared and prove no low error rate, because ngspice's devices are noiseless in a transient run.

With the sending die's resistors 15 % high and the receiving die's 15 % low, and the reverse, at ss and ff (wire = 1), the transistor lane without the equaliser carried its bits with 0 errors in 272 to 288 bits and eyes at the receiving pad of 47.2 to 67.3 mV at the codes that training chose on the model at the same spreads (schematic, `make sweep-opposite-spreads`, `runs/opposite_spreads.txt`, 22 December 2026, before the equaliser was placed, not part of CI); the bits simulated prove no low error rate.

The eye plot is written by the lane bench (``eye.png`` in its run folder, the slicer input) and copied from the CI run's tt run with wire = 1. The channel plot is written by `make channel-check`.

![eye at the slicer input, tt](doc/img/eye_tt.png)

![channel loss and far-end crosstalk](doc/img/channel_loss.png)

The limits are those of the specification. Every row that is not yet met, and every block, bench and fault that is not yet built, is listed in `signoff/pending`, which CI prints.

## Set-up

The project needs the machine's ngspice 45 (with the OSDI BSIM-CMG model), Icarus Verilog, Python 3 with the packages in `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, OpenROAD and Yosys (with `read_slang`) with the stock OpenROAD flow scripts in `$FLOW_HOME` for the logic's flow, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

```
make lane    # the transistor lane at tt (signoff sim signoff/slice.toml lane --corner tt)
make test    # unit tests, signoff run signoff/slice.toml, then the pending list (what .ci/run calls)
```

Other targets: `make channel-check` (loss, crosstalk, pulse against S21 and supply impedance of the channel and package models, and the channel-loss plot), `make budget` (the peak-distortion link budget), `make model` (the model bench at tt), `make model-params` (regenerates the committed typical parameter set), `make corners-lane` (the lane at every corner, logs in `runs/`), `make corners-crossed` (each block's shortest bench at the crossings of the ranges, logs in `runs/crossed/`), `make sweep-opposite-spreads` (the lane at ss and ff with the two dies' resistors spread 15 % apart both ways, trained on the model at the same spreads, record in `runs/opposite_spreads.txt`), `make sweep-ctle-codes` (the short-mode channel bench at every peaking code of the equaliser at ss, tt and ff, about 43 CPU minutes, record in `runs/ctle_codes.txt`), `make rtl-loop` (the closed-loop RTL tests, about 15 CPU minutes, recorded in `runs/rtl_loop.txt`), `make tb-params` (regenerates the logic testbench's parameter sets at tt, ss and ff), `make datasheet-tables REPORT=...` and `make datasheet-plots BUILD=...` (the datasheet's tables and plots from a CI run's report and build folder), `make flow` (both logic tops through the kit's stock OpenROAD flow and their figures, as bench `flow` runs them, into build/flow), `make flow-place` (one top through placement only) and `make flow-test` (the unit tests of the flow bench's readers).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | SystemVerilog of the slice's logic: the tops tx_logic and rx_logic and their modules |
| flow/ | the logic's flow through the kit's stock OpenROAD flow: its configuration and constraints for each top, the bench's script and its timer session |
| tb/ | the self-checking logic testbench and its real-number models |
| channel/ | channel and package models, their generator and check |
| benches/ | ngspice benches and command benches (lane, deskew, clock_mismatch, channel, ctle, slicer, reference_ladder, model, logic, tb_params) and the lane's Icarus wrappers |
| decks/ | the deck pieces that the benches and the model share: corners, supplies, bias sources, reference_ladder instances, run control and readers (`slice_netlist.py`), and the forwarded clock lane from the sending die's clock to the deskew line (`clock_path.py`) |
| model/ | the model (characterisation, eyes, bathtub, energy, clock timing, ladder taps), its committed parameter sets (the typical set and the logic testbench's sets at tt, ss and ff), the link budget and the lane's measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet and margins table, review table, design notes, logic and testbench manuals, bench and block descriptions, kit check, and the generator of the datasheet's tables and plots |
| tests/ | unit tests, their inputs (tests/cases/, the logic bench's cases in tests/cases/logic/) and the planted faults (tests/faults/) |
| runs/ | printed figures of bench runs, CI records, attempts at missed limits, crossed-corner logs |

## Bench times

CPU time of one run on this 8-core machine, from the clean-clone CI run of 3e76541 (`runs/ci.txt`) where the bench prints it, and wall time from its run folder where it does not. In CI every run shares the machine with the others, so its wall time is longer than on a quiet machine, and so is its CPU time (the load average stood at 11 to 13 while the lanes ran).

| bench | one run |
|---|---|
| flow | 50.6 minutes and 153.6 CPU minutes on its 4 cores: tx_logic 6.0 minutes (14.4 CPU), rx_logic 44.6 (139.2 CPU), of which its route step 34.3 (126 CPU); the planted fault's rerun stops after tx_logic, 5.1 minutes (12.1 CPU) |
| lane | 16.3 to 18.2 CPU minutes, of which the 22 ns lane deck takes 2.02 to 2.26 CPU seconds a simulated bit (budget 1.5), and the model's clock path run, deskew table, long-mode, equaliser, slicer and ladder characterisation and the logic's training in Icarus the rest |
| deskew | 385 to 466 CPU seconds; the planted fault's rerun (deskew_load_bits_transposed, six runs) took 309 to 373 CPU seconds a run and 20.3 minutes of wall time |
| clock_mismatch | 6.2 to 6.7 minutes a wire load, at ss only (wall time of the single-threaded run) |
| model | 240.5 to 271 CPU seconds of characterisation (budget 240) and 5.9 to 7.1 minutes of wall time; the planted fault's rerun (driver_post_polarity, six runs) took 221 to 255 CPU seconds of characterisation a run and 16.2 minutes of wall time |
| channel | 5.0 to 6.8 minutes (wall time) |
| ctle | 2.6 CPU seconds at tt, 2.7 at ss and 7.2 to 7.7 at ff, where the operating point of its 32 mismatch copies falls back to a transient (`signoff sim` of the bench alone at each corner, 22 December 2026) |
| slicer | 4.9 to 5.3 minutes (wall time), the equaliser in series |
| driver | 2.0 to 2.4 minutes (wall time) |
| clock_receiver | under a minute (wall time) |
| reference_ladder | about 1.1 minutes (wall time) |
| logic | 779 s of wall time with eight Icarus runs at once, the 30 cases' own run times adding up to 4,999 s; the planted fault's rerun (deskew_centre_half_codes) took 605 s (4,040 s over its cases) |
| `make channel-check` | 15 s |
| `make budget` | 35 s |

The benches and faults add up to about 630 CPU minutes by their own counts and wall times, a quarter of them the logic flow, against the 240 that CI is budgeted, and `.ci/run` took 77 minutes in this clean-clone run against the 30 it aims at; both are listed in `signoff/pending` (`ci_time`). The locked rows list the longest benches first, so the flow, the logic bench and the six lanes started together at the beginning of the run, and the spec's benches ended after 55 minutes. The four planted faults took 1,216 s together after the rows.
