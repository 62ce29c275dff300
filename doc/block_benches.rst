Driver, channel, equaliser, slicer, receiver and reference ladder benches
=========================================================================

Six block benches sit beside the lane bench. The driver bench holds the driver's return loss and supply current, the channel bench gives the short-mode eye, the ctle bench gives the equaliser's gain, peaking, input capacitance, offset and noise, the slicer bench gives the offset of the equaliser and slicer in series with the slicer's aperture and noise, the receiver deck carries data from the equaliser through the slicers into ``demux2to8``, and the reference ladder bench gives the trim taps, their settling and the kickback on them. All six are run by signoff at each locked corner, and every figure that they print is from schematic simulation.

Driver bench
------------

``benches/driver.sp`` is a plain deck with a post script, ``benches/driver_words.py``. ``cml_driver`` drives its ``pad`` from a seventeenth of the sending die's bumps and decap. Its inputs are PWL sources with 15 ps edges behind 100 Ω, swinging 0.3 V below the rail, and the post pair gets the same bits one UI later. The far termination (``rx_termination`` on an ideal receiving rail) sits straight on the pad in place of the line, and is switched off in short mode. A forwarded clock lane (``cml_mux`` on 1 and 0 into its own ``cml_driver``) shares the bumps, on its own current meter.

The deck runs three pairs of analyses in turn, one of each pair in each mode.

#. A transient of a repeated 10-bit pattern gives the pad levels, edges, delay, tail current, headroom and power.
#. An AC run, with the far end lifted, gives the return loss against 50 Ω up to 8 GHz and the pad capacitance at 8 GHz.
#. A transient of 17.2 ns with PRBS7 (from all ones, repeated every 127 bits) gives the supply currents and rails, written to ``driver_prbs_long.txt`` and ``driver_prbs_short.txt``.

The PRBS sources stay disconnected (1 TΩ) until the third step, so the first two see exactly the circuit that they always saw.

The post script averages each current over sixteen words of 1 ns from 1.02 ns on (1 ns of start-up, then the 7.5 ps input edge centre and the driver's delay).

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``supply_deviation_long_pct``
     - Long mode. The driver's bump current (the bump less the clock lane's own meter) plus the far termination's current, averaged over each word. The worst distance of a word from the mean of the sixteen, in % of that mean.
   * - ``supply_deviation_short_pct``
     - Short mode. The driver's bump current alone, as above.
   * - ``near_bump_deviation_long_pct``
     - Long mode. The driver's bump current alone, as above (reported).
   * - ``rail_ripple_mv``
     - Peak-to-peak of the sending die's vdd less vss over the sixteen words, worst mode. The per-mode figures are printed beside it.
   * - ``return_loss_long_db``, ``return_loss_short_db``
     - Worst return loss from 0.1 to 8 GHz in 80 points, at the operating point of the pattern's first bit (``mainp`` and ``postp`` high), a static state with the main pair's pad side off. The states with it conducting give a lower return loss at tt and ff (schematic runs outside CI, not recorded in ``runs/``).

Note that the clock lane in this bench is a whole lane on one lane's share of the bumps, where the slice has a seventeenth of one, so the ripple is an upper bound.

Channel bench
-------------

``benches/channel.py`` (bench ``channel``) is the short-mode data lane from the serialiser to the slicers: ``mux8to2``, ``cml_mux``, ``cml_driver`` with ``long`` low, ``pad``, the 6 mm coupled channel (``channel/channel_short.sp``), ``pad``, ``rx_termination`` switched off, the equaliser ``ctle`` with the unterminated receiving pad on its ``in`` and ``reference_ladder``'s output on its ``vref``, and two ``strongarm`` slicers on the equaliser's outputs (``outp`` on ``in``, ``outn`` on ``vref``). Each slicer output carries 1 fF of ``demux2to8`` input. The equaliser runs at the short mode's peaking code after reset (``PEAK_SHORT_RESET`` in ``rtl/slice_regs.sv``, read by ``decks/peaking.py``), or at the code in the environment variable ``CTLE_CODE`` when it is set, and the bench prints it as ``peak_code``. The slicer clocks are 8 GHz pulses with 15 ps edges behind 200 Ω, on opposite edges.

