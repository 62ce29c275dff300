Logic bench
===========

The logic bench (``benches/logic.py``, bench ``logic`` in ``signoff/slice.toml``) runs both logic tops, tx_logic and rx_logic, in Icarus Verilog and closes their loops around real-number models of the driver, channel, slicers, deskew lines and the shared package supply. The models read the parameter sets that the model writes from block runs (``model/params/tb_tt.txt``, ``tb_ss.txt`` and ``tb_ff.txt``). Each case in ``tests/cases/logic/`` is one simulation with its own checks, and a reset test checks both tops' outputs for unknown bits, and those of a second receiving die that has no forwarded clock. The bench is a command bench with no corners and runs from the repository's root.

Bench top
---------

``tb/logic_bench.sv`` holds the two dies. The sending die's 2 GHz clock and 1 GHz word clock rise together, and the receiving die's word clock runs at the same frequency with a phase set by the case (317 ps unless the case says otherwise). Both dies leave reset 20 ns into the run.

========================= ==================================================================================
part                      function
========================= ==================================================================================
tx_logic                  sending die, on the bench's clk1 and clk2
rx_logic                  receiving die, on its own clk1, with every lane's clk2, bits and phase from the model
link_model                the real-number models of the 17 lanes and the package supply
sideband                  both directions as transport delays (2 ns unless the case says otherwise); either direction can stick from a set time, at its last value or at a set value
payload source            a different 16-bit word on each data lane and clk1 cycle, a hash of the cycle and the lane
payload check             every valid word while active, at one latency for all sixteen lanes
register port             the case's register writes at their times, a read of the status register every other cycle, and a read of all 32 addresses at the end
========================= ==================================================================================

The payload check finds the latency from the first valid word after each activation, as the number of sending cycles back at which all sixteen lanes match a word that was sent. Every later valid word is then compared lane by lane at that latency, so a lane that is misaligned by a bit or a word, or two lanes swapped, counts as wrong. A valid word that matches no sent word before the latency is found counts as a payload error too. The check is reset when the logic leaves the active state, and found again after the next training.

Real-number models
------------------

``tb/link_model.sv`` evaluates each lane once a clk2 cycle of its own deskewed clock, in behavioural code, rather than with events at 16 GHz. Times are those of the parameter file: the sending clk8 edge k leaves at k·UI, and both edges launch bits.

The group of eight bits that ser16to8 presents on a clk2 rising edge of the sending die leaves on the eight clk8 edges of the next clk2 cycle, bit 0 first. The slicer input of lane n at sending edge k and deskew code c is

    v(n, k) = −Z + s · Σ_j b(n, k−j) · p(τ + j·UI) + s · Σ_j (b(n−1, k−j) + b(n+1, k−j)) · x(τ + j·UI) + ΔV(k) + δ,    τ = D_s(c) − skew(n)

where Z is the zeros level below the receiving rail, p the isolated pulse and x the crosstalk of one neighbour (both sampled every step_s from the launch of the bit, and linearly interpolated), D_s the sampling delay, ΔV the rail difference and δ the case's level shift. The sum runs over sixteen taps from the first non-negative time, which covers the model's 16 UI pulse. The slicer decides a one when

    v(n, k) + T(trim) + offset(n) + σ · g > 0,    σ = √(σ_n² + σ_t² · p′(τ_main)²)

with T the reference below the rail, σ_n the slicer noise, σ_t the clock jitter taken through the slope of the pulse at its main cursor, and g a standard Gaussian drawn with $dist_normal from the case's seed. Lane offsets are drawn from the slicer offset sigma with the case's seed in Python and passed to the bench. The reference follows the ladder tap of the trim code (codes above 40 hold tap 40) as a first-order lag with a time constant of a third of ``ladder_settle_s``, the one-tap settling time, stepped every 2 ns, because the ladder's decoupling sits behind the string's resistance. The sums are table lookups over two bytes of the bit window, rebuilt when the code, the mode or the drift moves.

Each lane's clk2 is its forwarded clock through its deskew line, divided by four. The output edge of sending edge k is

    O(k) = k·UI + D_s(0) − D_l(0) + D_l(c)

