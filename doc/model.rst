Real-number model of the slice
==============================

The model in ``model/`` computes the lane's eyes, energy and timing margin at one corner from short transistor and passive runs of the blocks at that corner. It reads the kit header and the cell netlists that signoff hands a command bench (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``), characterises the blocks in the run folder, and then builds the link with superposition. No result is carried from one run to the next, so every run characterises again.

Characterisation
----------------

Every deck runs ngspice with one thread and is checked for its end marker, and a run that fails stops the bench with a non-zero exit. In the clean-clone CI run that ``runs/ci.txt`` records (printed figures in runs/model_tt.txt, runs/model_ss.txt and runs/model_ff.txt) the decks of one corner took 290 to 306 CPU seconds, 57 of them the slicer's runs, against the 240 budgeted, with seven other runs on the machine. On a quieter machine and before the clock path's changes, tt took 178 CPU seconds. With the equaliser in the lane's runs and its own run, the decks took 236 CPU seconds at ss and 253 at tt with wire = 1 (22 December 2026, load average near 8), 94 and 113 of them the clock timing runs. With the slicer's runs about the equaliser's common mode, the equaliser's offset copies and its noise run, they took 214.8 CPU seconds at tt and 199.1 at ss (load average 1 to 2), 94 and 84 of them the clock timing runs, and the equaliser's operating point and noise runs take 0.1 to 3.3 CPU seconds. The same decks took 241.6 to 284.0 CPU seconds a corner at load averages near 4, so the characterisation's CPU time swings by about 30 % with the machine's load and goes over its 240 CPU seconds on a loaded machine. The transistor decks start from ``uic`` with the rails, pads, reference and channel nodes at their working levels, and with the driver's bias nodes at the operating point that the bias run gives, because the driver's 200 fF bias capacitor takes about a nanosecond to charge from zero.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - result
   * - ``ctle``
     - ctle alone on ideal rails after the step runs, one instance at each peaking code for each step, each with its own bias source and sensed rail; against vref at the ladder's nominal tap (receiving rail less 0.1 V), one ideal pad source steps 20 mV about vref and one for each mode steps between the pad's levels after zeros and after ones from that mode's step run, with 1 ps edges, up and back down
     - step of outp − outn per volt of the pad's step at each code and for each step, 1 ns long, the gain at DC, the output common mode and the supply current
   * - ``bias``
     - cml_driver alone, inputs held, operating point
     - driver bias node level
   * - ``step_long``, ``step_short``
     - cml_mux, cml_driver and pads through the mode's channel into rx_termination, reference_ladder, ctle at the mode's reset code and two strongarm slicers on its outputs, with the forwarded clock lane's cml_mux, cml_driver, clock channel and termination on its own rails (see Supply below); cml_mux inputs behind 1 kΩ with 15 ps edges (zeros, 20 UI of ones, zeros)
     - rising and falling steps of the receiving pad, of the pad against the receiving rail, of the sending rail against the receiving rail and of the equaliser's outp − outn, 1.1 ns long, and the clock lane's periodic ripple on each
   * - ``passive_long``, ``passive_short``
     - three copies of the channel with 50 Ω sources, pad capacitance and the mode's far ends; a unit step on the victim, on aggressor 1 and on aggressor 2
     - the victim's slow tail to 6 ns and each aggressor's far-end crosstalk step
   * - ``energy``
     - the whole short-mode data lane from mux8to2 to demux2to8 through the 6 mm channel, PRBS7 into mux8to2, slicer clocks from the bench
     - supply energy of each block over 8 bits, one clk2 period
   * - ``clock``
     - the short-mode forwarded clock lane: cml_mux, cml_driver, 6 mm clock channel, clock_receiver, four loaded clock_spines and the lane's deskew_line at code 32
     - supply energy of the sending clock lane, the receiving clock lane and the deskew line

