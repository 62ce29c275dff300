Lane bench
==========

The lane bench (``benches/lane.py``, bench ``lane`` of ``signoff/slice.toml``) carries PRBS7 through one whole data lane and its forwarded clock lane at one corner, with every block of both lanes as transistors. signoff runs it at each locked corner with ``wire`` at 1 and at 2, and hands it the corner header and the cells' netlists.

Circuit
-------

The data lane is ``mux8to2``, ``cml_mux``, ``cml_driver`` and ``pad``, the 20 mm coupled channel, then ``pad``, ``rx_termination``, the equaliser ``ctle`` with the pad on its ``in`` and ``reference_ladder``'s output on its ``vref``, two ``strongarm`` slicers on the equaliser's outputs (``outp`` on each slicer's ``in``, ``outn`` on its ``vref``) and ``demux2to8``. The equaliser draws its 25 µA bias (over the receiving die's spread) and its supply from the data lane's receiving rail. Each output of ``demux2to8`` carries 1 fF and its ``clk2`` output 4 fF, as the inputs of ``des8to16``. The clock lane (``decks/clock_path.py``) is a ``cml_mux`` with its inputs tied high and low, its own ``cml_driver`` and ``pad``, the uncoupled 20 mm clock line, ``pad``, ``rx_termination`` and ``clock_receiver``, which drives four half-spines of ``clock_spine``. Every tap of the spines carries a copy of the deskew line's input stage, and the lane under test has its own ``deskew_line`` at the ninth tap of the east spine.

Each die is fed from the shared plane through a seventeenth of its bumps and decap (``channel/package.sp`` and ``decap``), and the receiving plane sits ``rx_rail_offset`` from the sending one. The clock lane and the other lanes' input stages on the spines run from copies of those rails and draw a seventeenth of their current from them, because the slice has one clock lane for its 17 lanes (the model manual, Supply). The sending die's 8, 4 and 2 GHz clocks are rail-to-rail pulses with 15 ps edges behind 200 Ω, and the bias currents are ideal sources of their nominal value divided by ``res_spread``. The two aggressors are PRBS7 sources with other seeds behind 50 Ω, at the long-mode pad levels of the victim, with 15 ps edges launched on the victim's own bit boundaries, and are terminated at the far end like the victim.

The dividers and latches of the lane have no single operating point, so the transient starts from initial conditions. The rails, bump nodes, decap plates, pads, reference, clock receiver's averaging node and every capacitor node of both channels start at their working levels. The equaliser's outputs start 0.2 V below the receiving rail and its bias node at 0.43 V. The ctle bench's output common mode with the pad at ``vref`` (the Receive equaliser manual, Figures) lies 0.198 V (tt), 0.191 V (ss) and 0.201 V (ff) below the rail, and an ngspice operating point of the cell alone at each corner, with the pad at ``vref`` and the bias over the corner's spread (schematic), puts its bias node at 0.435, 0.431 and 0.431 V. Integration is gear.

Peaking code
------------

The lane runs the equaliser at the long mode's peaking code after reset, the value of ``PEAK_LONG_RESET`` in the register block (``rtl/slice_regs.sv``), which ``decks/peaking.py`` reads. Its two peak pins are tied to the receiving rail or ground, and the bench prints the code as ``peak_code``. A register source from which the value cannot be read stops the bench. The code is chosen once on the model at ss and held at every corner (``runs/ctle_code_choice.txt``), so the lane runs no other code.

Logic
-----

The transistor deck holds no XSPICE device. Any XSPICE device (a d_cosim instance or a bridge) makes ngspice cut ``trtol`` from 7 to 1, and the first lane deck, which ran the logic in d_cosim, cost about 5 CPU seconds a simulated bit. The logic therefore runs in Icarus before and after the deck (``benches/lane_logic/``).

Before the deck, ``prbs_gen`` and ``ser16to8`` run on the sending die's word clock and ``clk2``, whose rising edges are placed where the bench's clock sources cross mid-rail, 8.5 ps after each period starts (half the 15 ps edge and the 1 ps of the former bridge). ``ser16to8`` launches each group of eight bits on a falling edge of ``clk2``. The group is logged at the next rising edge and enters ``mux8to2`` through a PWL source behind 1 kΩ that ramps over 15 ps from 1 ps after that edge, so the bits arrive 251 ps after their launch. That lies inside the 150 to 310 ps that the logic's clock tree and output stage take at the flow's fast and slow corners (the flow manual, tx_logic), and ``mux8to2`` latches the group at the following falling edge. The PWL times are those at which the bridges of the former co-simulated deck gave the bits of a rising-edge output stage, and the two agreed within 12 mV at every sample of a 6 ns run without transistors; that comparison was not repeated after the output stage moved to the falling edge.