with D_l the line delay. The code is taken once a clk2 cycle. An output edge that would fall at or before the previous one is merged and the divider does not count it. A code change of −2 UI therefore merges two edges, and the sampled bit stream, with the bits of each group, carries on without a break. A code change of +2 UI leaves a gap of two UI whose two bits are not sampled, so the groups move by two bits along the stream. lane_clk2 rises on the first output edge of a group and falls on the fifth, and the bits of the group before change at the fall, so they are steady at the next rising edge. lane_phase is 1 when D_l(c) modulo the clock period is less than one UI.

When the forwarded clock is missing or stopped, no output edge is made and lane_clk2 holds. A change of either die's long_mode stops the forwarded clock for the case's gap (100 ns unless the case says otherwise), as the clock receiver's hysteresis filters the runt pulses of a mode change. While the two dies' modes differ, and on a dead lane, the slicers return random bits. A parameter set made for long mode alone has no short-mode keys, and the slicers return random bits in short mode on it, as they do for a few tens of nanoseconds after reset before the long mode is written. A case that trains in short mode, or writes it, cannot be read on such a set.

Both dies take their slice supply from the shared package plane through their own bumps, with the decap between each die's rails. In long mode a lane's far termination carries half of the current that the driver's data side pulls from the pad, 0 to 4 mA. It flows from the plane through the receiving die's VDD bumps, the termination and the channel into the driver's tail, and leaves the sending die through its bumps back to the plane, while the sending die's VDD bumps carry that much less. The two dies' currents therefore sum to a constant, but every edge of this current passes the bump inductance of both dies, the sending die's as its pad switches and the receiving die's a channel delay later. The current enters and leaves each die through its pad and its bumps rather than between its rails, so the decap cannot hold the rails against it, and the sending rail moves against the receiving rail in short spikes at the edges of both pads. The forwarded clock lane's current moves the rails in the same way on every clk8 edge.

The bench takes both movements from the model's long step run, in which one data lane switches on a seventeenth of both dies' bumps and decap and the forwarded clock lane draws a seventeenth of its supply current from them (the model manual, Supply). ``model/tb_params.py`` writes the sending rail against the receiving rail after one bit as the rail pulse r (``long_rail_pulse_v``, the mean of the rising and falling steps, on the grid of p), and the part of it that repeats with the clocks as R (``long_rail_ripple_v``, one clk8 period from a rising sending clk8 edge). The network is linear and a lane's seventeenth of it is that lane's share of the whole, so with N₁(m) of the 17 lanes sending a one at sending edge m, the rail difference at a time φ after edge m (0 ≤ φ < UI) is

    ΔV(m, φ) = R(m·UI + φ) + Σ_j (N₁(m−j)/17 − ½) · r(φ + j·UI)

over the first six taps while the sending die is in long mode, and zero in short mode. R is mostly the forwarded clock lane's (the same step deck at tt without the clock lane gave 0.76 mV peak to peak for it, ngspice, 2026-12-21). The step run draws a seventeenth of that lane's current from the share, so the share carries the bounce of the slice's one clock lane once and R enters whole. It is 1.41 mV peak to peak in ``model/params/tb_tt.txt``. The taps beyond the sixth would add at most 0.6 mV at any corner, the sum of their largest values in the three sets. ΔV is computed for the step_s of the UI at which a lane samples, eight edges at a time, and kept for the other lanes that sample there. A slicer takes ΔV at the step nearest its sampling instant k·UI + D_s(c), which its clock sets whatever the skew of its data. ΔV is not scaled with the case's eye, and it blends between the two sets of a drift case with the pulses.