The clock lane's supply current is periodic at clk8, so its ripple is folded over one clock period from two stretches of steady data (each detrended through its periods' means), taken out of the records and kept apart. The steps are timed from the rising edge's quarter-swing crossing at the sending pad. An open line in short mode holds the sending pad at half swing until its reflection returns, so the half-swing crossing is not a usable time reference. The falling edge is timed a whole number of UI later, because both edges leave on clk8.

Supply
------

Each die's rails in the transistor runs are fed from the package plane through one lane's share of its bumps and decap, a seventeenth of the 8 VDD and 8 VSS bumps (25 pH and 10 mΩ each) and of the 1 nF decap behind 0.08 Ω (``supplies`` in ``decks/slice_netlist.py``). A lane's current therefore moves its share's rails as the 17 lanes switching with it would move the whole network. The slice has one forwarded clock lane for its 17 lanes, so the clock lane does not sit on the share. It runs from its own VDD and VSS nodes on each die, which voltage-controlled sources hold at the share's rail voltages, and current-controlled sources draw a seventeenth of its supply current from the share's rails. The share's rails then carry the clock lane's bounce once, as the whole network does, at DC as well, and its signal current in long mode crosses the receiving die's VDD bumps and the sending die's VSS bumps at that weight. The clock lane in turn sees the bounce of the lanes that the share stands for. The deskew input stages that the other lanes hang on the clock spines (lane bench and clock decks) are drawn in the same way, while the lane's own deskew_line sits on the share.

With the clock lane on the share itself, as the decks had it before, its bounce counted about seventeen times (design review C2). The model's rail difference in long mode at tt was then 58.75 mV, and 30.87 mV with the clock lane left out of the step deck. With the clock lane drawn at its share it is 31.85 mV, and 23.85 mV at ss against 43.98 mV before (``signoff sim signoff/slice.toml model --corner tt --at wire=1`` and the same at ss, 22 December 2026).

Eyes
----

A bit stream is built at the receiving pad by adding one rising or falling step for each change of the victim's bits, launched one UI apart at the sending pad. The line of a 3 ns run is still settling from its initial state, and that drift ends the two records a few mV apart. Each record is therefore corrected by a ramp over its length so that both settle to one swing, because a stream of unequal steps would drift without bound. The transistor step is then carried past 1.1 ns by the passive channel's tail, scaled to the step's amplitude at the joint. The aggressors are the lane bench's: PRBS7 with seeds 0x35 and 0x5a, Thevenin sources behind 50 Ω at the victim's pad levels, 15 ps edges, their edges on the victim's launch edges. Their far-end crosstalk steps are added for each change of their source levels.

The equaliser's input is the pad against the reference, and the reference follows the receiving rail through its decoupling, so both dies' supply bounce enters the eye through the step runs. The one-lane share of the bumps and decap in those runs stands for all 17 lanes switching with the victim's data, as in the lane bench. The clock lane's ripple is added once, at the phase it had to the data's launch edges. mux8to2 is not in the step runs, so its clk2 ripple is not carried. The model prints the sending rail against the receiving rail by the same superposition (``rail_difference_long_mv``). The victim is PRBS7 from seed 0x7f, as prbs_gen sends it, over three periods. The eye is measured over the last two periods with ``model.measure.search_eye`` at 0.5 UI width, as the lane bench measures its transistor eye. A second eye sweeps each aggressor independently over eight phases of a UI and reports the smallest.

Equaliser
---------

The eyes of the rows are taken at the equaliser's differential output (outp − outn), which the slicers decide at 0 V, at each mode's peaking code as the register's reset value gives it (``decks.peaking.reset_code``). Every response that the eye adds up passes through the equaliser by convolution on the 0.5 ps grid: the victim's rising and falling steps after their passive tails have been joined, each aggressor's crosstalk step and the clock lane's ripple, the last one as a periodic signal. The input is the pad against the receiving rail, less vref at 0.1 V below the rail. The equaliser's impulse response is the sample-to-sample change of its step per volt from the ``ctle`` run, between the mode's own pad levels. The level of a run of zeros is the pad's level less vref times the gain at DC. The eye of the pad against the rail is printed beside it (``eye_height_<mode>_pad_mv``) as it was before the equaliser.

