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

Every figure below is from schematic netlists of the blocks (nothing is drawn or extracted) or from the model, as the column says, and comes from the clean-clone CI run recorded in `runs/ci.txt`, which keeps every row's figure at every corner. The files `runs/BENCH_CORNER.txt` keep the printed figures of the development runs. The lane runs in long mode over the 20 mm channel with both aggressors, at each locked corner with the clock path's wire loads at 1 and 2 (tt: 0.70 V, 25 °C; ss: 0.665 V, 105 °C, passives +15 %, receiving rail −10 mV; ff: 0.735 V, 0 °C, passives −15 %, receiving rail +10 mV).

| figure | from | tt w=1 | tt w=2 | ss w=1 | ss w=2 | ff w=1 | ff w=2 | limit |
|---|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (lane) | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared (lane) | schematic | 280 | 280 | 280 | 280 | 280 | 280 | at least 254 |
| long-mode eye at the slicer input, 0.5 UI (lane) | schematic | 57.5 mV | 57.0 mV | 48.1 mV | 47.9 mV | 59.3 mV | 59.2 mV | at least 40 mV |
| energy per data bit, long mode (lane) | schematic | 0.600 pJ | 0.609 pJ | | | | | at most 2.0 pJ at tt |
| model eye against the lane's | model | 5.6 % | 4.7 % | 8.3 % | 8.7 % | 11.8 % | 11.6 % | at most 20 % |
| sampling instant, lane against the model's prediction | schematic and model | 0.024 UI | 0.009 UI | 0.047 UI | 0.013 UI | 0.030 UI | 0.042 UI | at most 0.1 UI (own row) |
| deskew and trim codes that the logic found on the model (lane) | logic on the model | 23, 18 | 31, 18 | 29, 17 | 26, 17 | 23, 18 | 38, 18 | reported |
| sending rail against the receiving rail, long mode (lane) | schematic | 55.6 mV | 55.8 mV | 42.6 mV | 43.3 mV | 68.4 mV | 67.1 mV | reported |
| worst rail ripple of either die (lane) | schematic | 17.3 mV | 17.2 mV | 15.7 mV | 15.7 mV | 17.4 mV | 16.7 mV | reported |
| lane deck CPU seconds a simulated bit | | 3.40 | 3.34 | 3.03 | 3.04 | 3.49 | 3.44 | budget 1.5 |
| deskew range (deskew) | schematic | 140.8 ps | 142.2 ps | 155.4 ps | 154.2 ps | 140.7 ps | 140.1 ps | at least 62.5 ps, 2.08 UI at ff |
| largest deskew step (deskew) | schematic | 2.98 ps | 2.90 ps | 3.11 ps | 3.09 ps | 2.79 ps | 2.74 ps | at most 4 ps |
| smallest deskew step (deskew) | schematic | 1.78 ps | 1.78 ps | 2.11 ps | 2.00 ps | 1.63 ps | 1.87 ps | at least 0 |
| demux2to8 errors over 64 codes (deskew) | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty cycle at the deskew line's output, worst code (deskew) | schematic | 47.8 % | 48.8 % | 47.8 % | 48.9 % | 47.7 % | 51.2 % | 47 to 53 % (own row) |
| duty cycle, worst of 32 mismatch seeds (clock_mismatch) | schematic | | | 48.9 to 51.4 % | 48.7 to 52.0 % | | | 47 to 53 % (own row) |
| clock receiver window with the clock stopped (clock_receiver) | schematic | 10 mV | 10 mV | 15 mV | 15 mV | 9 mV | 9 mV | at least 7 mV (own row) |
| long-mode eye (model) | model | 56.2 mV | 56.2 mV | 52.4 mV | 52.4 mV | 53.7 mV | 53.7 mV | at least 40 mV |
| short-mode eye (model) | model | 92.9 mV | 92.9 mV | **65.3 mV** | **65.3 mV** | 115.7 mV | 115.7 mV | at least 80 mV |
| energy per data bit, short mode (model, from block runs) | model | 0.375 pJ | 0.383 pJ | | | | | at most 1.6 pJ at tt |
| timing margin at 1e-12, 17 lanes (model estimate) | model | 0.357 UI | 0.357 UI | **0.287 UI** | **0.287 UI** | 0.334 UI | 0.334 UI | stretch, 0.3 UI |