The bench measures ΔV at every step of the UI after each of the first 4,096 sending edges whose six taps all come from edges on which every lane sent the same bit, with at least one change among them, because the model's own figure (``rail_difference_pp_v`` in the set) takes one lane's share of the network to stand for all lanes switching with it. Each case prints the peak to peak as ``rail_difference_pp_v`` with the number of edges as ``rail_measured_edges``, and ``benches/logic.py`` prints that of repair_one_dead_lane as ``rail_difference_long_mv`` on stderr. In that case the lanes send PRBS7 in step while they train, and at tt the bench measured 29.59 mV against the model's 31.85 mV, 7% under it (``benches/logic.py``'s ``main`` with two jobs, 22 December 2026, on the parameter sets that ``make tb-params`` wrote with the clock lane drawn at its share). The residue is the mean of the two edges, which the model superposes apart, and the narrowest spikes sampled on the grid of step_s.

The drift case blends two parameter sets linearly from a start time over a duration, every 25 ns: tables, pulses, crosstalk and the zeros level all move together.

Cases
-----

A case is a text file of ``key value`` lines, with ``expect`` lines for its checks. ``params`` names a committed set (tt, ss, ff) or a file. Table cases scale the typical sampling and line delay tables about their first code to the given span, or replace them by linear ones. The 17 skews of the eye phase cases are 7n mod 17 seventeenths of a UI, so the eye phases cover a UI. The mode is short unless the case writes long mode, which is written 50 ns after reset and makes the logic retrain. Eye height and centre are set by scaling the pulse and crosstalk and shifting the level, computed from the model's eye of the trained mode.

=============================== =========================================================== ===========================================
case                            set-up                                                      checks
=============================== =========================================================== ===========================================
deskew_table_1p0_ui … 4p0_ui    tables of 1.0, 1.1, 1.5, 2.0, 2.5, 3.0 and 4.0 UI, eye      active, every lane within 0.1 UI of an eye
                                phases over a UI, short mode                                centre and at the centre nearest the middle,
                                                                                            no dead lane, payload
word_skew_bits                  lanes 1, 15 and 17 bits apart, some with a part of a UI     active, eye centres, payload word by word
clock_missing                   no forwarded clock                                          failed, no_clock, in clock detect
mode_changes                    long from reset, short at 12 µs, long at 26 µs              three activations, each within 15 µs,
                                                                                            mode register, payload
repair_one_dead_lane            lane 5 dead, long mode; its trace is plotted                active, lane 5 repaired, spare in use,
                                                                                            eye centres, payload of all 16 lanes
closed_spare                    spare dead                                                  active, no_spare, no repair, payload
two_dead_lanes                  lanes 3 and 9 dead                                          failed, two_dead, in repair
dead_lane_closed_spare          lane 7 and the spare dead                                   failed, spare_dead, in repair
timeout_reset                   echo stuck at 0 from the start                              failed, timeout, in reset
timeout_coarse_trim             echo stuck at 0 at 1.5 µs                                   failed, timeout, in coarse trim
timeout_deskew                  echo stuck at 0 at 4.0 µs                                   failed, timeout, in deskew
timeout_fine_trim               echo stuck at 0 at 5.2 µs                                   failed, timeout, in fine trim
timeout_word_align              request to the sending die held from 5.2 µs                 failed, timeout, in word align
timeout_repair                  lane 11 dead, request held from 7.6 µs                      failed, timeout, in repair
timeout_active                  request held from 9 µs, so the recentring slot never opens  failed, timeout, in active
clock_lost_active               forwarded clock stops at 9 µs                               failed, clock_lost, in active, payload,
                                                                                            no valid word after the stop differs from
                                                                                            the word sent
calibration_impossible          every eye 0.5 mV high, against the slicer's noise           failed, no_eye, in coarse trim
threshold_{plus,minus}_24p5_    eye centre 24.5 mV below or above the untrimmed tap, eye    active, trim within 5 mV of the lanes'
eye_{40,80}                     of 40 or 80 mV, long mode                                   centre, no dead lane, eye centres, payload
drift_ff_to_ss                  trained on the ff set, then drifting to the ss set from 9   one activation, at least one move of a clock
                                to 33 µs, recentring every 256 cycles, eye phases over a UI period, payload with no error
drift_ss_to_ff                  the same, trained on the ss set and drifting to the ff set  the same
register_out_of_range           mode 2, interval 10, control 8 and interval 65536 refused;  four refusals, sticky flag, mode and
                                interval 1000 taken                                         interval read back