The equaliser is characterised alone with an ideal source on its input, so the pad's own edge and the equaliser's input load come from the lane's step runs, which hold the equaliser at the mode's reset code. The run takes about 3 CPU seconds. Its gain falls with the size of the step, so the link of each mode takes the step between that mode's own pad levels, and the 20 mV step gives the small-signal gain at DC and peaking that the figures print. At ss the short pad's step of 190 mV comes out 4.8 % below the small-signal gain at DC with 1.1 dB less peaking, and the long pad's step of 85 mV 3.1 % below with 0.2 dB less (``ctle_<mode>_step_dc_gain_pct`` and ``ctle_<mode>_step_peaking_db_change``, ``signoff sim signoff/slice.toml model --corner ss --at wire=1``, model on schematic netlists, 22 December 2026). The step run's own outp − outn checks the superposition in place. Averaged over a clk8 period it differs from the model's by ``ctle_lane_check_<mode>_mv`` at most, because the slicers' kickback on the equaliser's outputs follows their decisions and is not a periodic ripple. In that run the step between the pad's own levels missed the step run's output by 1.4 mV (1.9 % of its swing) in long mode and 8.6 mV (5.2 %) in short mode, where the small-signal step would have missed by 3.7 and 18.3 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``eye_height_<mode>_code<N>_mv``, ``eye_height_<mode>_code<N>_worst_phase_mv``
     - eye at the equaliser's output at code N, aggressors on the victim's clock and at their worst phase
   * - ``ctle_code_<mode>``
     - the mode's reset code, at which the rows, the bathtub and the parameters are taken
   * - ``ctle_code_<mode>_largest_worst_phase``
     - the code with the largest eye at the aggressors' worst phase in this run (a tie goes to the lower code)
   * - ``ctle_dc_gain_code<N>``, ``ctle_peaking_code<N>_db``
     - gain at DC, and gain at 8 GHz over it, from the 20 mV step
   * - ``ctle_<mode>_step_mv``, ``ctle_<mode>_step_centre_above_vref_mv``
     - the mode's step between its pad levels, and its middle against vref
   * - ``ctle_<mode>_step_dc_gain_pct``, ``ctle_<mode>_step_peaking_db_change``
     - that step's gain at DC in percent of the 20 mV step's, and its change of peaking, the worst code of each
   * - ``ctle_lane_check_<mode>_mv``, ``ctle_lane_check_<mode>_pct``
     - largest gap between the step run's outp − outn and the model's, both averaged over 2 UI, and its share of the output's swing

Against transistors
~~~~~~~~~~~~~~~~~~~

The equaliser's part of the model was checked against the lane and channel benches on the schematic netlists (22 December 2026) by passing each run's own transistor pad less vref through the model's impulse response at the run's code and measuring the result as the bench measures outp − outn.

In the lane at tt with wire = 1 and code 3 (``signoff sim signoff/slice.toml lane --corner tt --at wire=1``), the model's output from the run's own pad lines up with the transistor outp − outn within 0.5 ps, and its eye centre falls on the transistor's at the measurement's 1 ps resolution. The slicers' kickback changes the transistor eye by 2.3 mV there and does not move its centre. The model's pad link and the transistor pad also line up within 0.5 ps, and their eye centres lie 41.95 and 42.21 ps after the sending pad's quarter-swing crossing (modulo a UI). The equaliser moves the transistor eye centre 4.9 ps earlier, and the model's link at the same code 10.9 ps earlier. The model's eye centre after clk8 (``model_eye_centre_after_clk8_ps``, 168.55 ps) is therefore 5.7 ps early, and the lane's model sampling offset reads 0.11 UI where the transistor slicers sample within 0.006 UI of their eye centre. The time origin of the equaliser's step, the convolution and ``peak_delay`` are not the cause: a pure delay through the equaliser moves the model's eye centre by exactly that delay, and the equaliser applied to the transistor pad reproduces the transistor centre. The cause is the shape of the equalised eye. At code 3 its top is flat within a few millivolts over nearly 0.5 UI, so the centre of the 0.5 UI window is set by the few millivolts at its two ends. The model's superposed pad eye is 3 to 5 mV lower than the transistor pad's over the second half of the bit (53.9 against 59.0 mV), which leaves the pad's centre in place but moves the equalised centre by about 6 ps. That error comes from the superposition of two edge responses of a nonlinear driver and line, and it is not corrected here.

