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

Every figure below is from schematic netlists of the blocks (no analog block is drawn or extracted), from the model, from the logic bench or from the logic's routed layout in the flow, as the column says, and comes from the clean-clone CI run recorded in `runs/ci.txt`, which keeps every row's figure at every corner. The files `runs/BENCH_CORNER.txt` keep the printed figures of the development runs. The lane runs in long mode over the 20 mm channel with both aggressors, at each locked corner with the clock path's wire loads at 1 and 2 (tt: 0.70 V, 25 °C; ss: 0.665 V, 105 °C, passives +15 %, receiving rail −10 mV; ff: 0.735 V, 0 °C, passives −15 %, receiving rail +10 mV).

| figure | from | tt w=1 | tt w=2 | ss w=1 | ss w=2 | ff w=1 | ff w=2 | limit |
|---|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (lane) | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared (lane) | schematic | 288 | 288 | 272 | 272 | 280 | 280 | at least 254 |
| long-mode eye at the slicer input, 0.5 UI (lane) | schematic | 57.1 mV | 57.1 mV | 51.4 mV | 51.1 mV | 59.2 mV | 59.3 mV | at least 40 mV |
| energy per data bit, long mode (lane) | schematic | 0.600 pJ | 0.609 pJ | | | | | at most 2.0 pJ at tt |
| model eye against the lane's | model | 0.07 % | 0.06 % | 1.9 % | 2.4 % | 6.7 % | 6.8 % | at most 20 % |
| sampling instant, lane against the model's prediction | schematic and model | 0.012 UI | 0.003 UI | 0.071 UI | 0.033 UI | 0.013 UI | 0.024 UI | at most 0.1 UI (own row) |
| deskew and trim codes that the logic found on the model (lane) | logic on the model | 22, 18 | 29, 17 | 28, 17 | 25, 17 | 22, 18 | 37, 18 | reported |
| sending rail against the receiving rail, long mode (lane) | schematic | 37.8 mV | 38.0 mV | 36.1 mV | 35.8 mV | 42.2 mV | 42.7 mV | reported |
| worst rail ripple of either die (lane) | schematic | 11.8 mV | 11.8 mV | 11.4 mV | 11.4 mV | 11.2 mV | 11.2 mV | reported |
| lane deck CPU seconds a simulated bit | | **1.71** | **1.74** | **1.58** | **1.56** | **1.71** | **1.68** | budget 1.5 |
| deskew range (deskew) | schematic | 140.3 ps | 141.9 ps | 155.2 ps | 154.7 ps | 140.1 ps | 140.0 ps | at least 62.5 ps, 2.08 UI at ff |
| largest deskew step (deskew) | schematic | 3.09 ps | 2.94 ps | 3.21 ps | 2.94 ps | 2.85 ps | 2.76 ps | at most 4 ps |
| smallest deskew step (deskew) | schematic | 1.77 ps | 1.79 ps | 1.98 ps | 1.74 ps | 1.76 ps | 1.81 ps | at least 0 |
| demux2to8 errors over 64 codes (deskew) | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty cycle at the deskew line's output, worst code (deskew) | schematic | 48.9 % | 50.6 % | 49.1 % | 48.6 % | 48.7 % | 50.9 % | 47 to 53 % (own row) |
| duty cycle, worst of 32 mismatch seeds (clock_mismatch) | schematic | | | 49.0 to 51.5 % | 48.2 to 51.4 % | | | 47 to 53 % (own row) |
| clock receiver window with the clock stopped (clock_receiver) | schematic | 10 mV | 10 mV | 15 mV | 15 mV | 9 mV | 9 mV | at least 7 mV (own row) |
| long-mode eye (model) | model | 55.5 mV | 55.5 mV | 52.7 mV | 52.7 mV | 53.1 mV | 53.1 mV | at least 40 mV |
| short-mode eye (model) | model | 100.9 mV | 100.9 mV | **73.0 mV** | **73.0 mV** | 121.1 mV | 121.1 mV | at least 80 mV |
| energy per data bit, short mode (model, from block runs) | model | 0.376 pJ | 0.384 pJ | | | | | at most 1.6 pJ at tt |
| timing margin at 1e-12, 17 lanes (model estimate) | model | 0.388 UI | 0.408 UI | 0.314 UI | **0.285 UI** | 0.382 UI | 0.399 UI | stretch, 0.3 UI |