| figure | from | tt | ss | ff | limit |
|---|---|---|---|---|---|
| short-mode eye at the slicer input, 0.5 UI (channel) | schematic | 94.0 mV | **67.2 mV** | 120.2 mV | at least 80 mV |
| driver return loss to 8 GHz, long / short (driver) | schematic | 14.3 / 14.3 dB | 12.2 / 12.3 dB | 15.2 / 15.3 dB | at least 10 dB |
| supply current, worst 1 ns word, long / short (driver) | schematic | 0.76 / 0.28 % | 0.60 / 0.31 % | 0.88 / 0.25 % | at most 15 % |
| slicer offset, worst / sigma of 32 seeds (slicer) | schematic | 10.9 / 4.7 mV | 11.1 / 4.9 mV | 12.4 / 5.1 mV | reported |
| reference ladder: worst tap error / one-tap settling (reference_ladder) | schematic | 0.04 mV / 66 ns | 1.52 mV / 91 ns | 1.30 mV / 46 ns | at most 2.5 mV / 128 ns (own rows) |
| logic bench: failed checks / cases / unknown outputs after reset | logic on the model | 0 / 30 / 0 | | | at most 0 / at least 12 / 0 |
| training with one lane repaired (logic bench) | logic on the model | 7.67 us | | | stretch, at most 10 us |

The datasheet (`doc/datasheet.rst`) gives every row at each corner and wire load with its source, and `doc/margins.rst` each row's margin against its limit; both tables and the datasheet's plots are generated from this CI run by `make datasheet-tables` and `make datasheet-plots`.

Bold figures miss their limit and are listed in `signoff/pending` with their analysis: the short-mode eye at ss (on transistors and in the model, after three recorded attempts each on the driver; a receive CTLE is the next change to the architecture) and the model's timing margin at ss, a stretch row that gates nothing. The timing margin is an estimate: it takes the slicer's offset sigma, aperture and noise from the model's own runs of strongarm at the corner (the noise estimated from the input pair's transconductance, 1.12 mV rms at tt and 1.40 mV at ss), and assumes 0.5 ps rms of random jitter, 3.75 ps of duty-cycle error and a 4 ps deskew step. The bit counts are the bits simulated and compared and prove no low error rate, because ngspice's devices are noiseless in a transient run.

The eye plot is written by the lane bench (``eye.png`` in its run folder) and copied from the CI run's tt run with wire = 1. The channel plot is written by `make channel-check`.

![eye at the slicer input, tt](doc/img/eye_tt.png)

![channel loss and far-end crosstalk](doc/img/channel_loss.png)

The limits are those of the specification. Every row that is not yet met, and every block, bench and fault that is not yet built, is listed in `signoff/pending`, which CI prints.

## Set-up

The project needs the machine's ngspice 45 (with the OSDI BSIM-CMG model and d_cosim for Icarus), Icarus Verilog, Python 3 with the packages in `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, OpenROAD and Yosys (with `read_slang`) with the stock OpenROAD flow scripts in `$FLOW_HOME` for the logic's flow, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

```
make lane    # the transistor lane at tt (signoff sim signoff/slice.toml lane --corner tt)
make test    # unit tests, signoff run signoff/slice.toml, then the pending list (what .ci/run calls)
```

