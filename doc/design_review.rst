Design review
=============

The slice architecture was reviewed before any circuit was designed, from the specification and the plan alone and by reviewers with no part in the plan. The review worked by reading and arithmetic, and no circuit was simulated in it. A second reading of the plan and the specification later added the cases S1 to S3, again without simulation.

Each finding is listed with the case that fails, its severity, the fix taken (or the reason for none) and the test or run that covers it. "Open" in the last column means that the covering part is not built yet; such an item is also listed in ``signoff/pending``.

Architecture findings
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A one-lane share of the supply network (17 x 12.5 pH with 100 pF / 17) resonates at 4.5 GHz with a Q of 13 to 66. In long mode the sending die's bump current moves by 4 to 8 mA a lane with the data, and PRBS7 rings the rail by 120 to 190 mV peak to peak, which moves a 200 ps CMOS clock path by about 40 ps.
     - serious
     - Eight VDD and eight VSS bumps a die, and a decap block of 1 nF with 0.08 ohm in series, so the loop resonates near 2 GHz and is damped at its characteristic impedance. The constant-current claim is limited to the sum of both dies in long mode.
     - ``make channel-check`` prints the supply impedance of the package with the decap (AC run): 0.113 ohm peak at 2.4 GHz for the slice. The lane bench prints ``rail_ripple_mv`` (row ``rail_ripple_lane``) and the driver bench its own (row ``rail_ripple_driver``).
   * - R2
     - The deskew range exceeds 1 UI at tt and ss. The eye passes twice, one UI apart, so the first and last passing codes average to a code on the crossing.
     - serious
     - Passing codes are grouped into runs on a linear code axis, and the phase output of ``deskew_line`` marks UI boundaries.
     - Logic bench (bench ``logic``, row ``logic_failures``): cases ``deskew_table_1p0_ui`` to ``deskew_table_4p0_ui`` (tables of 1.0, 1.1, 1.5, 2.0, 2.5, 3.0 and 4.0 UI, 17 lanes with their eye phases spread over a UI), each lane within 0.1 UI of an eye centre and at the centre nearest the middle of the line; the worst lanes lie 0.032 to 0.079 UI off (the bench's own run, figures in ``doc/logic.rst``).
   * - R3
     - ``demux2to8`` handed data from the deskewed clock to a common ``clk4``. The deskewed edge moves by up to 170 ps over the codes at ss, so no fixed edge catches every code.
     - serious
     - ``demux2to8`` divides its own deskewed clock, and ``des8to16`` crosses into the die's word clock through a FIFO.
     - ``demux2to8`` has its own dividers and ``des8to16`` its FIFO (lane bench). The deskew bench sweeps all 64 codes through ``demux2to8`` with no error at every corner (row ``deskew_demux``).
   * - R4
     - PRBS7 repeats every 127 bits and 128 = 1 (mod 127), so a lane five bits late locks with no errors at every slip and goes active misaligned.
     - serious
     - A 128-bit training pattern (PRBS7 and one zero) sent in step on every lane, slip to bit 0, a whole-word delay per lane and a checker at a fixed phase.
     - Logic bench case ``word_skew_bits``: lanes 1, 15 and 17 bits apart train and carry their payload word by word with no error.
   * - R5
     - Every receiving-die clock came from the forwarded clock, so a silent clock pad gave no edges and no time-out. A long-to-short change gives runt pulses with about 7 mV of overdrive.
     - serious
     - The receiving die's logic runs on its own word clock, the forwarded clock is detected by counting, ``clock_receiver`` has about 10 mV of hysteresis, and the forwarded domain is held in reset after a mode change.
     - Bench ``clock_receiver`` and own row ``clock_hysteresis`` (at least 7 mV at every corner and wire load): the window is 10 mV at tt, 15 mV at ss and 9 mV at ff with the clock stopped for 1 ns or more (CI run in ``runs/ci.txt``). Logic bench cases ``clock_missing`` and ``clock_lost_active`` end failed with the missing-clock status, and ``mode_changes`` reaches active after each mode write in both directions.
   * - R6
     - A linear estimate of the long-mode eye at ss gives 51 mV clean, 41 mV with two aligned -30 dB aggressors and 34 mV with 40 fF of receive loading and 25 ps edges, against 40 mV. One coupled line cannot give -30 dB far-end crosstalk at both lengths.
     - serious
     - Pad budgets of 20 fF at each end, pad edges of 10 ps at ss, coupling fitted separately for each length, and an eye budget printed before the driver is sized. A receive CTLE is the next change to the architecture if the row misses after three attempts.
     - ``make channel-check`` prints the loss and the far-end crosstalk of each aggressor at 8 GHz for each length. ``make budget`` prints the link budget. Row ``eye_long`` on the transistor lane.
   * - R7
     - The short-mode eye at ss: 57.5 ohm on a 50 ohm open line arrives at 93% with steps every 156 ps, 89 mV before crosstalk and 70 mV with aggressors at their worst phase, against 80 mV.
     - serious
     - The same pad and edge budgets, aggressors launched on the victim's clock, and a worst-phase sweep in the model.
     - Row ``eye_short`` on the driver-and-channel bench, which misses at ss (see R17). The model sweeps the aggressors' phase and reports the worst eye.
   * - R8
     - ``clock_receiver`` was loaded by one lane and 0.3 fF, so doubling the wire loads tested nothing. A spine across 17 lanes carries 100 fF or more.
     - serious
     - A spine of 1 mm on the top metals as a ten-section RC ladder from the technology LEF, scaled by ``wire``, loaded by 16 copies of the deskew line's input stage.
     - Superseded by R12: the lane and deskew benches carry four repeated half-spines with every tap loaded. Rows with ``wire = 2`` run them with doubled wire loads.
   * - R9
     - Six lane runs of about 10 minutes, six model runs, a flow of 5 to 26 minutes and faults that rerun their rows at every corner do not fit 30 minutes of CI.
     - moderate
     - Faults aimed at the driver, deskew, slicer and model rows, the flow on 4 cores with a budget of 8,000 cells, and a table of measured bench times in the README.
     - README bench time table and ``runs/ci.txt``. The benches add up to more than the 240 CPU minutes budgeted, which is listed as ``ci_time`` in ``signoff/pending``. Faults and the flow are open.
   * - R10
     - The locked corners spread both dies alike. A sending die at +15% and a receiving die at -15% put the long-mode centre 15 to 21 mV away from the reference.
     - moderate
     - The resistor string stays. A make target sweeps opposite spreads and records the result.
     - ``make sweep-opposite-spreads``: the transistor lane at ss and ff with the sending die at +15 % and the receiving die at -15 %, and the reverse, trained on the model at the same spreads (``runs/opposite_spreads.txt``). See also S1.
   * - R11
     - A closed spare with sixteen good lanes ended in the failed state.
     - moderate
     - Go active with a no-spare status, and fail only when a data lane needs the spare and it is closed.
     - Logic bench case ``closed_spare``: sixteen good lanes and a closed spare go active with the no-spare status; ``two_dead_lanes`` and ``dead_lane_closed_spare`` end failed with their own status codes.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Long mode with the sending die's resistors at +15%, the receiving die's at -15% and the receiving rail 10 mV low. The signal centre sits about 81 mV below the receiving rail while the fixed reference sits 100 mV below it, an error of about 19 mV against a half-eye of about 17 mV.
     - serious
     - Trim taps on the resistor string covering at least 20 mV each way, with training choosing the tap that gives the widest passing runs.
     - The trim of ``reference_ladder`` and training's tap sweeps (R16 and R18); the transistor lane at both opposite spreads at ss and ff, trained on the model at the same spreads (``make sweep-opposite-spreads``, ``runs/opposite_spreads.txt``).
   * - S2
     - Training at 0.735 V and then running at 0.665 V moves the roughly 200 ps clock path by about 20 ps, more than the 15.6 ps half-window of a 0.5 UI eye, and the active state never recentres.
     - serious
     - Periodic recalibration from the active state that recentres the deskew codes, and a case that trains at one supply and temperature and runs at another.
     - Open: training logic is not built. Listed in ``signoff/pending``.
   * - S3
     - With a deskew range between 1 and 2 UI the phase flag may toggle once, which gives no period. Passing codes 0 to 25 and 38 to 63 with one toggle at code 30 fit both a 1.0 UI and a 1.66 UI table, and no choice of code is within 0.1 UI of a centre for both.
     - serious
     - A deskew range of just over 2 UI at every corner, with steps of 4 ps or less, and a search table range to match.
     - The line is over 2 UI at every corner (see R15, own row ``deskew_range_two_ui``). The search is open with the logic.

Review of the first lane
------------------------

The first transistor lane was read as at a design review: its netlists, its benches, the CI record and the eye at tt, with the driver bench rerun at ss and the link budget and channel check rerun at tt and ss. No circuit was changed in that reading. A reviewer who had no part in the plan then read the specification, the plan with R12 to R17 and the blocks as built, hunting faults at the corners, at mode changes and in training, by reading and arithmetic only (R18 to R22).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - After 20 mm the forwarded clock reaches the receiving pad at about 95 mV peak to peak at ss, while ``clock_receiver`` was sized for 200 mV. The unrepeated 1 mm spine (996 ohm and 485 fF at ss with wire = 2) has an RC/2 of about 240 ps against the 125 ps clock period, so the clock did not reach the deskew line at ss with wire = 2. The deskew bench fed an ideal 200 mV clock at the pad and passed where the lane failed.
     - serious
     - ``clock_receiver`` is a limiting CML amplifier for the attenuated clock (a 256-fin pair on 500 µA with slow feedback for hysteresis, two more CML stages and an AC-coupled CML-to-CMOS stage), and each phase reaches the lanes through two repeated 0.5 mm ``clock_spine`` cells with three repeaters and nine taps 55.6 µm apart. The deskew bench takes its clock from the clock lane's own ``cml_mux`` and ``cml_driver`` through the 20 mm clock channel.
     - Lane rows ``prbs``, ``prbs_bits`` and ``eye_long`` at tt, ss and ff with wire = 1 and 2, and the deskew rows at the same corners (CI run in ``runs/ci.txt``).
   * - R13
     - The lane deck cost 4 to 6 CPU seconds a simulated bit, because the d_cosim instance made ngspice cut ``trtol`` to 1. With all six lane runs working, CI would pass its landing limit.
     - serious
     - ``prbs_gen`` and ``ser16to8`` run in Icarus before the deck and feed ``mux8to2`` as PWL sources with 15 ps edges behind 1 kΩ. ``demux2to8``'s outputs are read at the lane's own clk2 edges with a ±10 ps stability window, and ``des8to16`` runs in Icarus on the bits read. The deck holds no XSPICE device and the lane prints ``cpu_s_per_bit``.
     - ``tests/test_demux_reading.py`` and ``tests/test_lane_logic.py``. The deck costs 3.2 to 3.9 CPU seconds a bit against the 1.5 budget, which is open (``lane_cpu_per_bit``).
   * - R14
     - At ff the clock-path deck stopped on a too small time step (gear at 1.48 ns, trapezoidal at 1.9 ns), so no ff figure of the lane existed.
     - serious
     - The stop was reproduced with the new clock cells. The rail current showed no step, but ``clk8`` and ``clk8b`` were kicked 26 mV past the rails within 2 ps through the output inverters' gate-drain capacitance, because those nets carried two repeater gates and no wire. Each half-spine now has its 25 µm feed from the receiver modelled (10.8 ohm and 5.3 fF, scaled by ``wire`` and the spreads), and the clock-path deck runs to its end with gear at every corner and wire load.
     - Lane rows at ff with wire = 1 and 2 (CI run in ``runs/ci.txt``). The evidence for the cause is indirect: two different mends (the feed, or slower pre-drivers) each remove the stop.
   * - R15
     - The deskew range was 107 ps at tt and 117 ps at ss with wire = 1, under 2 UI. With one phase toggle in range, the passing codes fit two different codes a UI and the middle of a run can sit 0.2 UI from the eye's centre.
     - serious
     - ``deskew_line`` has 26 loaded stages with slvt drivers and loads, enable drivers half the buffers they drive, and an unloaded inverter pair ahead of the phase splitter. The range is over 2.2 UI at every corner with steps of about 3 ps or less (CI run in ``runs/ci.txt``).
     - Own row ``deskew_range_two_ui`` (at least 2.08 UI at ff) and rows ``deskew_range``, ``deskew_step``, ``deskew_monotonic`` and ``deskew_demux`` at every corner.
   * - R16
     - In short mode the pad's levels follow the sending rail and the reference the receiving rail, so the rail offset of ±10 mV puts the threshold 10 mV off the centre. With opposite resistor spreads the long-mode error reaches 15 to 21 mV.
     - serious
     - ``reference_ladder`` gets a trim port and training sets it (superseded by R18).
     - ``reference_ladder`` has a 6-bit trim (own rows ``ladder_*`` on the bench ``reference_ladder``), training sets it, and the lane prints ``trim_code`` from training on the model at its corner. Logic bench cases ``threshold_plus_24p5_eye_40`` and the three like it. The transistor lane at opposite spreads at ss and ff (``runs/opposite_spreads.txt``).
   * - R17
     - The link budget by peak distortion gave a short-mode eye of 49.2 mV at ss with the aggressors in step, against the 80 mV row, and the driver-and-channel bench was not built.
     - moderate
     - The driver-and-channel bench (``channel``) is built: short mode from ``mux8to2`` through the 6 mm coupled channel into the two slicers, with both aggressors. It gives 94 mV at tt and 121 mV at ff but 68.5 mV at ss. Three changes to ``cml_driver`` moved it by −2 to +0.6 mV, and the analysis puts the loss in the line, its open end, the source impedance at ss, the pads and the crosstalk.
     - Row ``eye_short``, which missed at ss after three recorded attempts on the driver (``runs/attempts/eye_short_1.txt`` to ``_3.txt``), is met with the equaliser ``ctle`` ahead of the slicers (R29, R32), on the transistor bench and in the model. The model reports both eyes at the aggressors' worst phase at every peaking code.
   * - R18
     - A trim of ±20 mV passes every eye over 40 mV at every tap, so its middle is the untrimmed tap. With opposite spreads at ss the long-mode centre sits 24.5 mV off, and a 40 mV eye run before the trim passes at no code.
     - serious
     - Trim taps from 0 to 200 mV below the rail (41 taps), a coarse sweep before the deskew search and a fine sweep after, taking the middle only when both eye edges were found.
     - Logic bench cases ``threshold_plus_24p5_eye_40``, ``threshold_plus_24p5_eye_80``, ``threshold_minus_24p5_eye_40`` and ``threshold_minus_24p5_eye_80``: the chosen tap lies within 5 mV of the eye's centre and no good lane is declared dead. The transistor lane at opposite spreads in ``runs/opposite_spreads.txt``.
   * - R19
     - The counter that detects the forwarded clock lived in the domain held in reset, so every mode change on a working link ended failed.
     - serious
     - A free-running counter on the lane's clk2 outside the held reset, its Gray count synchronised into the word clock.
     - Logic bench case ``mode_changes``: a long-to-short and a short-to-long mode write each reach active within their time-outs, with the clock-detect counter on the lane's ``clk2`` outside the held reset.
   * - R20
     - The 8-fin input pair of ``clock_receiver`` has 5.0 mV sigma of offset, which moves the high time of the 95 mV ss clock by 3.4% of the period at 1 sigma. Both edges sample data, so one slicer samples off its eye.
     - serious
     - The input pair of ``clock_receiver`` is 256 fins a side (0.9 mV sigma of offset), and the p to n ratio of the spine repeaters (1.25) carries the duty cycle along the spine unchanged.
     - Bench ``clock_mismatch`` at ss with 32 fixed seeds and own rows ``clock_duty_min``, ``clock_duty_max`` and ``clock_duty_seeds``, and own row ``deskew_clock_duty`` on the deskew bench for the line's own duty cycle at every code, corner and wire load.
   * - R21
     - Training at 0.735 V and 0 °C and running at 0.665 V and 105 °C moves a 200 ps clock path by about 40 ps, and recentring near an end of the line has no headroom.
     - serious
     - Training takes the eye centre nearest the middle of the line; recentring moves by single codes and, near an end, by exactly one clock period with a two-bit slip in ``des8to16``.
     - Logic bench cases ``drift_ff_to_ss`` and ``drift_ss_to_ff``: trained on the characterised ff (or ss) parameter set and run while the tables drift to the other, each with at least one move of a clock period and no payload error.
   * - R22
     - The eye measurement takes the best phase, so ``model_eye_error_pct`` cannot see a model whose sampling instant is 0.3 UI wrong, while the lane runs on the model's codes.
     - serious
     - The lane prints its sampling instant on transistors against its eye's centre at its codes, the model its prediction, and an own row holds the two within 0.1 UI.
     - Own row ``sampling_instant`` on the lane bench at every corner and wire load. The model's clock timing (``model/clock_timing.py``) gives the code and the predicted instant, and the lane measures the even and odd slicers' instants on transistors against its eye (``doc/lane_bench.rst``, ``tests/test_sampling_instant.py``).

Review of the corners, the model and the logic
----------------------------------------------

The landed slice was read as at a design review: the netlists of the clock path, the driver, the slicer and the reference ladder, the lane, channel and deskew benches, the CI record and the pending list, the eye, margin and training plots, and ``des8to16``. The driver-and-channel bench was rerun at ss, the unit tests were run on a fresh clone, and rx_logic was taken through the kit's stock flow as it stood. No circuit was changed in that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - The deskew bench's two slicers take their reference from a bench source 100 mV below the receiving rail behind 1 kΩ and 1 pF, where the lane has ``reference_ladder``, so a bench source stands between two of the IP's analog blocks.
     - serious
     - The deskew bench uses ``reference_ladder`` at its nominal code (20, 100 mV below the rail), as the lane does. Only the ladder drives the slicers' reference, and the bench's data is centred by its own source.
     - Deskew rows at tt, ss and ff with wire = 1 and 2 (``runs/deskew_tt.txt``, ``runs/deskew_ss.txt``, ``runs/deskew_ff.txt``, and in CI); a deck test in ``tests/test_deskew_bench.py`` holds one ladder at code 20 and no bench reference source.
   * - R24
     - After the forwarded clock stops in the active state, ``payload_valid`` stayed high for up to 30 word cycles while the FIFOs drained and underflowed, so words that the link never carried reached the core die marked valid.
     - serious
     - ``payload_valid`` is the active state and every used lane's FIFO word valid together (the repaired lane's taken from the spare), and it leaves with the payload through registers at the port. A FIFO word is valid only when it and the word before it were read in consecutive cycles.
     - Logic bench case ``clock_lost_active``: every valid word after the stop is compared whole with the word sent (``stopped_errors``). In the whole run of the bench recorded in ``runs/logic.txt`` (commit 33dbbc7), 6 words were valid after the stop and none differed. On the logic before the fix the same check found 10 of 14 such words wrong.
   * - R25
     - The logic bench's package supply gave the two rails' difference in long mode as 19 mV peak to peak at tt against the model's 59 mV, because it left out the signal current's return through the far die's bumps.
     - moderate
     - The bench takes the rail pulse of one bit from the model's long step run, in which the signal current passes both dies' bumps, and sums it over the lanes' bits, with the periodic part of the run taken whole now that the model's deck carries the clock lane at its share (C2). Part of the old 19 mV figure also rested on an Icarus miscount of ``$countones`` over a masked expression.
     - The logic bench prints ``rail_difference_long_mv``: 29.59 mV at tt against the model's 31.85 mV, 7 % under (``runs/logic.txt`` and the model bench at tt, both on 22 December 2026).
   * - R26
     - The stock flow's synthesis gave rx_logic 42,000 cells and 5,940 µm² against 8,000 for both tops, and the flow took 37 minutes before its detailed route began.
     - serious
     - The FIFO words and alignment history carry no reset, and of the payload path only the registers at the port do; the checker and aligner act only on valid words, ``deskew_search`` keeps 60 bits a lane without reset with its arithmetic shared in a three-place ring, and the sequencer stores the trim ranges without reset. rx_logic now synthesises to 27,761 cells in the flow's own synthesis.
     - Cell counts before and after in ``doc/logic.rst``, the flow's time in the README and ``runs/ci.txt``. The budget of 8,000 cells is still missed (``logic_cells`` in ``signoff/pending``).
   * - R27
     - The worst setup slack of rx_logic after the clock tree was −1,603 ps, on about 64 cells of ``deskew_search``'s distance and centre arithmetic.
     - serious
     - The search forms one sum a cycle at the ring's head, compares it a cycle later and writes back the cycle after, so no cycle holds more than one addition, and its choice takes four turns of the ring. The timing after synthesis was read before the flow was run to its end.
     - Rows ``flow_setup_slow`` and ``flow_setup_fast`` (bench ``flow``, ``runs/flow.txt``).