After the deck, the outputs ``rxd0`` to ``rxd7`` of ``demux2to8`` are read at every rising edge of the lane's own ``clk2`` (``rclk2``), at half the receiving rail. A bit whose output crosses half the rail within 10 ps either side of the edge is marked unstable. ``des8to16`` then runs on the bits read, with ``rclk2`` at the edges found and the receiving die's word clock at its own phase (377.5 ps after each period starts). Two more copies of ``des8to16`` carry each bit's unstable mark and whether it was read after 4 ns, so every word that leaves the FIFO has both flags beside it. The clocks run on for 5 ns after the last edge so that the FIFO empties.

Deskew and trim codes
---------------------

The lane runs at the codes that the real logic finds when it trains on the model of the lane's own corner. The model first characterises the corner: the long mode's edge responses through the channel with the equaliser at the lane's peaking code, and the equaliser's own steps (``model/characterise.py``), the slicer's offset, noise and aperture (``model/slicer.py``), the reference ladder's 41 taps (``model/ladder.py``) and the clock timing (``model/clock_timing.py``). ``model/tb_params.py`` writes these as the parameter set of the real-number models (the testbench manual, section on the parameter set), and ``train`` of ``tb/logic.py`` runs ``tx_logic`` and ``rx_logic`` in Icarus on them, with all 17 lanes alike and no skew, from reset until the logic is active. The bench prints lane 0's deskew code (``deskew_code``), the slice's trim code (``trim_code``), the spread of the 17 lanes' codes and the training time, and sets both codes in the transistor deck, the trim code as the six trim inputs of ``reference_ladder`` tied to the receiving rail or ground. A training that does not end active stops the bench.

The clock timing is characterised as follows. The clock lane alone is run for 5 ns with the lane's real loads at code 0, and from 3.75 ns on the bench measures the phase of the rising edge of ``clkout`` after the last crossing of the receiving clock pad through its mean. Both lanes leave the same mux and driver and cross the same length of line, so the data changes where the clock pad crosses. The spine's output from 3.75 ns on (1.25 ns, ten clock periods) is then replayed three times over into deskew lines at codes 0, 16, 32, 48 and 63, read at their last three rising edges, and the delays of the other codes are interpolated. At ss with wire = 2 a line at code 63 has not reached a steady edge within one replayed piece, which is why the piece is repeated. The model's times count modulo one UI from the sending ``clk8`` source's mid-rail crossings, so the testbench's sampling delays carry no whole number of UIs of latency, which the logic's word alignment takes up.

With the 18-stage line at tt, five codes on a 1.25 ns replay gave the delays of nine codes (0, 8 to 56 and 63, on a 2 ns replay) within 0.3 ps, against a step of 1.7 ps a code. With the 26-stage line at ss (2.6 ps a code), three codes (0, 32 and 63) would miss codes 16 and 48 by up to 1.4 ps, and a 1.0 ns replay would move code 63 by 1.2 ps, so five codes and 1.25 ns are kept.

Sampling instant
----------------

Because the eye height is taken at the best phase, it cannot show a model whose sampling instant is wrong. The bench therefore compares, at its code, where each slicer samples on transistors with where the model says it samples, both measured from the eye's centre.

On transistors, the sampling instant of the even slicer is the rising edge of ``clkout`` through half the receiving rail plus the slicer's aperture centre, and that of the odd slicer the same on ``clkoutb``. Its offset from the centre of the lane's own eye at the slicer input (``outp`` − ``outn``) is wrapped to ±0.5 UI and taken as the circular median over the clock edges from 4 ns on (``sampling_offset_even_ui``, ``sampling_offset_odd_ui``).