| figure | from | tt | ss | ff | limit |
|---|---|---|---|---|---|
| short-mode eye at the slicer input, 0.5 UI (channel) | schematic | 99.7 mV | **73.6 mV** | 126.2 mV | at least 80 mV |
| sending rail ripple, short mode (channel) | schematic | 3.9 mV | 3.8 mV | 4.0 mV | at most 5 mV (review R7's budget) |
| driver return loss to 8 GHz, long / short (driver) | schematic | 14.3 / 14.3 dB | 12.2 / 12.3 dB | 15.2 / 15.3 dB | at least 10 dB |
| supply current, worst 1 ns word, long / short (driver) | schematic | 0.76 / 0.89 % | 0.60 / 1.17 % | 0.88 / 0.64 % | at most 15 % |
| slicer offset, worst / sigma of 32 seeds (slicer) | schematic | 10.9 / 4.7 mV | 11.1 / 4.9 mV | 12.3 / 5.1 mV | reported |
| reference ladder: worst tap error / one-tap settling (reference_ladder) | schematic | 0.04 mV / 66 ns | 1.52 mV / 91 ns | 1.30 mV / 46 ns | at most 2.5 mV / 128 ns (own rows) |
| logic bench: failed checks / cases / unknown outputs after reset | logic on the model | 0 / 30 / 0 | | | at most 0 / at least 12 / 0 |
| training with one lane repaired (logic bench) | logic on the model | 7.75 us | | | stretch, at most 10 us |

The logic's flow (bench `flow`, both tops through the kit's stock OpenROAD flow, timed on the flow's extracted parasitics with the kit's SS and FF libraries one corner a session and a derate of 5 %; the rows take the worst over both tops):