Review of the receive equaliser and the restructured logic
-----------------------------------------------------------

A reviewer who had no part in the plan read the specification and the revised plan (the receive equaliser and the restructured receiving logic) with the measured figures of the landed slice, by reading and arithmetic only. Its findings were checked against the plan and the logic as built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - With the payload registers and FIFO words both without reset, the payload bits hold X in Icarus until a word is written and read, and never clear with no forwarded clock; a checker or aligner that takes an unwritten word passes X into the error counts and status.
     - serious
     - The payload words are zero unless ``payload_valid`` is about to be set (``lane_repair`` passes them only then), and the payload leaves through registers at the port that are the only reset registers of its path; ``prbs_check`` updates its history and counts only on valid words, and the aligner takes markers only from valid words.
     - Row ``logic_reset``: the reset test counts unknown output bits of both tops with the lane clocks running and of a second receiving die whose lane clocks never toggle, 0 in all (logic bench and ``tests/test_rtl_reset.py``).
   * - R29
     - Running every peaking code of the equaliser on the transistor benches would pass the CI budget, and choosing the code at each corner would give each corner its own value.
     - serious
     - The code of each mode is chosen once on the model at ss and held as the register's reset value.
     - The model bench prints the eye at every code of both modes, on the victim's clock and at the aggressors' worst phase; the choice (long 3, short 2) is recorded with its run in ``runs/ctle_code_choice.txt`` and held as ``PEAK_LONG_RESET`` and ``PEAK_SHORT_RESET`` of ``slice_regs``. The channel bench and the lane run that code only and print it as ``peak_code`` (rows ``eye_short``, ``eye_long``), and ``make sweep-ctle-codes`` records every code on transistors outside CI (``runs/ctle_codes.txt``).
   * - R30
     - A whole-word delay taken from the FIFO's read pointer needs 10 words of depth, so 16 with Gray pointers, against the FIFO's 8.
     - serious
     - The FIFO depth (8) and the delayed-word chain are kept as built.
     - Logic bench cases ``word_skew_bits``, ``drift_ff_to_ss`` and ``drift_ss_to_ff``, with no payload error.
   * - R31
     - An upward hop leaves two bits unsampled, and the word that spans it would be wrong while marked valid.
     - serious
     - Held by the logic as built: recentring runs only in slots with ``payload_valid`` low, and the restructure keeps it.
     - Both drift cases, with 3 and 2 kept hops and no payload error in the whole run of the bench recorded in ``runs/logic.txt``.
   * - R32
     - A 2 mV offset sigma for the equaliser needs about 50 fins a side, over the 3 fF input row.
     - moderate
     - The input capacitance binds at 3 fF, and the offset sigma follows at 3 mV.
     - Row ``ctle_input_capacitance`` (bench ``ctle``, AC at 8 GHz on code 3 with the pad device's Miller charge) and row ``ctle_offset_sigma`` (slicer bench, the equaliser's own offset at the pad over the 32 seeds). The 64-fin pair that the gain at DC needed gives about 2.5 fF and 2.0 mV σ (figures in the CI run of ``runs/ci.txt``).