In short mode at ss and code 2 the channel bench measures 118.2 mV at outp − outn (runs/ctle_codes.txt) and the model 128.9 mV (runs/ctle_code_choice.txt), where the pad eyes agree (73.5 against 72.9 mV). The same channel deck with both slicer clocks held at 0 V, so that the slicers neither decide nor kick back, gives 127.8 mV, and the model's equaliser on that run's pad gives 126.2 mV. The slicers' kickback on the equaliser's outputs therefore takes 9.6 mV of the short-mode eye at ss, and the equaliser's model is within 1.6 mV of the transistor without it. The kickback is not in the model, which reads the short-mode eye about 10 mV (8 %) high at ss. Loading the equaliser's run with the two slicers' inputs, their clocks low, changed the model's eye by 0.5 mV, so the slicers' input capacitance is not the difference.

The code of each mode is chosen once, on the model at ss with wire = 1, as the code whose eye at the aggressors' worst phase is largest, and is held as the register's reset value at every corner. The figures and the choice are recorded in runs/ctle_code_choice.txt.

Slicer
------

The slicer's figures come from ``strongarm`` on ``reference_ladder`` at the corner (``model/slicer.py``), built as in the slicer bench but with each slicer on its own unity-buffered copy of the ladder's reference behind the ladder's measured output resistance and 10 pF, because slicers sharing one ladder disturb each other's thresholds through kickback, and a whole trimmed ladder for each copy would repeat its decoder many times over. The aperture is measured with nominal slicers and a step with 5 ps edges whose time is swept about the clock edge, first in 2 ps steps from −10 to +12 ps and then in 0.5 ps steps about each flip, which gives the 10 to 90 % width of the sampling window and its centre after the clock pin's mid-rail crossing to 0.5 ps.

The offset sigma is not taken from seeds. Each of the cell's 23 transistors gets a copy of the cell in which that transistor alone has its threshold shifted by twice its sigma of 10 mV/√nfin. The nominal cell and the 23 copies see a ramp of their input against the reference, in 1.5 mV steps over ±6 mV and then in 0.25 mV steps over ±1.125 mV about each coarse threshold. A device's contribution is its copy's threshold less the nominal one, halved, and the offset sigma is the root sum of squares of the 23 contributions. Applied to the slicer bench's 32 seeds, the contributions give each seed's threshold within 0.3 mV rms after a common shift. The noise is an estimate, √(4kT/(gm·T)) with γ = 1, where gm is that of one input device at its operating point and T is the measured width divided by 0.8. The slicer runs take about 35 CPU seconds of a corner's characterisation. ``model.slicer.characterise_slicer`` returns these figures for the rest of the model, and the slicer bench uses the same measurement code.

The slicers sit behind the equaliser, so the aperture runs and the input pair's operating point are taken about the equaliser's output common mode (``slicer_common_mode_measured_mv``), which an operating point of the nominal ``ctle`` with its pad at the ladder's vref gives. The offset ramps stay about the ladder's tap, because the thresholds are read against a copy of the ladder's reference. The equaliser's own offset sigma (``ctle_offset_sigma_estimated_mv``) is found as the slicer's is, from one copy of the cell for each transistor shifted by twice its sigma, each copy's pad-referred offset read from a DC sweep of ±5 mV about vref in the same operating point run. The equaliser's noise is measured, not estimated: a noise run of the nominal cell at each code, its pad at vref and its outputs loaded by the even and odd slicers with their clocks low, gives the density of outp − outn, and its power times sinc²(fT), the boxcar window T of the slicer, integrated to 1 THz gives the noise that the slicer sees. At tt with wire = 1 that is 1.83 to 1.87 mV rms over codes 0 to 3 (1.96 to 2.00 mV without the slicers' load), more than the slicer's own 1.11 mV, because the peaking that the equaliser gives the signal it gives its own noise as well.