Both dies are fed as in the lane bench (a seventeenth of the bumps and decap each). PRBS7 from all ones enters ``mux8to2`` as eight PWL sources with 15 ps edges behind 1 kΩ, ``d0`` first on the line, each word changing 25 to 40 ps after a ``clk2`` rising edge. The two aggressors are PRBS7 with seeds 0x35 and 0x5a behind 50 Ω at the short-mode pad levels (0 and 200 mV below the sending rail), with 15 ps edges launched on the victim's own bit boundaries, and their far ends are open with 150 fF of pad each.

The bench runs twice. A 3.5 ns run with the aggressors held at their mean gives the phase of the data transitions at the sending pad and at the slicer input (the circular mean of their crossings of their own mean from 1.5 ns on). The launch phase sets the aggressors' edges and the arrival phase at the slicer input plus half a UI sets the slicers' clock edges. The second run lasts 18.75 ns with the aggressors switching. Both start from initial conditions with the rails, bump nodes, decap plates, pads, reference, the equaliser's outputs and bias node and every capacitor node of the channel near their working levels, and integrate with gear.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``eye_height_mv``
     - Eye at the slicer input, the equaliser's ``outp`` − ``outn``, from 2.5 ns to the end, 0.5 UI wide, at the bit alignment that opens it most, measured by ``model.measure.search_eye`` as in the lane bench. At least 254 bits must be covered.
   * - ``eye_pad_mv``
     - Eye at the receiving pad less ``vref`` over the same window, measured the same way (reported).
   * - ``bits``
     - Whole UIs in the eye window (260).
   * - ``slicer_errors``, ``slicer_decisions``
     - Each slicer's output read 110 ps after its clock edge and compared with the bit that the eye's alignment places at that edge (reported).
   * - ``rail_ripple_tx_mv``
     - Peak-to-peak of the sending die's vdd less vss over the eye window (reported).

Peaking codes on the channel bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-ctle-codes`` runs the channel bench at every peaking code from 0 to 3 at ss, tt and ff with ``wire`` at 1, outside CI, each run as ``CTLE_CODE=CODE signoff sim signoff/slice.toml channel -j 1 --corner CORNER --at wire=1`` in ``build/ctle_codes/CORNER_codeCODE``, at most ``CTLE_CODE_JOBS`` (3) at once. ``benches/channel.py record`` then writes ``runs/ctle_codes.txt`` from the runs' logs: each run's ``eye_height_mv``, ``eye_pad_mv``, ``slicer_errors``, signoff's verdict on ``eye_short`` and its CPU time, the short mode's reset code when the record was made, and the SHA-256 of each run's netlist of the cells. A run with a missing or garbled log is a failure, and so is every run when the runs did not all simulate one netlist. The code is not chosen from this sweep but once on the model at ss (``runs/ctle_code_choice.txt``), and the sweep shows the chosen code on transistors beside the others.

The record of 2026-12-22 (from the working tree at commit d0d0310, schematic netlists, every run on one netlist of the cells, 2570 CPU seconds in all) gave these eyes at the slicer input, every run with no slicer decision in error and every ``eye_short`` verdict met. The eye at the pad was 73.5 to 73.6 mV at ss, 99.7 to 99.9 mV at tt and 123.3 to 123.6 mV at ff whatever the code.

.. list-table::
   :header-rows: 1

   * - code
     - ss (mV)
     - tt (mV)
     - ff (mV)
   * - 0
     - 98.77
     - 122.78
     - 141.33
   * - 1
     - 101.15
     - 121.07
     - 136.12
   * - 2
     - 118.16
     - 127.75
     - 130.23
   * - 3
     - 118.17
     - 126.84
     - 129.13

Equaliser bench
---------------

``benches/ctle.py`` (bench ``ctle``) measures the equaliser alone: its gain at DC at every peaking code, its peaking at 8 GHz over DC, its input capacitance on code 3 with the Miller charge of the pad device, its output levels and supply current with the pad at ``vref``, its noise referred to the pad, and the input-referred offset of 32 mismatch copies at code 0. The Receive equaliser manual describes its decks and gives its figures at each corner. A run of ``signoff sim signoff/slice.toml ctle`` (schematic) took 2.6 CPU seconds at tt, 2.7 at ss and 7.2 to 7.7 at ff, where the operating point of the 32 copies fails gmin and source stepping and ngspice finds it by a transient.