The model predicts the same offsets without the lane deck. All its times count, modulo one UI, from the mid-rail crossings of the sending ``clk8`` source. The clock path run at code 0 gives the rising edges of ``clkout`` and ``clkoutb``, and the deskew table adds the line's extra delay at the lane's code, read on ``clkout`` and taken for ``clkoutb`` as well. The data side is the long-mode step run, which places the sending pad's edge after ``clk8``, and the eye of the long-mode link at the equaliser's output on the model's own PRBS7 patterns with the aggressors on the victim's clock, found by the same eye search as on the lane. The aperture centre (1.4 ps, the slicer bench's figure at tt) is added on both sides, so it drops out of the comparison. The prediction assumes that the clock path's timing after 3.75 ns of settling holds over the lane's 22 ns.

``sampling_instant_error_ui`` is the larger of the even and odd slicers' differences between the two, and the own row ``sampling_instant`` holds it within 0.1 UI at every corner and both wire loads.

Figures
-------

The lane deck runs 22 ns (352 bits). The logic is held in reset for the first nanosecond, and every figure is taken from 4 ns on, so 288 bits are read and at least 254 of them compared.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``errors``, ``bits``
     - Bits read at ``rclk2`` edges from 4 ns on are compared, after ``des8to16``, with the words that ``ser16to8`` took, at the latency that gives the fewest errors. A bit that differs or is marked unstable counts as one error. At least 254 bits must be compared.
   * - ``eye_height_mv``
     - Eye at the slicer input, the equaliser's ``outp`` − ``outn``, from 4 ns to the end, 0.5 UI wide, every sample counted on its own bit, at the bit alignment that opens it most.
   * - ``eye_pad_mv``
     - Eye at the receiving pad, measured the same way at its own alignment (reported).
   * - ``peak_code``
     - Peaking code of the equaliser, the long mode's reset value (reported).
   * - ``energy_pj``
     - Energy delivered from 4 ns to the end into both dies' data-lane blocks (termination and reference included) and a sixteenth of both dies' clock-lane blocks, divided by the data bits in that time. The sending die's clock sources, the bit sources and the other lanes' deskew input stages are not counted.
   * - ``rail_ripple_mv``
     - Worst peak-to-peak of vdd minus vss of either die from 4 ns to the end.
   * - ``model_eye_height_mv``, ``model_eye_error_pct``
     - Long-mode eye of the model at the equaliser's output (``model.lane_model.long_eye_height`` on the link that ``long_model`` gives at the lane's peaking code, ``link_of(..., code=...)``, which characterises the corner's blocks in the run folder's ``model`` folder once for the eye and the sampling instant) on the bits that ``ser16to8`` sent and the aggressors' bits, with the aggressors' lead read from the sending pad, and its error against ``eye_height_mv`` in percent of it. The victim's bits that reach the slicer before 4 ns are left out of the model's eye.
   * - ``sampling_instant_error_ui``
     - Larger of the even and odd slicers' differences between the transistor sampling offset and the model's prediction (``sampling_offset_ui`` and ``model_sampling_offset_ui`` are the pair of the worse slicer), in UI.
   * - ``cpu_s_per_bit``
     - CPU time of the lane deck's ngspice run (``getrusage`` of the child), divided by the 352 bits that the deck simulates.

The bench also prints the chosen code, its sampling phase, the deskew range that it measured, the latency, the number of unstable bits and the CPU minutes of the whole bench (``bench_cpu_min``). It writes ``eye.png`` in its run folder, the slicer input with the peaking code in its title. It exits non-zero when any simulation stops early or reports an error, when ``des8to16`` flags a FIFO error, or when a file, an output, a clock edge or a figure is missing.

The bits are those simulated and compared, and prove no low error rate, because ngspice's devices are noiseless in a transient run.

Results
-------

The figures below are from the clean-clone CI run of 3e76541 recorded in ``runs/ci.txt`` (``signoff run signoff/slice.toml``, schematic netlists), with the equaliser at the long mode's code 3, and the printed figures of each run are kept in ``runs/lane_tt.txt``, ``runs/lane_ss.txt`` and ``runs/lane_ff.txt``. The eye is the one at the slicer input (``outp`` − ``outn``) and the pad eye is reported beside it. Every run gave 0 errors. The codes are the deskew and trim codes that the logic found on the model. The sampling instant misses its 0.1 UI row at tt with wire = 2 and at ff with wire = 1 (``signoff/pending``), and the lane deck's CPU time misses its budget at every point.

The eyes hold for the bench's aggressor seeds 0x35 and 0x5a. Other aggressor data give a lower eye at tt and ff, below 40 mV at ff, because code 3 peaks more there than at ss and lifts the far-end crosstalk that lands on the victim's worst bits (schematic runs outside CI, not recorded in ``runs/``).