Findings while closing the logic
--------------------------------

Closing the logic through the flow and the logic bench found the following. They are not from a reviewer's reading.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - tx_logic launched ``lane_bits`` on clk2's rising edge for ``mux8to2`` to latch on the falling edge, 250 ps later. Through the logic's clock tree (141 ps at ss), its flip-flop and the port buffer the bits arrived 310 ps after the edge at ss and 150 ps at ff, so the latched group changed between corners, and setup failed by 185 ps at ss. The lane bench fed ``mux8to2`` bits 1 to 16 ps after the edge and could not see it.
     - serious
     - ``ser16to8`` launches each group on clk2's falling edge for ``mux8to2`` to latch on the next one, from a register released by its own falling-edge flip-flop, and takes the word toggle on the rising edge. The lane bench's bits now reach ``mux8to2`` 251 ps after their launch, inside the 150 to 310 ps of the logic's clock tree and output stage.
     - Rows ``flow_setup_slow``, ``flow_hold_fast`` (tx_logic's figures in ``runs/flow.txt``); the lane rows in CI.
   * - C2
     - The model's long step deck and the lane deck carry the whole forwarded clock lane on one lane's seventeenth of both dies' bumps and decap, while the slice has one clock lane for all 17 lanes. Its periodic bounce is therefore counted about seventeen times: the model's rail difference at tt is 58.75 mV with the clock lane and 30.87 mV without it. Taken whole in the logic bench, it made 11 checks in six cases miss.
     - serious
     - The forwarded clock lane runs from its own rails on both dies, held at the voltages of the lane's share, and a seventeenth of its supply current (and of the other lanes' loads on the spines) is drawn from the share, in the model's decks, the lane deck and every deck that uses the shared supplies. The logic bench takes the periodic part of the model's run whole.
     - The model's long-mode rail difference at tt fell from 58.75 to 31.85 mV (30.87 mV without the clock lane), and the logic bench gives 29.59 mV with every case passing (``runs/logic.txt``); ``tests/test_supply_share.py``. The driver bench still carries the clock lane whole (``driver_bench_clock_share`` in ``signoff/pending``).
   * - C3
     - After the restructure, rx_logic gated its payload with ``payload_valid`` between its registers and the port, within the core's 500 ps. The global route's timing repair could not close −115 ps on 286 payload endpoints. The range checks of a register write took −52 ps after synthesis in the same budget.
     - moderate
     - The payload and ``payload_valid`` leave through registers at the port, and a write is registered at the port and applied a cycle later.
     - Rows ``flow_setup_slow`` and ``flow_setup_fast``; ``tests/test_rtl_regs.py``.