Other targets: `make channel-check` (loss, crosstalk, pulse against S21 and supply impedance of the channel and package models, and the channel-loss plot), `make budget` (the peak-distortion link budget), `make model` (the model bench at tt), `make model-params` (regenerates the committed typical parameter set), `make cosim-smoke` (the logic round trip through d_cosim without transistors), `make corners-lane` (the lane at every corner, logs in `runs/`), `make corners-crossed` (each block's shortest bench at the crossings of the ranges, logs in `runs/crossed/`), `make rtl-loop` (the closed-loop RTL tests, about 15 CPU minutes, recorded in `runs/rtl_loop.txt`), `make tb-params` (regenerates the logic testbench's parameter sets at tt, ss and ff), `make datasheet-tables REPORT=...` and `make datasheet-plots BUILD=...` (the datasheet's tables and plots from a CI run's report and build folder), `make flow` (both logic tops through the kit's stock OpenROAD flow and their figures, as bench `flow` runs them, into build/flow), `make flow-place` (one top through placement only) and `make flow-test` (the unit tests of the flow bench's readers).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | SystemVerilog of the slice's logic: the tops tx_logic and rx_logic and their modules |
| flow/ | the logic's flow through the kit's stock OpenROAD flow: its configuration and constraints for each top, the bench's script and its timer session |
| tb/ | the self-checking logic testbench and its real-number models |
| channel/ | channel and package models, their generator and check |
| benches/ | ngspice benches and command benches (lane, deskew, clock_mismatch, channel, slicer, reference_ladder, model, logic, tb_params), their shared deck pieces, the lane's Icarus wrappers and the co-simulation smoke test |
| model/ | the model (characterisation, eyes, bathtub, energy, clock timing, ladder taps), its committed parameter sets (the typical set and the logic testbench's sets at tt, ss and ff), the link budget and the lane's measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet and margins table, review table, design notes, logic and testbench manuals, bench and block descriptions, kit check, and the generator of the datasheet's tables and plots |
| tests/ | unit tests, their inputs (tests/cases/, the logic bench's cases in tests/cases/logic/) and the planted faults (tests/faults/) |
| runs/ | printed figures of bench runs, CI records, attempts at missed limits, crossed-corner logs |

## Bench times

CPU time of one run on this 8-core machine, from the clean-clone CI run (`runs/ci.txt`) where the bench prints it, at tt unless stated. In CI every run shares the machine with the others, so its wall time is longer.

| bench | one run |
|---|---|
| lane | 25.5 to 29.0 CPU minutes, of which the 22 ns lane deck takes 3.0 to 3.5 CPU seconds a simulated bit (budget 1.5), and the model's clock path run, deskew table, long-mode, slicer and ladder characterisation and the logic's training in Icarus the rest |
| deskew | 10 to 12.5 CPU minutes (617 to 753 CPU seconds) |
| clock_mismatch | about 13 minutes a wire load, at ss only (wall time of the single-threaded run) |
| model | 241 to 255 CPU seconds of characterisation, the ladder's operating points under 2 of them (budget 240) |
| channel | about 7.5 minutes (wall time) |
| slicer | about 4 minutes (wall time) |
| driver | about 6.5 minutes (wall time) |
| clock_receiver | 16 CPU seconds |
| reference_ladder | about 63 CPU seconds |
| logic | 571 s of wall time with eight Icarus runs at once in CI, the 30 cases' own run times adding up to 3,943 s on the loaded machine; the planted fault's rerun took 283 s |
| `make channel-check` | 15 s |
| `make budget` | 35 s |
| `make cosim-smoke` | 1 s |

The benches add up to about 420 CPU minutes, over the 240 that CI is budgeted, and `.ci/run` took 56 minutes in its last clean-clone run against the 30 it aims at; both are listed in `signoff/pending`. Every run in CI shares the machine with seven others. On a quieter machine, and before this run's changes to clock_receiver and deskew_line, the model's characterisation at tt took 178 CPU seconds and the lane deck at tt 2.9 CPU seconds a bit; how much of the difference is the load and how much the faster deskew line's smaller time steps was not measured.