Timing margin
-------------

The timing margin is the eye width at a bit error rate of 1e-12 in the worse mode, with the aggressors on the victim's clock. At each of 128 phases the lowest one and the highest zero are taken after an average over the slicer's window T, placed at its measured centre. A phase passes when its opening about the threshold clears the slicer offset and Q times the noise, with the threshold at the middle of the widest opening, where training trims the reference. The longest run of passing phases is then reduced by the sampling clock's deterministic jitter and by Q times its random jitter on each side. ngspice's transient is noiseless, so the noise is estimated from the slicer's operating point, the random jitter is assumed, and every term is printed. The rate is an estimate from these terms, not a count of errors.

.. list-table::
   :header-rows: 1

   * - term
     - value
     - basis
   * - Q at 1e-12
     - 7.03
     -
   * - noise at the slicer input
     - 2.18 mV rms at tt and 2.51 at ss, from the slicer's 1.11 and 1.49 mV and the equaliser's 1.87 and 2.02 mV at the reset codes
     - the slicer's estimated from its operating point, the equaliser's measured in a noise run over the slicer's window
   * - offset
     - 3σ + 2.5 mV, σ of 4.36 mV at tt and 4.45 at ss, from the slicer's 3.83 and 4.04 mV and the equaliser's 2.20 and 2.05 mV at its pad
     - root sum of squares of the measured device contributions of both cells, the equaliser's times its gain at DC, and half a 5 mV trim tap
   * - aperture average
     - 6.88 ps at tt and 7.5 at ss, 2.15 and 3.46 ps after the clock edge
     - measured width divided by 0.8, at the measured centre, about the equaliser's output common mode
   * - random jitter of the sampling clock
     - 0.5 ps rms
     - assumed, the part that the forwarded clock does not track
   * - duty-cycle error
     - 2.40 % of the 125 ps clock period at tt, 2.85 at ss, 1.58 at ff and 4.22 at ss with wire = 2 (3.00, 3.56, 1.98 and 5.27 ps)
     - characterised, the slicer clocks' duty cycle in the clock path run at code 0 moved by the deskew table's change over its codes
   * - deskew quantisation
     - 2.32 ps at tt, 2.52 at ss, 2.28 at ff and 2.57 at ss with wire = 2
     - characterised, the largest step of the deskew table

