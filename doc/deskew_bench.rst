Deskew bench
============

The deskew bench (``benches/deskew.py``, bench ``deskew`` in ``signoff/slice.toml``) measures the lane's deskew line on the forwarded clock as the lane receives it, and sends data through the equaliser, both slicers and demux2to8 at every code. It is a command bench and runs one ngspice deck at each corner and wire load.

Circuit
-------

The deck holds the whole forwarded clock lane of ``decks/clock_path.py``: the sending die's cml_mux and cml_driver on the bench's 8 GHz clock, its pad, the 20 mm clock channel, the receiving pad with rx_termination, clock_receiver and the four clock_spine halves with an input stage of a deskew line at every tap. The lane under test is the deskew_line at tap9 of spine east. Supplies, bumps and decap are the lane's, and the line runs from its own sensed branch of the receiving rail. The transient starts from the working levels of the rails, pads, receiver and channel (uic), as the lane deck does.

The data pad drives the equaliser ctle, as in the lane, at the long mode's peaking code after reset (``PEAK_LONG_RESET``, read by ``decks/peaking.py``), with its bias from a 25 µA source that scales with the resistors and its supply from the data lane's branch of the receiving rail. Each clkout phase drives a strongarm slicer on the equaliser's outputs (``outp`` on ``in``, ``outn`` on ``vref``) and demux2to8, whose eight outputs carry 1 fF and whose clk2 carries 4 fF. The equaliser's reference is reference_ladder at its nominal trim code (20, 100 mV below the receiving rail), instanced as in the lane deck, with its trim pins tied to its own rails and its bias from a 20 µA source that scales with the resistors as the lane's does. Nothing but the ladder drives ``vref``, which feeds only the equaliser's reference gate and starts the transient at the nominal level. The slicers' kickback therefore lands on the equaliser's outputs and not on the ladder, as in the lane. The equaliser's outputs start 0.2 V below the receiving rail and its bias node at 0.43 V, their working levels (the lane bench's manual, Circuit).

The data is a bench pattern, PRBS7 with 15 ps edges, behind 50 Ω into a pad. It is 50 mV either side of a level 100 mV below the receiving rail, which its own source sets, so the data does not follow the ladder's tap error. It holds until the first code change and then changes with the codes, one bit for each code.

Code sweep
----------

The six code bits come from sources with 15 ps edges behind 1 kΩ. The clock reaches the line about 1.2 ns into the run at tt and 1.7 ns at ss with wire = 2, and its period settles within 1 ns more. The clock's duty cycle takes longer, because the sending driver's bias and the 20 mm line's mean settle over several nanoseconds and the receiver's averaged threshold follows them, so the sweep starts 2.4 ns after the period has settled. Code 0 holds until 5.0 ns, and every later code holds for 3.5 UI (218.75 ps). Code 63 holds 16 UI longer, so that its bits leave demux2to8 before the run ends at 20.0 ns. Code 0 is measured from 4.7 ns, and code 63 over its first 3.5 UI like the other codes.

At code 63 an edge takes more than three clock periods to pass the line, so a window long enough for one edge to pass it whole would double the run. The line is therefore read at the output of every stage (``line0`` to ``line26``), after the pair that follows the last stage (``tail``) and at clkout. A stage counts for a code when the edge left the output of the stage before it at least 30 ps after the change, and reached its own output before the next change. The loads that the stage drives and the edge that it receives then saw that code alone. The delay at a code is the sum of its stage delays, each the mean over the edges that qualify. Two stages take at most 50 ps (ss with wire = 2, code 63), so every window holds such an edge whatever the clock's phase.

The rising edges at line0 give the delay figures. The falling edges give a second delay, and the duty cycle at clkout is the high time at line0 moved by the difference of the two.

Data check
----------

The slicers sample at the rising crossings of clkout and clkoutb at half the rail. A sample is judged against the sign of the slicer input, the equaliser's ``outp`` − ``outn`` as simulated, and a sample within 20 ps of a zero crossing of it is not judged. Because the data changes only at the start of a code window, at least two consecutive samples of every code, one from each slicer, are judged. demux2to8's outputs are read at every rising edge of its clk2, and a bit that moves within 10 ps of that edge counts as wrong. The word at an edge holds eight consecutive samples, d0 the earliest, at one latency for the whole run, which is the latency with the fewest errors. A missing clk2 edge counts as eight errors, and every code must have a judged bit from each slicer in a word that was compared. Samples are judged from 4.6 ns on, and the eight samples before that only fill the first word.