Findings while closing the specification
----------------------------------------

The opposite-spread sweep, the deskew test of the gather's last lanes and the runs at the crossings found the following. They are not from a reviewer's reading.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The lane deck started ``vref`` at the code-20 tap whatever the trained trim code, and the ladder's decoupling settles over about 90 ns against a 22 ns deck. At ss with the sending die's resistors +15 % and the receiving die's −15 % the lane's reference sat 94.7 to 83.7 mV below the rail against a chosen tap of 74.1 mV.
     - serious
     - The lane deck starts ``vref`` at the trained tap.
     - ``tests/test_lane_deck.py``; the opposite-spread sweep (``runs/opposite_spreads.txt``), which prints the reference in the lane against the tap.
   * - D2
     - The channel and lane benches returned their aggressor lanes' current through the victim's seventeenth of the bumps, counting two more lanes on a share that already stands for every lane. It made about 3 mV of the 11 mV short-mode ripple on the sending rail.
     - moderate
     - The aggressors return to the planes. ``cml_driver`` gained a short-mode replica of the pad's load on its dump side, so the supply current stays flat.
     - The channel bench's ``rail_ripple_tx_mv`` at every corner; ``runs/attempts/sending_rail_ripple_short_1.txt`` to ``_3.txt``.
   * - D3
     - On a 1.0 UI table with a 0.93 UI eye and the lanes at two phases half a UI apart, the eye's width and the cut lanes' gap summed to 64 codes, so ``deskew_search`` rejected the pair and placed the lanes cut at both ends 0.14 UI from the centre.
     - serious
     - A sum of 64 codes is taken as the 63 of a one-UI line.
     - ``tests/test_rtl_deskew.py`` (the estimate made by one lane in each place of the gather, on 1.0 to 1.2 UI tables); ``runs/rtl_loop.txt``.
   * - D4
     - The deskew bench swept its codes while the clock lane's duty cycle was still settling from the flat start, so codes 0 to 3 read 44.2 to 46.7 % at the line's output at ff with the passives +15 %.
     - moderate
     - The sweep starts 2.4 ns later.
     - Row ``deskew_clock_duty`` in CI; ``runs/attempts/crossed_clock_duty_1.txt`` for the crossings.