With the equaliser at each mode's reset code, the timing margin in the CI run of 3e76541 (``runs/ci.txt``) is 0.130 and 0.150 UI at tt, 0.150 and 0.121 UI at ss and −0.040 and −0.023 UI at ff with wire = 1 and 2, against the 0.3 UI stretch row, and the duty-cycle errors and steps in the table above are of that run. Before the equaliser, in the CI run of 8bc442d, it was 0.388 and 0.408 UI at tt, 0.314 and 0.285 UI at ss and 0.382 and 0.399 UI at ff. The clock-path run stops 4.5 ns after its flat start, while the clock's duty cycle settles over about 7 ns (design notes, Deskew bench reading the clock before its duty cycle settled), so the error it reads is pessimistic: at ss with wire = 2 the deskew bench's worst code gives 48.6 % where the model reads 4.22 %. Runs of the bench on 2026-12-22, before the clock lane was drawn at its share of the bumps, gave 0.357, 0.287, 0.334 and 0.287 UI at tt, ss and ff with wire = 1 and at ss with wire = 2 with the clock terms assumed (3 % and 4 ps), and 0.407, 0.311, 0.374 and 0.316 UI with them characterised. At ss the offset takes about 0.055 UI and the noise about 0.047 UI more than the earlier assumed figures did. The bathtub is taken at the equaliser's output at each mode's reset code, where the slicer's offset and noise act. It carries the equaliser's own offset sigma (Slicer), times its gain at DC, in root sum of squares with the slicer's, and the equaliser's noise at the larger of the two modes' reset codes in root sum of squares with the slicer's noise. With the slicer's figures taken about the equaliser's common mode and the equaliser's offset added, the margin was 0.302 UI at tt and 0.384 UI at ss with wire = 1. The equaliser's noise then takes the noise at the slicer input from 1.11 to 2.18 mV rms at tt and from 1.49 to 2.51 mV rms at ss, and the margin falls to 0.130 UI at tt and 0.150 UI at ss, both in long mode (0.328 and 0.359 UI of opening before the clock's jitter), so the timing margin row is missed on the schematic at both. The margin is steep in the noise there: without the slicers' load in the noise run (2.62 mV rms at ss) it read −0.030 UI at ss. The offset, noise and aperture figures in the table above are of these runs (``signoff sim signoff/slice.toml model --corner tt --at wire=1`` and the same at ss, schematic netlists, 22 December 2026).

Energy
------

``energy_short_pj`` is the short-mode energy per data bit at both ends. It sums the data lane's mux8to2, cml_mux, cml_driver (pull-up and dummy included), reference_ladder, ctle with its bias current, both strongarm slicers, demux2to8 and the lane's own deskew_line, and adds a sixteenth of the forwarded clock lane (its cml_mux and cml_driver on the sending die, its clock_receiver and four clock_spines on the receiving die). Bias currents are counted on the block's own rail. The reference ladder is counted whole for each lane, although 17 lanes share it. The input stages that the other lanes hang on the spines, and the RTL logic, are not counted.

Parameters
----------

Each run writes ``model_params.json`` into its folder: driver levels, edge and delay, pulse and crosstalk taps at the equaliser's output at UI spacing about the sampling instant, the rail difference, the block energies, the characterised slicer with what was measured and what was estimated, the clock and deskew figures with the measured duty cycles and the source of each, and the supply network. ``model/params/typical.json`` is a generated copy of the tt run with wire = 1 (``make model-params``). Its ``ctle`` entry holds, for each mode, the reset code, the gain at DC of the mode's step and of the small step and, for the logic testbench, the response of outp − outn at that code between the mode's pad levels to an input that ramps by 1 V over one ``step_s`` (UI/16, 3.91 ps), 128 samples every ``step_s`` from the start of the ramp. A testbench that joins its input's samples by straight lines then gets the equaliser's output on its own grid, with the narrow peak of the step within each interval kept.

Ladder and clock timing
-----------------------

The model also runs ``reference_ladder`` alone at the corner (``model/ladder.py``), one operating point at each trim code from 0 to 40, and reads each tap below the receiving rail.

The bathtub's duty-cycle error and deskew step come from the clock timing of ``model/clock_timing.py`` at the corner: the clock path at code 0 and the deskew table, described in the lane bench manual, which the lane bench and the bench ``tb_params`` also run. The model bench runs both shorter than the lane does. Its clock path stops 0.75 ns (six clock periods) after 3.75 ns, where the lane's reading starts, and that piece is replayed twice into the table (1.5 ns), where the lane replays 1.25 ns three times. At the lane's lengths the two runs took 131 CPU seconds at tt, 116 at ss and 101 at ss with wire = 2, which would have put the characterisation over its 240 CPU seconds at tt. At the model's lengths they took 69 to 92 CPU seconds, and the whole characterisation 179 to 213 CPU seconds a corner at tt, ss and ff (wire = 1) and at ss with wire = 2, with the shared 8-core machine at a load average of 11 to 13. Against the lane's lengths at tt, ss and ss with wire = 2, the largest step moved by 0.004 ps at most and the duty-cycle error rose by 0.14 to 0.26 %, because the clock's duty cycle is still settling towards 50 % at the end of both runs.