=============================== =========================================================== ===========================================

The state times of the time-out cases (coarse trim from 0.4 µs, deskew from 3.45 µs, fine trim from 4.9 µs, word align from 7.65 µs, repair near 7.72 µs and active from 7.77 µs at tt in long mode, from the training trace of repair_one_dead_lane, sampled every 50 ns) follow the logic's own timing. The restructured receiving logic trains about 0.1 µs longer than before, so timeout_repair now holds the sideband from 7.7 µs instead of 7.6 µs; held from 7.6 µs the time-out fell in word align, from 7.70 and 7.73 µs it falls in repair, and from 7.76 µs training had already ended. A change in the logic's dwell or sweep can move a planted fault into another state, and the case then fails on its failed_state check.

Checks
------

The eye centre of a case is computed in Python from the same pulse and crosstalk, scaled as the case sets them: the PRBS7 eye with both neighbours sending the same pattern in step, the worst of zero, one and two neighbours, over 256 phases of a UI. It is measured as the lane bench measures its eye, 0.5 UI wide. The opening at each phase is the worst over a window of 0.5 UI about it, the centre is the middle of the window with the tallest opening, the height is that opening, and the middle level is halfway between the window's lowest one and highest zero. A lane's chosen sampling instant is D_s(c) − skew(n), and the check takes its distance to the nearest eye centre modulo one UI. The second eye check takes the eye centre nearest the chosen instant and compares its distance from the middle of the line with that of the centre nearest the middle, among centres whose open phases lie inside the line. Lanes that the case makes dead, or that the logic declares dead, are left out.

The trim check compares the ladder tap of the chosen trim code with the middle of the working lanes' centres, each being the eye's centre level less the lane's offset.

Status, repair and dead lanes are read from the register dump at the end of the case (status at address 3: state, failed cause, failed state; repair at 4; dead lanes at 6). A mode change counts as trained when an activation follows the write within the limit, and a case ends when it has settled: 0.2 to 2 µs after a failure, or after an activation that follows its last planned event.

A move of a clock period is a change of a lane's code by 24 codes or more after the first activation, which is a clock period on any table up to 4 UI, while the probes of a recentring slot move by 6 and 12 codes. A move and the reverse move net to nothing, and the drift cases count the moves that are kept.

In a case that stops the forwarded clock, every valid payload word from the stop on is also compared whole with the word sent at the payload latency (``stopped_errors``). Only the words already in the FIFOs can still be valid then, and a case that stops no clock fails this check.

Figures
-------

====================== ====== ================================================================================
figure                 unit   meaning
====================== ====== ================================================================================
failures               checks failed checks over all cases; a case whose simulation fails counts every check
cases                         cases run
reset_unknown_outputs  bits   output bits that are x or z while reset is held or in the 200 cycles after its
                              release, the lanes' inputs unknown: both tops with the lane clocks running, and a
                              second rx_logic whose lane clocks never toggle
train_repair_us        µs     repair_one_dead_lane: reset release to active, simulated time
case_NAME_failures     checks failed checks of one case
====================== ====== ================================================================================

The bench also prints each missed check with what was seen, and each case's run time. It exits with an error when a build or a simulation fails, a case or a parameter file cannot be read, a log has no complete results, or the reset test or the repair case gave no figure. The training trace of repair_one_dead_lane (state, trim code, lane 4's deskew code and the PRBS7 errors that the bench counts in that lane's sampled bits each 50 ns while training) is written to ``training_trace.png`` in the run folder.

Training for the lane bench
---------------------------

``tb/logic.py`` offers ``train(params_path, folder, mode="long", lanes_alike=True)``, which builds the bench in the folder (or reuses a build newer than every source), trains the logic on one parameter set with all lanes alike (no skew, no offsets) and returns the 17 deskew codes, the trim code, the final state, the failed cause (0 when none) and the training time in microseconds from reset release to the last activation or the failure. Any failure to build, run or parse raises ValueError.