.. list-table::
   :header-rows: 1

   * - corner
     - wire
     - codes
     - errors in bits
     - eye (mV)
     - pad eye (mV)
     - energy (pJ)
     - ripple (mV)
     - model error (%)
     - sampling instant error (UI)
     - CPU s a bit
     - bench CPU min
   * - tt
     - 1
     - 22, 17
     - 0 in 288
     - 61.80
     - 57.08
     - 0.624
     - 11.82
     - 1.27
     - 0.0990
     - 2.236
     - 17.92
   * - tt
     - 2
     - 29, 17
     - 0 in 288
     - 62.11
     - 57.04
     - 0.633
     - 11.82
     - 1.75
     - 0.1061
     - 2.195
     - 17.66
   * - ss
     - 1
     - 28, 17
     - 0 in 272
     - 56.71
     - 51.35
     - 0.498
     - 11.38
     - 9.92
     - 0.0948
     - 2.045
     - 16.60
   * - ss
     - 2
     - 24, 17
     - 0 in 272
     - 57.58
     - 51.18
     - 0.505
     - 11.38
     - 8.28
     - 0.0596
     - 2.017
     - 16.28
   * - ff
     - 1
     - 22, 18
     - 0 in 280
     - 55.94
     - 59.26
     - 0.789
     - 11.18
     - 2.82
     - 0.1028
     - 2.232
     - 18.06
   * - ff
     - 2
     - 37, 18
     - 0 in 280
     - 56.04
     - 59.31
     - 0.801
     - 11.18
     - 2.64
     - 0.0873
     - 2.258
     - 18.16

Before the equaliser (the CI run of 8bc442d, same seeds) the eye at the pad was 57.1, 57.1, 51.4, 51.1, 59.2 and 59.3 mV at the six points in the order above, and the sampling instant error 0.003 to 0.071 UI. The lane deck's CPU time a bit was 1.56 to 1.74 s in that run, where the flow bench started 24 minutes in. In this run the flow, the logic bench and the six lanes started together, and the machine's load average stood at 11 to 13 on its 8 cores while the lanes ran, so they shared it with more work.

An earlier ff run with the first reworked clock receiver stopped with gear at 0.97 ns on a too small time step (``trouble with node xbumps_rx.vdd_bump``) and passed on the trapezoidal retry that ``decks/slice_netlist.py`` makes. With the receiver's spine feeds modelled (design notes) the clock-path deck passes with gear at every corner.

Opposite resistor spreads
-------------------------

The locked corners spread the resistors of both dies alike. ``make sweep-opposite-spreads`` runs the lane with the two dies spread apart (reviews R10 and R18): at ss and at ff, the sending die's resistors 15 % high and the receiving die's 15 % low, and the reverse. Each point runs at its corner's own rails, temperature and ``cap_spread`` with ``wire`` at 1, and the logic trains on the model characterised at the same spreads, so the lane runs at the codes that training chose there.

The receiving die's spread is the parameter ``rx_res_spread``, which the target gives as ``--at rx_res_spread=VALUE`` beside ``--at res_spread=VALUE``. For a command bench, signoff accepts a parameter that no corner defines, writes it into the corner header as a ``.param`` and hands it to the bench as ``SIGNOFF_RX_RES_SPREAD``, which ``decks.slice_netlist.Corner`` reads. Without it both dies take ``res_spread``.

When the two spreads differ, every deck that the lane bench and the model's characterisation write includes a copy of the cells' netlist, written in the run folder as ``cells_split.spice``. In it the subcircuits of the receiving die's cells (``rx_termination``, ``reference_ladder``, ``clock_receiver``, ``clock_spine``, ``deskew_line``, ``strongarm``, ``demux2to8`` and ``ctle``, with every subcircuit that they place) read ``rx_res_spread``, and ``decap_rx``, a copy of ``decap`` on ``rx_res_spread``, is placed on the receiving die's supply. The sending die's cells (``mux8to2``, ``cml_mux``, ``cml_driver``) and its decap keep ``res_spread``, and ``pad`` holds no resistor. Each bias current is its nominal value over the spread of its own die. The aggressors' far-end terminations in the lane deck and the far-end terminations of the model's passive channel runs take the receiving spread. The copy is refused when a subcircuit that reads ``res_spread`` serves cells of both dies or of neither, or when a cell of both dies other than ``decap`` reads it. With equal spreads no copy is written and every deck is the same, byte for byte, as without the parameter.