Findings while building the equaliser
-------------------------------------

Placing ``ctle`` between the pad and the slicers, and running the model, the channel bench, the lane and the logic bench behind it, found the following. They are not from a reviewer's reading.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The slicers now kick back onto the equaliser's outputs, about 4.5 fF a side behind 745 Ω, where they kicked back onto the 172 fF pad before. Inside the 0.5 UI window the kickback takes 9.6 mV of the short-mode eye at ss (127.8 mV with both slicer clocks held low, 118.2 mV with them running; channel bench at code 2, schematic), and the model, which leaves kickback out, reads about 10 mV (8 %) high.
     - moderate
     - None: the eye rows count the kickback as the slicers see it, and the short-mode row holds with 38 mV to spare at ss. The model's excess is stated in the model manual (Against transistors).
     - Rows ``eye_short`` and ``model_eye_short``; ``runs/ctle_codes.txt``.
   * - E2
     - At the long mode's code 3 the equalised eye is flat within a few millivolts over nearly 0.5 UI, so its centre is set by a few millivolts at the window's ends. The model's superposed pad eye is 3 to 5 mV low in the second half of the bit, which leaves the pad eye's centre in place but moves the equalised centre 5.7 ps early, and the lane's sampling instant against the model's prediction reads 0.106 UI at tt against the 0.1 UI row.
     - serious
     - Open. The model's equaliser response gives the transistor eye's centre within 1 ps from the transistor pad waveform, so the error is in the model's pad superposition.
     - Row ``sampling_instant``, listed in ``signoff/pending``; ``tests/test_model_lane.py`` (a pure-delay equaliser moves the model's centre by exactly its delay).
   * - E3
     - The equaliser's own noise, 1.8 to 2.0 mV rms over the slicer's window with the slicers on its outputs, doubles the noise at the slicer's input, and the model's timing margin at 1e-12 falls below its stretch row of 0.3 UI at every corner.
     - serious
     - Open. The noise is set by the output capacitance and by gm × RL, which the 0.2 V load drop fixes (``runs/attempts/ctle_noise_1.txt`` to ``_3.txt``).
     - Rows ``ctle_noise`` and ``timing_margin`` (both reported), listed in ``signoff/pending``.
   * - E4
     - Filtering the logic bench's responses through the equaliser's step at the mode's reset code made 13 checks in nine cases miss, among them payload errors in both drift cases at long code 3.
     - serious
     - Open: the logic bench's slicer model stays on the pad against vref until the causes are found.
     - ``logic_bench_ctle`` in ``signoff/pending``.
   * - E5
     - Aggressor data other than the lane bench's seeds (0x35, 0x5a) lower the long-mode eye at tt and ff, below 40 mV at ff, where code 3 peaks more.
     - moderate
     - None, as the row binds at ss. The documents name the seeds.
     - Row ``eye_long``.