Not modelled
------------

- The code is taken once a clk2 cycle, so a merge or a gap falls on a group boundary.
- The slicer adds the whole rail difference to its input, while its pulse p, from the same step run, already carries the lane's own share of both rails as the pad against the receiving rail sees it. That share is far smaller than the rail difference. In the model's long step deck at tt without the clock lane, ideal rails in place of the bumps moved p by at most 1.5 mV (ngspice, 2026-12-21), while r peaks at −8.4 and 11.0 mV. The bench's slicers therefore see more of the supply than the transistor lane does, mostly near the eye's edges, where the spikes fall.
- In short mode the bench carries no rail difference, although the pads' edges still pass the bumps.
- Crosstalk comes from the two neighbouring lanes launched at the same edge, through the first eight taps, and at the victim's skew.
- The clock jitter enters as voltage noise through the pulse's slope at its main cursor. Duty-cycle error and the deskew line's own jitter are not modelled.
- The pulse is cut at 16 UI after the first tap.

Results
-------

The last whole run of the bench (``benches/logic.py``'s ``main`` with two jobs on commit 6edcbdb, 22 December 2026, recorded in ``runs/logic.txt``) took 1,569 s of wall time on a shared machine; its cases' own run times add up to 3,094 s. It printed failures = 0, cases = 30, reset_unknown_outputs = 0 and train_repair_us = 7.751, and the rail figure given under the package supply. Every case's checks passed (each ``case_<name>_failures`` line printed 0).

=============================== ========= ====================================================================
case                            failures  outcome
=============================== ========= ====================================================================
deskew_table_1p0_ui … 4p0_ui    0         active after 10.60 to 10.84 µs; worst lane 0.063, 0.067, 0.060, 0.051, 0.077, 0.052 and 0.036 UI from an eye centre; no payload error in 1,004 to 1,011 words each
word_skew_bits                  0         active after 7.83 µs, 1,504 words with no error, worst lane 0.025 UI
clock_missing                   0         failed with no_clock in clock detect at 8.21 µs
mode_changes                    0         active 7.93 µs after reset (7.88 after the first mode write), 10.87 µs after the write to short mode and 7.95 µs after the write back to long mode, 8,146 words with no error
repair_one_dead_lane            0         active after 7.75 µs with lane 5 on the spare, 2,010 words with no error, worst lane 0.026 UI
closed_spare                    0         active with no_spare and lane 16 dead, 1,504 words with no error
two_dead_lanes                  0         failed with two_dead in repair
dead_lane_closed_spare          0         failed with spare_dead in repair
timeout_reset … timeout_active  0         each failed with timeout in its own state, after reset's release: reset 0.51, coarse trim 8.56, deskew 5.46, fine trim 13.06, word alignment 8.63, repair 8.25 and active 12.89 µs
clock_lost_active               0         failed with clock_lost in active; 1,216 payload words with no error, and none of the 6 words marked valid after the clock stopped differs from the words sent
calibration_impossible          0         failed with no_eye in coarse trim at 3.41 µs
threshold_plus_24p5_eye_40, 80  0         trim 25 and 24 against a centre of 124.5 mV, worst lane 0.026 UI, no lane dead
threshold_minus_24p5_eye_40, 80 0         trim 16 and 15 against a centre of 75.5 mV, worst lane 0.049 and 0.026 UI, no lane dead
drift_ff_to_ss                  0         3 moves of a clock period, all kept and made after the first activation, 15,477 words with no error
drift_ss_to_ff                  0         2 moves of a clock period, both kept, 15,125 words with no error
register_out_of_range           0         four refusals, sticky flag set, mode and interval read back unchanged and 1000
=============================== ========= ====================================================================

In the bench's line a move down by a clock period merges two output edges and leaves the sampled stream whole, while a move up leaves two bits unsampled. This rule is checked on its own in ``tests/test_logic_bench.py`` with ``tb/hop_check.sv``: between codes 60 and 4 of the typical table (2.01 UI apart) a move down merges two edges with no break in the sampled PRBS7, and a move up skips two bits.