Each slicer samples on the rising edge of its own clock (``clkout`` for the even slicer, ``clkoutb`` for the odd one), so the duty cycle that sets the sampling instants is the share of the clock period from the even clock's rising edge to the odd one's. The clock path gives it, and ``clkout``'s own duty cycle, at code 0 over its settled part with the lane's slicers and demux as loads. The table's lines drive 4 fF each, and at ss their duty cycle at code 0 lies 1.4 % below the clock path's. The table therefore gives only the change of ``clkout``'s duty cycle from code 0 to each of its codes, read over the run's last four clock periods, and both clock path figures are moved by it, as the lane's sampling instant is moved by the table's delay. The duty-cycle error is the largest distance from 50 % of these ten figures, and ``clock_duty_error_pct`` prints it with each measured duty cycle.

The deskew step (``deskew_step_largest_ps``) is the largest step between neighbouring codes of the table, whose delays are interpolated between codes 0, 16, 32, 48 and 63, so it is the mean step of the table's steepest stretch. The deskew bench reads every code and finds single steps of up to 2.98 ps at tt and 3.11 ps at ss (``runs/deskew_tt.txt``, ``runs/deskew_ss.txt``), 0.5 to 0.7 ps more than the table's. Both figures are of nominal devices. Over 32 mismatch seeds at ss the clock_mismatch bench finds the duty cycle at the deskew line's output between 48.7 and 52.0 % (``runs/clock_mismatch_ss.txt``), which the bathtub does not include.

Testbench parameters
--------------------

``model/tb_params.py`` writes ``tb_params.txt`` in its run folder, from the lane bench at the lane's corner (long mode alone) and from the bench ``tb_params`` (both modes), which no row uses, so CI does not run it. It is the parameter set of the logic testbench's real-number models, one line a parameter (``name count value ...``) in SI units. For each mode it holds the slicer input's level below the receiving rail on a run of zeros, the pulse of one isolated bit and the crosstalk pulse of one bit on a neighbouring lane, sampled every UI/16 over 16 UI from the sending ``clk8`` edge that launches the bit. The pulse is the difference of the linear step (the mean of the rising and falling steps) and the same step one UI later. The crosstalk pulse follows from the aggressor's step per volt of its source, which moves by +50 Ω × 6 mA at the bit, by −50 Ω × 8 mA one UI later and by +50 Ω × 2 mA after two UI in long mode (4 mA and no post-cursor in short mode). The short mode's times are shifted by the 91 ps by which the short channels, data and clock alike, are faster than the long ones. The set also holds the even slicer's sampling instant after the ``clk8`` edge at each code (clock path plus table plus aperture centre, modulo one UI at code 0), the deskew line's own delay at each code (for its ``phase`` output), the 41 ladder taps, the slicer's offset sigma and noise, the assumed jitter, each die's supply network, a lane's long-mode bump current on a zero and a one, the rails' difference and vref's settling after a one-tap step (91 ns, from the ladder bench at ss, runs/reference_ladder_ss.txt). ``make tb-params`` runs the bench ``tb_params`` at tt, ss and ff with ``wire`` = 1 and copies the three sets to ``model/params/tb_tt.txt``, ``tb_ss.txt`` and ``tb_ff.txt``, which the logic bench reads.

Lane hook
---------

``model.lane_model.long_model(corner, folder, code)`` runs the long-mode decks of the corner in ``folder``, and ``model.lane_model.long_eye_height(link, victim_bits, aggressor_bits)`` returns the model's long-mode eye height in mV for the given streams on that link. With a peaking code the link is the equaliser's outp − outn at that code (the pad less vref through it), and without one it is the receiving pad against ground. It launches aggressor bit k on the same edge as victim bit k. ``model.lane_model.link_of(characterisation, mode, code=N)`` gives any mode's link at code N in the same way.