The record ``runs/opposite_spreads.txt`` holds every point, and every point passed the lane rows with 0 errors. It was made before the equaliser was placed, so its eyes and centres are those at the receiving pad. The ss points were run by ``make sweep-opposite-spreads`` on commit dc92bea on 2026-12-22. Its ff points stopped, because a change that put the lane deck on KLU had been made while the target ran (design notes), and they were run again with the target's own commands on commit 8bc442d, which took KLU out again; the lane deck of all four points is the same, and the record was written by ``benches/opposite_spreads.py`` from the four run folders. The eye's centre is the middle of the lowest one and the highest zero over the eye's 0.5 UI window at the receiving pad, the tap is the model's ladder figure at the trim code that training chose, and the reference in the lane is the mean of the rail less ``vref`` over the same window. Behind the equaliser, ``benches/opposite_spreads.py`` records beside these the peaking code, ``eye_pad_mv`` and the centre of the eye at the slicer input (``outp`` − ``outn``, which the slicers decide at 0 V), each eye at its own alignment and centre phase, and reads each run's waveforms by the lane's own list of saved vectors. Those columns will be filled by the next run of the target.

.. list-table::
   :header-rows: 1

   * - corner
     - sending spread
     - receiving spread
     - errors in bits
     - eye (mV)
     - deskew code
     - trim code
     - tap below the rail (mV)
     - reference in the lane below the rail (mV)
     - eye centre below the rail (mV)
   * - ss
     - 1.15
     - 0.85
     - 0 in 272
     - 47.21
     - 28
     - 15
     - 74.1
     - 74.6
     - 80.8
   * - ss
     - 0.85
     - 1.15
     - 0 in 288
     - 55.00
     - 28
     - 18
     - 89.4
     - 89.8
     - 94.9
   * - ff
     - 1.15
     - 0.85
     - 0 in 280
     - 51.97
     - 22
     - 16
     - 80.5
     - 80.4
     - 87.0
   * - ff
     - 0.85
     - 1.15
     - 0 in 280
     - 67.30
     - 21
     - 20
     - 101.1
     - 100.6
     - 112.2

Training follows the centre across the spreads, from tap 15 to tap 20, and the lane's reference sits within 0.5 mV of the chosen tap now that the deck starts it there (design review, D1). The chosen tap lies within about 1.5 mV of the model's own centre, its level after a run of zeros less half its swing, but 5.1 to 11.7 mV nearer the rail than the centre of the transistor eye. In the first run of the sweep, with the reference still started at the nominal tap, the lane's ones sat 4.3 to 7.5 mV and its zeros 1.4 to 6.8 mV further below the rail than the model's after a run of four equal bits, and the cause of that difference has not been found (``model_vertical_centre`` in ``signoff/pending``). By the eye's own levels the chosen tap still lies well inside each eye, whose half height is 23.6 to 33.7 mV.

Cost
----

At tt with wire = 1, before the deskew line's and the receiver's changes and on a quieter machine, the clock-path run took about 2.5 minutes, the deskew table 1.6 minutes with its Fourier replay (8.2 minutes with the former PWL replay) and the lane deck 16.7 minutes of CPU time (2.86 CPU seconds a simulated bit), and the whole bench 21.8 CPU minutes. In the CI run of 626a6a4 that ``runs/ci.txt`` records, with the trimmed ladder and the logic's training on the model added, the whole bench took 25.5 to 29.0 CPU minutes at the six corners and wire loads, and the lane deck 3.0 to 3.5 CPU seconds a bit, so the six lane runs take about 165 CPU minutes. In the CI run of 5236152, with ``ser16to8`` launching its bits on clk2's falling edge so that they reach mux8to2 well before its latch edge, the whole bench took 13.2 to 15.1 CPU minutes and the lane deck 1.59 to 1.87 CPU seconds a bit; the model's characterisation took about half its earlier CPU time in the same run, and what made the difference was not measured. The lane deck holds 1,459 BSIM-CMG instances, the clock-path run 1,096 and the deskew table 1,520 (five deskew lines of 304). With gear and a 2 ps cap on the time step, a 4 ns piece of the deck (with the 18-stage deskew line, 1,384 instances) takes 3,051 time points (1.31 ps on average, a third of them at the cap), about 3.4 Newton iterations a point and 14 ms of device evaluation an iteration, which is 80% of its CPU time. Trapezoidal integration saved 4% of that piece (runs/attempts/lane_cpu_s_per_bit_1.txt), and without the 2 ps cap the deck stopped on a too small time step at 0.36 ns (runs/attempts/lane_cpu_s_per_bit_2.txt). The deck therefore misses the budget of 1.5 CPU seconds a simulated bit. The clock-path run and the table were first 6 ns and nine codes on a 2 ns replay, and took 9.5 CPU minutes with the 18-stage line. The co-simulated deck took 5.4 CPU seconds a bit on the same cells with the 18-stage line.

signoff gives the bench 60 minutes, and each ngspice run 35.