Slicer bench
------------

``benches/slicer.py`` (bench ``slicer``) takes ``strongarm`` and ``ctle`` from the netlist that signoff hands it and writes 32 copies of each, one for each seed from 1 to 32. In each copy every transistor gets a threshold shift ``delvtrand`` drawn from a normal distribution of 10 mV/√nfin sigma, by numpy's default generator on the copy's seed, in netlist order. The equaliser's copy of seed k draws from a second stream of that seed, so that its shifts are independent of the slicer's. The nominal cells are run beside them.

The slicer sits behind the equaliser as in the lane. Each pair of seed k (the equaliser's copy and the slicer's copy) forms one series deck entry: the equaliser's ``in`` on its own ramp source behind 50 Ω with 150 fF of pad, its ``vref`` on the shared ``reference_ladder`` at its nominal tap, its ``outp`` on the slicer's ``in`` and its ``outn`` on the slicer's ``vref``. Every slicer has its own 200 Ω from one 8 GHz clock. The equaliser's peaking code is 0, because its gain at DC is that of every code (the bench prints the spread of the nominal cell's gain over the codes as ``ctle_dc_gain_code_spread_pct``). The ladder starts from its own operating point and each equaliser from the nominal cell's. The kickback of 33 slicers moves the shared reference, so every level at the pad is taken as the pad less the reference just before each clock edge, and every level at a slicer's input as ``outp`` − ``outn`` at the same instant. The input is held for 80 ps around each edge and each output is read 110 ps after it.

#. An operating point of the nominal equaliser at every code and of the 33 equaliser masters at code 0, all with the pad swept from 5 mV below ``vref`` to 5 mV above, gives each one's gain at DC, its offset referred to the pad (the pad level at which the line fitted to ``outp`` − ``outn`` crosses zero) and its output common mode.
#. A coarse ramp at the pads from 40 mV below to 40 mV above the nominal tap in 2 mV steps gives each pair's threshold to within 1 mV.
#. A fine ramp of ±2.5 mV about each pair's coarse threshold, riding on the reference's drift from the coarse run, goes up and back down in 0.25 mV steps. The threshold is the midpoint between the rising and falling flips, and their difference is the hysteresis. The same decisions give two thresholds: the combined one at the pad, and the slicer's own at its input.
#. Nominal slicers, with input and reference each behind its own 50 Ω and no pad so that the window is the slicer's own, see a step with 5 ps edges at a time swept over ±15 ps about the clock edge in 0.5 ps steps, both about the equaliser's output common mode. One set steps from 18 mV below to 2 mV above the reference and the other from 2 mV below to 18 mV above. The first wins only when it arrives within the first 10% of the slicer's sampling window and the second unless it arrives after 90% of it, so the difference of the two flip times is the 10 to 90% width of the window.
#. An operating point of the input pair and clocked tail, with the drains at the rail and the gates at the equaliser's output common mode, gives the input devices' gm.

The combined threshold of each pair should equal the equaliser's own offset plus the slicer's own offset divided by the equaliser's gain at DC. The bench prints the largest difference from that sum over the seeds as ``ctle_series_residual_worst_mv``, which shows whether the two offsets add.

A flip is the midpoint of the split between the two levels that disagrees with the fewest decisions. A slicer that does not flip in its ramp stops the bench. The decks and the reading of flips are in ``model/slicer.py``, which the model's own slicer characterisation uses as well (doc/model.rst). In this bench all 33 slicers share one ladder. With the 2 pF of the fixed-tap ladder their kickback moved every threshold by about −1.6 to −1.9 mV and gave most of the 0.16 to 0.45 mV of hysteresis that the bench printed. With the 10 pF of the trimmed ladder the nominal threshold at tt moved from −1.28 to 0.29 mV and the offset sigma from 4.78 to 4.73 mV (``runs/slicer_tt.txt``). The offset sigma is barely affected. The model gives each slicer its own copy of the reference, buffered from the one ladder and behind the ladder's output resistance and decoupling, because a whole ladder for each slicer would carry the trim decoder and switches 33 times.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``offset_worst_mv``
     - Largest magnitude of the 32 seeds' own thresholds at the slicer input, untrimmed. A threshold is ``outp`` − ``outn`` at which the decision flips, positive when ``outp`` must stand above ``outn``.
   * - ``offset_sigma_mv``
     - Sample standard deviation of the 32 own thresholds.
   * - ``ctle_offset_worst_mv``, ``ctle_offset_sigma_mv``
     - Largest magnitude and sample standard deviation of the 32 combined thresholds of the equaliser and slicer in series, at the pad against ``vref``, untrimmed (reported).
   * - ``ctle_own_offset_sigma_mv``, ``ctle_own_offset_worst_mv``
     - Sample standard deviation and largest magnitude of the 32 equaliser copies' own offsets referred to the pad, from the operating point sweep. The sigma is held at 3 mV or less.
   * - ``ctle_dc_gain``, ``ctle_common_mode_v``
     - Gain at DC and output common mode of the nominal equaliser at code 0 (reported).
   * - ``aperture_ps``
     - 10 to 90% width of the sampling window, to the 0.5 ps step of the sweep.
   * - ``aperture_centre_ps``
     - Middle of that window after the clock pin's mid-rail crossing (reported).
   * - ``noise_mv_rms``
     - An estimate, not a simulation: the integration-phase noise √(4kTγ/(gm·T)) with γ = 1, gm from the operating point and T the boxcar width of the measured window (aperture / 0.8). ngspice's devices are noiseless in a transient run, and a StrongARM has no operating point for a ``.noise`` run.

The bench also prints the nominal cells' thresholds, the means of the seeds and the worst hysteresis.

Receiver deck
-------------

``benches/receiver.sp`` (bench ``receiver``) is a plain deck of the receiving data path on an ideal receiving rail, with one current sense a block. The bench's 128-bit training pattern, 50 mV either side of a level 100 mV below the rail, drives the equaliser's ``in`` through 50 Ω and 4 fF. ``reference_ladder`` at its nominal code drives the equaliser's ``vref``. The equaliser runs at peaking code 2, the short mode's reset value, with its pins tied in the deck, and its 25 µA bias over ``res_spread`` comes from the rail. Two ``strongarm`` slicers on ``outp`` and ``outn``, clocked by 8 GHz pulses on opposite edges, feed ``demux2to8``. Three more slicers, each behind its own equaliser at the same code, see 10, 5 and 2 mV either side of the centre at their pads, alternating every clock cycle, with the same 50 Ω and 4 fF on each reference pin, so their overdrive is referred to the pad and the kickback on their inputs is the kickback that reaches a pad. The transient runs 8.25 ns from power-up with the rails and ``vref`` preset, and every figure is taken from 2 to 8 ns.

The deck prints the bit errors of ``demux2to8``'s outputs against the pattern at the best latency (``rx_errors``, ``rx_bits``, ``rx_latency_ui``), the setup and hold of the outputs about each ``clk2`` edge, ``vref`` below the rail and its kickback ripple, the kickback at the 10 mV pad, the slicers' clock-to-q on the data and at each overdrive, the smallest overdrive at the pad that every decision follows within a UI (``overdrive_min_mv``), and the power of a slicer, of ``demux2to8`` and of the equaliser (``power_uw_ctle``). Every figure is reported, and no row holds it.

Reference ladder and its bench
------------------------------

``reference_ladder`` sets the slicers' reference for the whole slice. A stacked NMOS mirror sinks four times its 20 µA bias from the bottom of a string of 40 equal resistors hung from the receiving rail, so the string carries 80 µA and its taps stand 0 to 200 mV below the rail, 5 mV apart. The bias is its nominal value over ``res_spread``, so every tap holds over resistor spread. The mirror runs about 0.7% high at tt with its output 60 mV above the diode, so each segment is 62.1 Ω in place of 62.5 Ω. The output sits at the rail less 200 mV and moves with the rail while the diode does not, which leaves tap 40 about 1.4 mV off at ss and ff.

The trim code selects one tap onto ``vref`` through two PMOS switches in series (one for tap 40). Every tap is within 200 mV of the rail, where an NMOS pass gate would be off, so every switch is an 8-fin lvt PMOS whose gate is pulled to ``vss`` when it is on and held at the rail when it is off. An off switch then has its gate at or above its source. Taps 0 to 39 fall into five groups of eight. ``trim2`` to ``trim0`` pick one tap of each group onto the group's bus, and ``trim5`` to ``trim3`` pick one bus onto ``vref``. A ninth switch connects tap 40 straight to ``vref`` for every code from 40 to 63, so those codes hold the 200 mV tap. The selects come from two inverters on each trim bit and minimum-size NAND gates, all in the cell, so the trim pins see one inverter each.

``vref`` is decoupled to the rail by 10 pF. This holds the kickback of 34 slicers clocked in step to under 1 mV peak to peak, and the output resistance of 4 to 7 kΩ then sets the settling time after a code step. A larger capacitor would lower the kickback in proportion and lengthen the settling in proportion.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``ibias``
     - 20 µA bias over ``res_spread``, pushed in from the receiving rail
   * - ``trim5`` to ``trim0``
     - trim code from the register, CMOS levels of the receiving die; tap k is k × 5 mV below the rail, code 20 is the nominal 100 mV and codes 41 to 63 hold tap 40
   * - ``vref``
     - reference to the 34 slicers of the slice
   * - ``vdd``, ``vss``
     - receiving rail and ground

Benches that do not train instantiate the ladder at code 20 through ``trim_nodes`` in ``decks/slice_netlist.py``, which gives the six trim nodes for a code, most significant bit first.

``benches/reference_ladder.sp`` (bench ``reference_ladder``) is a plain deck. The ladder takes its bias through the current sense of its own rail, and its trim pins are driven from CMOS-level sources behind 1 kΩ. Two ``strongarm`` slicers sit on ``vref``, one on each clock phase, and a current-controlled source beside each draws 16 more copies of its reference current, so the ladder carries the load of 34 slicers at the cost of two. The deck makes three kinds of runs.

#. An operating point at each code from 0 to 63, with both slicers in reset, gives the taps below the rail, the drop across the switches and the power at code 20. Two more operating points at codes 20 and 39 with 1 µA drawn from ``vref`` give its output resistance.
#. A transient from the operating point at code 20 steps through codes 39, 40, 0, 63, 31, 32, 7, 8, 19 and 20, holding each for 1.5 µs. Settling is timed from each code edge to the last time that ``vref`` stands more than 0.5 mV (a tenth of a step) from that code's operating point. The steps 39 to 40, 31 to 32, 7 to 8 and 19 to 20 are one code each, the last three with several bits changing at once. The steps 40 to 0 and 0 to 63 are 200 mV each.
#. A transient of 3 ns at code 20 clocks both slicers at 8 GHz with data 50 mV either side of the nominal reference.

The PMOS switches stop a transient on a too small time step when a long step lands on a bus crossing its tap, so a guard source sets breakpoints every 5 ps for 300 ps after each code edge. A slicer left evaluating at the operating point sits at its latch's metastable point, so both are held in reset until the clocked run.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``tap_error_max_mv``
     - Largest distance of any code's tap from k × 5 mV below the rail (k = 40 for codes above 40).
   * - ``tap_error_code20_mv``
     - Code 20's tap less 100 mV, positive when ``vref`` is further below the rail.
   * - ``step_min_mv``, ``step_max_mv``
     - Smallest and largest difference of neighbouring taps from code 0 to 40.
   * - ``monotonic``
     - 1 when every one of those 40 steps is positive, else 0.
   * - ``hold_error_mv``
     - Largest distance of codes 41 to 63 from code 40.
   * - ``switch_error_mv``
     - Largest difference between the selected tap node and ``vref`` over codes 0 to 40, from the off switches' leakage and the slicers' gate current.
   * - ``out_resistance_kohm``
     - Output resistance at ``vref``, the larger of codes 20 and 39 (reported).
   * - ``settle_step_ns``
     - Longest settling time of the four one-code steps, to the 1 ns time step of the run.
   * - ``settle_full_ns``
     - Longer settling time of the two 200 mV steps.
   * - ``settle_residual_mv``
     - Largest distance from the operating point over the last 100 ns of each code (reported, shows that 1.5 µs is enough).
   * - ``kickback_ripple_mv``
     - Peak to peak of ``vref`` over the last 2 ns of the clocked run.
   * - ``kickback_shift_mv``
     - The mean current of the 34 slicers' reference pins over the same 16 clock periods times the output resistance at code 20, positive when ``vref`` moves down. The clocked run is too short for ``vref`` to settle to its new mean.
   * - ``power_mw``
     - Rail current of the ladder and its bias at code 20, times the rail.

The model characterises the ladder in ``model/ladder.py``. One ngspice run of the cell alone takes an operating point at each code from 0 to 40 and reads ``vref`` below the receiving rail. ``benches/model.py`` writes the 41 taps into its parameter set as ``ladder.taps_below_rail_v``.

Schematic, from single runs of the bench at each corner with ``signoff sim``, recorded in ``runs/reference_ladder_tt.txt`` and the others.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``tap_error_max_mv``
     - 0.04
     - 1.35
     - 1.30
   * - ``tap_error_code20_mv``
     - 0.02
     - −0.65
     - 0.65
   * - ``step_min_mv``, ``step_max_mv``
     - 5.00, 5.00
     - 4.87, 5.00
     - 5.03, 5.03
   * - ``monotonic``
     - 1
     - 1
     - 1
   * - ``hold_error_mv``
     - 0.003
     - 0.085
     - 0.001
   * - ``switch_error_mv``
     - 0.008
     - 0.27
     - 0.002
   * - ``out_resistance_kohm``
     - 4.96
     - 6.96
     - 3.77
   * - ``settle_step_ns``
     - 98
     - 157
     - 64
   * - ``settle_full_ns``
     - 218
     - 328
     - 148
   * - ``kickback_ripple_mv``
     - 0.47
     - 0.28
     - 0.79
   * - ``kickback_shift_mv``
     - −0.22
     - −0.15
     - 0.13
   * - ``power_mw``
     - 0.070
     - 0.057
     - 0.089

At ss and code 0, with ``vref`` at the rail, the off switches of the other groups leak from ``vref`` to their lower taps at 105 °C, and that current through the two on switches sets the 0.27 mV of switch error and the short first step (4.87 mV). The slicers draw under 1 pA each at the operating point. Training must hold each code for at least ``settle_step_ns`` before it counts errors, and for ``settle_full_ns`` after a jump across the whole range.

The bench was also run once at the four crossings outside CI (``runs/reference_ladder_crossed.txt``). Every code stays monotonic, and the largest tap error is 2.40 mV with slow transistors and resistors 15% low, where the larger bias puts the diode above the mirror's output and the string carries 0.6% too little.

Results
-------

Schematic, from the clean-clone CI run of 3e76541 recorded in ``runs/ci.txt``, with the equaliser in place: the channel bench's eye is the one at the slicer input at the short mode's code 2, with the pad's beside it, and the slicer bench's offsets are those of the slicer alone, of the equaliser and slicer in series at the pad and of the equaliser alone. The driver's return loss is that of one static state, the operating point of its pattern's first bit, with the main pair's pad side off. The states with it conducting give a lower return loss at tt and ff (schematic runs outside CI, not recorded in ``runs/``). The supply-current rows are taken with the far termination on the pad in place of the channel in long mode and with the pad alone, without its line, in short mode.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - ``driver.return_loss_long_db``
     - 14.28
     - 12.25
     - 15.25
     - at least 10
   * - ``driver.return_loss_short_db``
     - 14.31
     - 12.27
     - 15.30
     - at least 10
   * - ``driver.supply_deviation_long_pct``
     - 0.76
     - 0.60
     - 0.88
     - at most 15
   * - ``driver.supply_deviation_short_pct``
     - 0.89
     - 1.17
     - 0.64
     - at most 15
   * - ``driver.near_bump_deviation_long_pct``
     - 7.01
     - 6.51
     - 7.24
     - reported
   * - ``driver.rail_ripple_mv`` (long, short)
     - 14.3, 6.3
     - 13.9, 6.5
     - 13.3, 6.0
     - reported
   * - ``channel.eye_height_mv``
     - 127.8
     - 118.2
     - 130.2
     - at least 80
   * - ``channel.eye_pad_mv``
     - 99.7
     - 73.5
     - 123.4
     - reported
   * - ``channel.rail_ripple_tx_mv``
     - 3.9
     - 3.8
     - 4.0
     - reported
   * - ``slicer.offset_worst_mv``
     - 8.83
     - 8.77
     - 8.87
     - reported
   * - ``slicer.offset_sigma_mv``
     - 4.24
     - 4.26
     - 4.24
     - reported
   * - ``slicer.ctle_offset_worst_mv``
     - 9.25
     - 9.30
     - 9.74
     - reported
   * - ``slicer.ctle_offset_sigma_mv``
     - 4.41
     - 4.64
     - 4.33
     - reported
   * - ``slicer.ctle_own_offset_sigma_mv``
     - 2.03
     - 1.90
     - 2.09
     - at most 3
   * - ``slicer.aperture_ps``
     - 5.5
     - 6.5
     - 5.0
     - reported
   * - ``slicer.aperture_centre_ps``
     - 2.15
     - 3.21
     - 1.30
     - reported
   * - ``slicer.noise_mv_rms`` (estimate)
     - 1.11
     - 1.43
     - 0.95
     - reported

Before the equaliser (the CI run of 8bc442d) the slicer's own offset sigma behind the ladder was 4.73, 4.88 and 5.07 mV and its worst 10.9, 11.1 and 12.3 mV at tt, ss and ff.


The receiver deck is not run in CI, because no row holds its figures. A single run of it at tt on 2026-12-22 (``signoff sim signoff/slice.toml receiver --corner tt``, schematic) gave 0 errors in 96 bits, a smallest overdrive of 2 mV at the pad, 0.45 mV of kickback at the 10 mV pad and 389 µW in the equaliser.

The channel bench covers 260 bits at each corner with no slicer decision in error. These bits prove no low error rate, because ngspice's devices are noiseless in a transient run.

Before the equaliser the slicers sat on the pad, and the short-mode eye missed its 80 mV row at ss: 68.5 mV in the bench's first runs, with a bench reference and a capacitor in place of ``reference_ladder`` and ``rx_termination``, 67.2 mV with the cells and the resized slicer, and 73.6 mV with ``cml_driver``'s short-mode replica of its pad load and the aggressors' current returned to the planes (design review, D2), which also brought the sending rail's short-mode ripple from 9.9 to 12.0 mV down to 3.8 to 4.0 mV. Runs of the first version of the bench at ss with one impairment taken away at a time gave 86.7 mV with the aggressors held at their mean, 72.2 mV with both dies on ideal rails and 68.6 mV with the slicers off the pad, so crosstalk takes 18 mV, rail bounce 4 mV and kickback nothing measurable. A least-squares fit of the quiet run at the eye centre gives a main cursor of 154 mV of the 200 mV swing (174 mV at tt, fitted with the aggressors switching) and post-cursors of 17 and 13 mV, and the 0.5 UI window takes a further 34 mV because the receiving pad rises in 23 ps (20 to 80%). The sending pad rises in 11 ps, so the line, its open end, the 57.5 Ω source at ss and the 172 fF pads set the eye, and three changes to ``cml_driver`` moved it by −2 to +0.6 mV (``runs/attempts/eye_short_1.txt`` to ``eye_short_3.txt``). The equaliser ahead of the slicers is the change that followed (the Receive equaliser manual), and with it the short-mode eye at the slicer input is 118.2 mV at ss on code 2 (the table above), with 73.5 mV at the pad.

The slicer's offset was first set mostly by the latch's 6-fin lvt NMOS pair. A run at tt with one device at a time shifted by its own sigma gave 3.7 mV at the input for each of them, against 2.0 mV for each 24-fin input device, and the 32 seeds gave 7.1 mV of sigma at tt and 10.0 mV at ff. The share of a lvt latch device's mismatch that reaches the input grows about as the square root of its fins, so more lvt fins barely help (3.0 mV a device at 24 fins). The latch pair is now 24 slvt fins with an slvt tail, which gives 1.5 to 1.6 mV a device, and the 32 seeds give 4.8, 4.9 and 5.1 mV at tt, ss and ff (``runs/slicer_tt.txt`` and the others, schematic). The input pair sets most of what is left: these 32 seeds give it alone 3.6 mV, against 2.9 mV for the population.