Figures
-------

======================== ===== ===============================================================
figure                   unit  meaning
======================== ===== ===============================================================
range_ps                 ps    delay at code 63 less the delay at code 0
max_step_ps              ps    largest delay step between adjacent codes
min_step_ps              ps    smallest delay step between adjacent codes
range_ui                       range_ps over 62.5 ps
demux_errors             bits  wrong demux2to8 output bits over all codes
demux_bits                     judged bits compared at demux2to8's outputs
demux_latency_bits             samples between the last sample of a word and its clk2 edge
clock_duty_pct           %     duty cycle at clkout, the code farthest from 50%
delay_code0_ps           ps    line0 to clkout at code 0
reference_mv             mV    receiving rail less the ladder's output, mean from 4.6 ns on
line_power_code63_mw     mW    deskew_line supply power at code 63
cpu_s                    s     CPU time of the ngspice run
======================== ===== ===============================================================

The bench exits with an error, and prints no figure, when ngspice fails or stops early, when the clock at line0 is missing or not periodic (the clock does not get through clock_receiver and the spine), when a code has no edge through a segment, or when a code has no judged bit on a slicer.

Results
-------

Schematic netlists, from the clean-clone CI run of 8bc442d that ``runs/ci.txt`` records (printed figures in runs/deskew_tt.txt, runs/deskew_ss.txt and runs/deskew_ff.txt), with reference_ladder as the slicers' reference and the codes swept from 5.0 ns. That run had no equaliser, so its slicers sat on the data node and the ladder's output. The figures with the slicers behind the equaliser will come from the CI run that follows it.

====== ==== ======== ======== =========== =========== ============ ====== ============ ===== =============
corner wire range_ps range_ui max_step_ps min_step_ps demux_errors duty % reference mV CPU s line mW at 63
====== ==== ======== ======== =========== =========== ============ ====== ============ ===== =============
tt     1    140.28   2.244    3.094       1.773       0 of 209     48.85  100.02       328   0.470
tt     2    141.86   2.270    2.935       1.790       0 of 213     50.63  100.02       322   0.487
ss     1    155.24   2.484    3.206       1.983       0 of 212     49.12  99.78        272   0.359
ss     2    154.65   2.474    2.935       1.742       0 of 215     48.60  99.78        272   0.383
ff     1    140.10   2.242    2.846       1.760       0 of 211     48.65  100.40       324   0.641
ff     2    140.04   2.241    2.764       1.806       0 of 208     50.93  100.40       314   0.660
====== ==== ======== ======== =========== =========== ============ ====== ============ ===== =============

Every deskew row is met at every corner and wire load. The ladder's output sits 99.78 mV (ss) to 100.40 mV (ff) below the receiving rail and moves with it. In runs of the bench with the sweep from 2.6 ns on 2026-12-22 (commit acab143), the ladder in place of the bench reference left the range and duty cycle unchanged to 0.01 ps and 0.01 %, moved each step by 0.03 ps at most, and demux2to8 still made no error, because the reference enters only the data check. The later sweep raised the worst code's duty cycle at tt and ss with wire = 1 from 47.8 % to 48.9 and 49.1 %, because the first codes are no longer read while the clock lane settles (design notes).

The line's stages are slvt, which keeps each stage's rising and falling edges alike and short at ss, so the code farthest from 50 % lies between 48.6 and 50.9 % in every run. Before that change the duty cycle rose to 62.9 % at the top codes at ss with wire = 2 (design notes). The worst code is on the low side, 1.6 % from the 47 % floor at ss with wire = 2. Each code is read over 3.5 UI after a change, so the figures are those of a code change: with code 63 held at ss with wire = 2, the earlier line reached 61.8 % against the 59.6 % that the sweep read. A run cost 272 to 328 CPU seconds in CI.