| figure | from | tx_logic | rx_logic | limit |
|---|---|---|---|---|
| route violations after the detailed route | extracted layout (flow) | 0 | 0 | 0 |
| worst setup slack, slow / fast | extracted layout (flow) | 15.3 / 185.5 ps | 51.6 / 159.2 ps | at least 0 |
| worst hold slack, slow / fast | extracted layout (flow) | 44.2 / 18.6 ps | 46.1 / 19.9 ps | at least 0 |
| derate | constraints | 5.0 % | 5.0 % | at least 5 % |
| cells in the final database (after the flow's synthesis) | extracted layout (flow) | 4,356 (2,625) | 29,769 (27,826) | budget 8,000 for both, after synthesis |
| area of those cells | extracted layout (flow) | 576 µm² | 5,370 µm² | reported |
| power at tt, vectorless (0.1 transitions a cycle on every input) | extracted layout (flow) | 2.90 mW | 30.6 mW | reported |
| flow and measurement, wall / CPU | | 5.3 / 12.8 min | 39.0 / 124.4 min | reported |

The datasheet (`doc/datasheet.rst`) gives every row at each corner and wire load with its source, and `doc/margins.rst` each row's margin against its limit; both tables and the datasheet's plots are generated from this CI run by `make datasheet-tables` and `make datasheet-plots`.

Bold figures miss their limit and are listed in `signoff/pending` with their analysis: the short-mode eye at ss (on transistors and in the model, after three recorded attempts each on the driver; a receive CTLE is the next change to the architecture), the model's timing margin at ss with wire = 2, a stretch row that gates nothing, and the lane deck's CPU time a simulated bit against its budget. The timing margin is an estimate: it takes the slicer's offset sigma, aperture and noise from the model's own runs of strongarm at the corner (the noise estimated from the input pair's transconductance, 1.12 mV rms at tt and 1.40 mV at ss), the clock's duty-cycle error at the slicers and the largest deskew step from the model's own clock-path and deskew-table runs at the corner (1.4 to 4.2 % and 2.28 to 2.57 ps), and assumes 0.5 ps rms of random jitter. The bit counts are the bits simulated and compared and prove no low error rate, because ngspice's devices are noiseless in a transient run.

With the sending die's resistors 15 % high and the receiving die's 15 % low, and the reverse, at ss and ff (wire = 1), the transistor lane carried its bits with 0 errors in 272 to 288 bits and eyes of 47.2 to 67.3 mV at the codes that training chose on the model at the same spreads (schematic, `make sweep-opposite-spreads`, `runs/opposite_spreads.txt`, 22 December 2026, not part of CI); the bits simulated prove no low error rate.

The eye plot is written by the lane bench (``eye.png`` in its run folder) and copied from the CI run's tt run with wire = 1. The channel plot is written by `make channel-check`.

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

CPU time of one run on this 8-core machine, from the clean-clone CI run (`runs/ci.txt`) where the bench prints it, at tt unless stated. In CI every run shares the machine with the others, so its wall time is longer.

| bench | one run |
|---|---|
| flow | 44 minutes and 137 CPU minutes on its 4 cores: tx_logic 5.3 minutes (12.8 CPU), rx_logic 39.0 (124.4 CPU), of which its route step 30.4 (113 CPU); the planted fault's rerun stops after tx_logic, 4.7 minutes (11.4 CPU) |
| lane | 12.7 to 13.9 CPU minutes, of which the 22 ns lane deck takes 1.56 to 1.74 CPU seconds a simulated bit (budget 1.5), and the model's clock path run, deskew table, long-mode, slicer and ladder characterisation and the logic's training in Icarus the rest |
| deskew | 272 to 328 CPU seconds; the planted fault's rerun (deskew_load_bits_transposed, six runs) took 273 to 327 CPU seconds a run and 18.5 minutes of wall time |
| clock_mismatch | about 10 minutes a wire load, at ss only (wall time of the single-threaded run) |
| model | 188 to 220 CPU seconds of characterisation (budget 240), 79 to 104 of them the clock-path and deskew-table runs; the planted fault's rerun (driver_post_polarity, six runs) took 198 to 215 CPU seconds of characterisation a run and 13.9 minutes of wall time |
| channel | about 3 minutes (wall time) |
| ctle | 2.6 CPU seconds at tt, 2.7 at ss and 7.2 to 7.7 at ff, where the operating point of its 32 mismatch copies falls back to a transient (`signoff sim` of the bench alone at each corner) |
| slicer | 181 CPU seconds at tt with the equaliser in series (`signoff sim` of the bench alone); about 1.7 minutes of wall time in CI before the equaliser |
| driver | about 1.2 minutes (wall time) |
| clock_receiver | about 0.5 minutes (wall time) |
| reference_ladder | 2.2 to 2.6 minutes (wall time) |
| logic | 598 s of wall time with eight Icarus runs at once, the 30 cases' own run times adding up to 3,942 s; the planted fault's rerun (deskew_centre_half_codes) took 549 s (3,504 s over its cases) |
| `make channel-check` | 15 s |
| `make budget` | 35 s |

The benches and faults add up to about 510 CPU minutes, over a quarter of them the logic flow, against the 240 that CI is budgeted, and `.ci/run` took 86 minutes in its last clean-clone run against the 30 it aims at; both are listed in `signoff/pending` (`ci_time`). Every run in CI shares the machine with others; the flow bench started 24 minutes in and ran alone for most of its rx_logic route. The four planted faults took 1,109 s together after the rows. Against the run before (72 minutes), the model's characterisation now runs the clock path and the deskew table (about 90 CPU seconds a run), the deskew bench's sweep starts 2.4 ns later, and the two circuit faults rerun the deskew and model benches at every corner and wire load.
