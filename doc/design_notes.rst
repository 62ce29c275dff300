Design failures and their fixes
===============================

Each failure met while the first lane was built is kept here with its cause and its fix. Figures are from schematic simulation of the named bench.

Driver
------

Off side of the output pair leaking at ss
   The first cut gave a short-mode low level of 180 mV and a high level of 15 mV at ss (driver bench). The slvt output pair had only about 0.24 V of real gate swing, and with its common node at 0.24 V the off gate sat near threshold at 105 °C, so about 0.36 mA leaked. The second pre-driver stage now swings 0.4 V and the pair is larger (512 and 171 fins), which lifts the common node to 0.26 V. The leakage is now 25 µA.

Pre-driver input capacitance
   A 44-fin first stage loaded each cml_mux output with 2.37 fF at ff, over the 2 fF allowed. The stage is now 36 fins.

Serialiser
----------

cml_mux tail in triode
   With 8-fin data and clock devices the tail node sat at 80 mV and the swing was 168 mV (serializer bench). The data and clock devices are now 24-fin slvt and the tail 48 fins.

cml_mux mirror short
   A plain diode mirror left the tails 23% short at tt, because the diode sees about 0.4 V of drain voltage against about 0.1 V on the tail. The diode now sits under a one-twelfth copy of one data device and one clock switch.

Coupling from the idle pair
   A held input that changed in mid-bit coupled through the gate-drain capacitance of the deselected pair and took 25 mV from the UI centre at ff. Each held input is now retimed to change just after its pair is deselected, at the cost of two latches and 62.5 ps of latency.

Serializer bench sampling one UI late
   The first bench aligned its sampling on a measured crossing and passed a stream one UI late, which a swapped clk8 polarity exposed. It now samples at the UI centres that the design sets (the clk2 edge plus 8 UI plus 10 ps), and the same swap gives 21 errors.

Receiver
--------

Slicer hysteresis
   A NAND SR latch straight on the StrongARM outputs gave more than 10 mV of hysteresis, because both outputs dip below vdd/2 before they separate and the stored state loads the winning side. Skewed low-threshold inverters now feed a NOR latch.

demux2to8 errors at ss
   The divide-by-4 retiming flop on clk8b had half a cycle less its 36 ps clock-to-q for setup and missed at ss (24 errors in the receiver bench). A latch open while clk8 is low now moves the divider into the clk8b phase, and the flops have 2 fins on the clock-to-q path (27 ps at ss).

Reference mirror error
   The ladder's mirror ran 1.5% high because its drain sits 0.14 V above the diode. The top resistor is 1970 Ω to compensate, which leaves ±1 mV over corners.

Receive equaliser
-----------------

Gain at DC under 0 dB by too much
   The first cut of ctle (32-fin pair, 800 Ω loads, 1200 Ω of degeneration, 20-fin tails) gave a gain at DC of -1.8, -2.3 and -1.6 dB at tt, ss and ff (scratch runs of the cell on its own, schematic), so every eye lost about a fifth before it was equalised. The gain at DC tends to twice the load over the degeneration as the pair's gm rises, so the pair went to 64 fins, the loads to 745 Ω and the degeneration to 1040 Ω, which gives -0.49, -0.82 and -0.38 dB (bench ``ctle``).

Offset of the undegenerated tails
   With 20-fin tails straight on ground the tails' threshold mismatch reached the output as a current difference, and the equaliser's own offset at the pad was 3.66 mV σ at tt over the 32 seeds of the slicer bench, over its 3 mV row. The tails are now 66 fins on 400 Ω each, copied from a 6-fin diode on 4.4 kΩ, which gives 2.0 mV σ at tt.

Compression with an slvt pad device
   With the pad near the rail and outn low, an slvt input device enters triode, and a step 100 mV above vref came out 25 % short of the small-signal gain at ss. The pair is lvt (13 % short at the same step), and the model characterises the equaliser with each mode's own pad step rather than a small-signal step.

Operating point of the seed deck
   The 32 mismatch copies of the equaliser in one deck failed gmin and source stepping with the sparse solver and fell back to a transient operating point (about 45 s). The ctle bench's seed deck uses KLU, which gives the same offsets within 0.1 µV.

Noise over the plan's figure
   The equaliser's noise referred to its input is 1.9 to 2.3 mV rms over the corners (1 MHz to 80 GHz, the noise bandwidth of the slicer's 6.25 ps window) against the 1 mV that the slice architecture (Receive equaliser) sets. It is set by the output capacitance (about 4.5 fF a side) and by gm × RL, which the 0.2 V load drop fixes, so more current does not lower it; only a lower output bandwidth would, and that costs peaking. It is listed in ``signoff/pending``.

Flow stopped on the peaking port
   The first clean-clone CI run with the equaliser stopped the flow bench before placement, because rx_logic's new output ``peak`` had neither an output delay nor a false path in its constraints, and the bench refuses such a port. ``peak`` now has the 500 ps output delay on clk1_core of the other analog controls.

Channels
--------

Skin branches fitted to the complex impedance
   Fitting the R-L branches to the complex internal impedance of the line model gave an unphysical inductance at low frequency and a poor fit. The branches are fitted to the resistance alone and the network supplies the matching reactance.

Dielectric branch fitted too wide
   Fitting the R-C branch from 20 MHz to 30 GHz put its peak at 1 GHz and left it 70% low at 8 GHz. It is fitted from 1 to 20 GHz.

Incomplete coupling sets
   ngspice reported about 130 incomplete sets of K couplings for each channel instance. A zero coupling between the two aggressors is now written out.

Lane bench and co-simulation
----------------------------

No operating point for the lane
   The lane deck, the clock-path deck and the receiver bench have no DC operating point: gmin stepping, source stepping and the transient operating point all fail once demux2to8 is present, because its dividers and latches have no single stable state with the clocks stopped. The decks start the transient from initial conditions (uic) with the rails, the pads, the reference and the clock receiver's averaging node set to their working levels. The dividers start from whatever state they power up in, as they will on silicon.

Second Icarus instance refused
   libvvp runs one simulation per process, so a second d_cosim instance of Icarus in one deck stops with an error. Both dies' logic ran in one instance, ``lane_cosim``, while the lane deck held d_cosim.

Missing vvp file hangs ngspice
   d_cosim waits forever when its vvp file cannot be loaded. The co-simulation smoke test ran under a time-out, and the lane script built the file in its own run folder before ngspice started. No bench holds d_cosim now, and the smoke test and its wrappers are removed.

``=`` in a d_cosim argument
   ngspice evaluates an ``=`` inside a ``sim_args`` string as a parameter expression. The word-file plusargs used ``:`` instead.

Progress line on the figures
   In batch mode ngspice's progress line has no newline, so a figure printed after it ran onto it. Decks set ``norefvalue``.

Lane stopped on a too small time step
   With trapezoidal integration the lane deck stopped at 12.006 ns at tt and at 14.2 ns at ff with a time step of 2.5e-24 s and no recorded cause, just after a word-clock event of the co-simulation. A finer time precision in the Verilog (1 fs) stopped at exactly the same time. The lane decks integrate with gear, which passed that point.

Lane bench past its time-out in CI
   In one clean-clone run of ``.ci/run`` the tt lane had not finished after the 40 minutes that ``signoff/slice.toml`` gave it; the run before had finished in 35 beside the same benches. Its 29 ns lane deck alone takes over 30 CPU minutes on this machine. The cause of the cost is the d_cosim instance: with an XSPICE device in the deck ngspice cuts ``trtol`` from 7 to 1, and the deck then takes about 0.7 ps a time point, most of it in device evaluation. The bench then had 60 minutes and each ngspice run 50. The logic now runs in Icarus before and after the transistor deck, which holds no XSPICE device (see Lane deck cost below).

   ``set xtrtol=7`` with KLU was tried and not taken (``signoff sim signoff/slice.toml lane`` at tt and ss, schematic). It cut a 3 ns piece of the deck from 258 to 121 s, but a whole lane deck ran about 20 to 26 minutes beside three others, the eye moved by 1 to 2% (57.93 to 56.95 mV at tt with wire = 2, 48.47 to 48.00 mV at ss with wire = 1), and at tt with wire = 1 gear stopped on a too small time step at 16.2 ns, so the trapezoidal retry made that run longer than before. KLU alone saved 11%, and in the clock-path deck it refused an initial condition (``The needed element doesn't exist in the matrix``). CI still takes longer than the 30 minutes it aims at; this is listed in ``signoff/pending``.

Decap and bumps starting empty
   The first ff run of the clock path stopped after 0.12 ns on a too small time step at a bump node. From zero, the node between each bump's inductance and resistance and the decap's plate sat at 0 V against a full rail, so the start drew tens of amperes through the bump resistance. These nodes now start at their rails.

Slow start of the 20 mm line
   From zero the skin branches of the line (0.24 nH against 0.08 ohm, about 3 ns) let the pad means drift for several nanoseconds, and the clock receiver's averaging node (1 ns) lagged behind them. The lane decks start every capacitor node of both channels at the line's mean level, and the clock-path run that sets the deskew code measures from 4 ns on.

Clock receiver at ss and with doubled wire loads
   After 20 mm the forwarded clock at the receiving pad swings only about 95 mV at ss (the channel loses 7 dB at 8 GHz), not the 200 mV that the first clock receiver was sized for, and the unrepeated 1 mm spine then left the clock path late or silent at ss with wire = 2. The receiver is now a limiting CML amplifier with a 256-fin input pair and two further CML stages, and each phase reaches the lanes through two repeated half-spines (``clock_spine``). The lane and deskew benches pass at ss with wire = 2 (``runs/lane_ss.txt``, ``runs/deskew_ss.txt``).

Clock-path stages with a DC-coupled CMOS input
   Inverters DC-coupled to the CML output tripped below the middle of its swing and gave 31% duty at tt and no toggling at ss (deskew bench). The CML-to-CMOS step is AC-coupled onto a replica trip point, with a large leak so that a silent pad still gives a logic level.

Lane deck cost without XSPICE
   With the logic moved out of the deck, the lane deck still costs 3.2 to 3.9 CPU seconds a simulated bit against the 1.5 budgeted (``runs/lane_*.txt``). It holds 1459 BSIM-CMG instances (the 26-stage deskew line and four loaded half-spines among them), and about 80 % of the time goes into evaluating them. Trapezoidal integration saved 4 % and dropping the 2 ps cap on the time step stopped the deck at 0.36 ns (``runs/attempts/lane_cpu_s_per_bit_1.txt`` and ``_2.txt``). The budget is open in ``signoff/pending``.

Repeated time in a wrdata file
   In a clean-clone CI run the deskew bench at ss with wire = 1 stopped on its own check that time rises strictly. ngspice had placed two points a fraction of a femtosecond apart at a breakpoint, and wrdata prints nine digits, so both carried one time. The reader now keeps the later of two points printed with one time and still fails on time that falls (``tests/test_measure.py``).

Slow clock start in the lane
   The sending clock lane takes about 2.7 ns before ``clkout`` toggles, because the 200 fF bias capacitor in ``cml_driver`` charges from 0 V under ``uic``. The model's decks start that node at its working level, and the lane's decks could do the same to shorten both runs.

Clock path
----------

Spine lost its duty cycle at ss with wire = 2
   With 80 and 64 fin repeaters the taps swung 0.04 to 0.63 V with edges near half a period, and the spine doubled any duty error between its input and tap9 (49.6 to 46.6 %). The repeaters' output stages are now 120 and 96 fins, the taps swing 0.01 to 0.65 V and an error grows only 1.27 times.

Spine repeaters shortened the high time
   With equal p and n fins each repeater shortened the high time by 2 to 5 % at ss, because a p fin carries 0.74 of an n fin's current there (0.84 at ff). A p to n ratio of 1.25 carries the duty cycle along the spine unchanged.

Receiver first stage too slow
   A 192-fin pair on 300 µA had about unity gain at 8 GHz at ss, so the CML-to-CMOS step saw a 0.2 V swing and its replica's mismatch set the spread of the duty cycle. The pair is now 256 fins on 500 µA into 0.8 kΩ, with a third CML stage and a larger replica and inverters.

Mismatch runs started disturbed
   Under ``uic`` the devices' internal nodes take no initial condition, so at the start the rails collapse to about 0.2 V for under a picosecond. This kicked the averaged threshold by 12 to 20 mV and the duty cycle drifted for over 1.5 ns. The ``clock_mismatch`` bench starts from the saved state of a settling run and alters each seed's thresholds between slots of one ngspice run, and the averaging and AC-coupling time constants are shorter (0.2 and 0.12 ns).

Slow start of the clock line
   The 20 mm line's skin branches take about 3 ns to carry the DC current, and the pad's mean falls 30 to 60 mV meanwhile. The averaged threshold lags that drift and moves the duty cycle by about 0.7 % a millivolt. The settling run removes it for the mismatch bench; the lane and deskew decks still start with the line flat.

Clock path stopped on a too small time step at ff
   The clock-path deck stopped at ff at 0.97 and 1.48 ns with ngspice naming ``xbumps_rx.vdd_bump``. The rail current showed no step, but ``clk8`` and ``clk8b`` were kicked 26 mV past the rails within 2 ps through the output inverters' gate-drain capacitance, because those nets carried only two repeater gates and no wire. With a 0.25 ps time step the same deck passed. Each half-spine now has its 25 µm feed from the receiver modelled (10.8 ohm and 5.3 fF), and the deck passes with gear at every corner with the kit's tolerances. Slower pre-drivers also removed the stop, so the evidence for the cause is indirect.

Feed moved the duty cycle
   The feed's load on a 48-fin p driver raised the duty cycle at ss by about 3.6 %. Output inverters of 40 and 24 fins brought it back to 50.1 to 50.2 % without mismatch. The longer deskew line later moved the worst seed at ss with wire = 2 to 53.3 %, and 38-fin p devices bring it to 52.8 % (``runs/clock_mismatch_ss.txt``).

Deskew line
-----------

Range under 2 UI
   The 18-stage line gave 107 ps at tt and 103 ps at ff in a deck of the line alone. The line now has 26 stages with the same binary and thermometer loads, which gives 145 to 163 ps on the deskew bench (``runs/deskew_*.txt``).

Thermometer enables settled late
   With 26 stages the NOR and NAND gates that drive the segment enables had a fan-out of 16, and the first sweep at tt gave steps of 0.52 and 4.69 ps around codes 16 and 48, over the 4 ps row. Every enable driver is now a quarter of the buffer that it drives, and the bench waits 30 ps after each code change. The steps at tt are now 2.1 to 3.1 ps.

Last stage held by the phase splitter
   At ss with wire = 2 and above code 59 the last stage stopped crossing, so no edge reached ``clkout``. The splitter's keepers, seen through its pass gate, loaded the slow last stage. An unloaded 4-fin inverter pair now sits between the last stage and the splitter.

Duty cycle at the top codes at ss
   At ss with every load switched in, a stage's rising output took about 22 ps against 15 ps falling, and its edges took nearly half a clock period. Each node no longer settled before the next edge, so the line magnified the small duty-cycle error at its input and the uneven edges added to it: the duty cycle at ``clkout`` reached 55.3 % with wire = 1 and 62.9 % with wire = 2 at the top codes, and 61.8 % at ss with wire = 2 with code 63 held. The stage drivers are now slvt at 5 to 3 fins, which evens out and speeds up the edges, and the switched loads are slvt so that they load the falling edge as well and give back the range that the stronger drivers cost. The enable buffers and their drivers are twice as wide, because a step of 4.1 ps (codes 32 to 33 at ss with wire = 1) came from a segment enable switching on slowly. The deskew bench then gave 47.7 to 51.9 % at every corner and wire load, with the range at 140 to 155 ps and steps of 3.1 ps or less (scratch runs of each corner before the clean-clone CI run that ``runs/ci.txt`` records).

Mismatch window on the clock edges
   With the faster line, the code-0 delay fell from 363 to 312 ps at ss with wire = 2, and for two seeds the rising edges of ``clkout`` fell 1 ps outside each end of the mismatch bench's window of exactly four periods. The window then held two whole periods and the bench stopped. Each slot now runs 1.1875 ns, so the window is 4.5 periods long and always holds three whole periods.

Clock receiver hysteresis
   The 16-fin cross pair on the first stage never latched, because its loop gain was well below one, and the window of ±1.5 to ±4.5 mV came from the CMOS keepers and the leak. A cross pair on the first stage's own outputs cannot latch with a window of about 10 mV, and feedback at clock speed widened the duty-cycle spread over mismatch seeds at ss by about 30 % (53.4 % and 46.8 to 53.6 % at wire = 2, against the 47 to 53 % rows). A feedback pair on 30 µA, steered by the output phases averaged over 1 ns, now gives a window of 9 to 15 mV with the clock stopped and leaves the running clock almost untouched. The output inverters' p devices went from 38 to 36 fins to centre the duty cycle at ss again.

Clock duty cycle at the crossed corners
   Outside the locked corners the deskew line's duty cycle at its worst code fell to 44.2 % at ff with resistors and capacitors +15 % and to 46.5 % at ss and 0 °C, both with wire = 1, against 47 to 53 % (``runs/crossed/``). Those figures were the first codes only, read while the clock lane's duty cycle was still settling from the bench's flat start, and with the sweep started later every code gives 48.2 % or more at both crossings (Deskew bench reading the clock before its duty cycle settled, below).

Clock receiver window at the crossed corners
   The window with the clock stopped is the feedback pair's current against the input pair's transconductance, and both move with the passives and the temperature. At the crossings it is 5 mV at ff with passives +15 %, under the 7 mV row, and 29.5 mV at ss with passives −15 %, and at ss and 0 °C a 0.7 ns step of about 5 mV flipped ``clk8``, which then fell back, probably because the feedback, averaged over 1 ns, had not yet switched within the step (``runs/crossed/clock_receiver_*.log``). A window set by a ratio that does not move with the passives is the mend and is not built, so the case is open (``crossed_clock_hysteresis``).

Slicer
------

Slicer offset set by the latch
   The first slicer's offset sigma over 32 seeds was 7 to 10 mV, set mostly by the 6-fin lvt latch NMOS pair, whose mismatch reached the input at 3.7 mV a device. The share of a lvt latch device's mismatch that reaches the input grows about as the square root of its fins, so more lvt fins barely helped. A 24-fin slvt latch pair with an slvt tail, 12-fin latch PMOS devices and 4-fin precharge devices give 4.8, 4.9 and 5.1 mV at tt, ss and ff with no loss of speed (``runs/slicer_*.txt``, ``runs/receiver_*.txt``). The input pair sets most of what is left.

Shared reference drifting in the slicer bench
   The kickback of 33 slicers on one ladder moves ``vref`` by 7 to 10 mV, which pushed the first fine ramps off their flip points. Every level is now taken against the measured reference at each clock edge, and the fine ramp follows the drift seen in the coarse ramp.

Slicer decisions read too early
   Reading the slicer output 40 ps after its clock edge gave 65 false errors at ss, because decisions near the threshold resolve later. The output latch holds through precharge, so the bench reads 110 ps after the edge.

Aperture inflated by the pad
   With 150 fF on the slicer input the step measurement gave 18 to 21 ps, most of it the pad's RC. The aperture run drives the input and reference behind 50 Ω with no pad, which gives 4.5 to 6 ps.

Short-mode eye at ss
   Before the equaliser the channel bench gave 68.5 mV at ss against the 80 mV row. Taking one impairment away at a time gave 86.7 mV with the aggressors quiet (crosstalk takes 18 mV), 72.2 mV on ideal rails (rail bounce takes 4 mV) and 68.6 mV without the slicers on the pad. A fit of the quiet run gives a main cursor of 154 mV of the 200 mV swing and post-cursors of 17 and 13 mV, and the 0.5 UI window takes a further 34 mV because the receiving pad rises in 23 ps. Three changes to ``cml_driver`` gave 66.5 to 69.2 mV and were not taken (``runs/attempts/eye_short_1.txt`` to ``_3.txt``). The fix was a change to the architecture: the equaliser ``ctle`` between the pad and the slicers (slice architecture, Receive equaliser). At its short-mode code 2 the same bench gives 118.2 mV at ss on the equaliser's output, with 73.5 mV at the pad (``signoff sim signoff/slice.toml channel --corner ss``, schematic, and ``runs/ctle_codes.txt``).

Model
-----

Short-mode steps timed from the wrong crossing
   Steps timed from the sending pad's half-swing crossing collapsed the short-mode eye to 19.5 mV, because an open line holds that pad at half swing until the reflection returns. Steps are timed from the quarter-swing crossing, with the falling edge a whole number of UI later.

Clock deck did not toggle
   Under ``uic`` the new block rails started at 0 V and kicked the clock receiver's averaging node to 1.28 V. Every sensed rail now has an initial condition.

Driver bias start-up in the model
   The driver's 200 fF bias took about 1 ns to charge, and an operating point of the whole deck fails because of the latches. A separate run of the driver alone sets the bias node's initial condition.

Drift in the superposition
   Unequal settled rise and fall steps made the superposed eye drift. A ramp correction over the transistor record removes it; the same ramp applied over the extended record was wrong (44 mV in place of 56 mV).

Clock ripple in the steps
   With the clock lane in the step decks, its ripple is folded out of the step records and added back once, at its phase to the data.

Deskew table slowed by its replay
   The model's deskew table drove its five lines from a PWL replay of the spine's output with a point at every time step of the clock path run. ngspice cuts its step after every breakpoint, so the 3.75 ns table took 490 CPU seconds at tt against about 1260 for the 22 ns lane deck with 1.5 times the devices. The replay is now a Fourier series of the settled piece at the clock's first 24 harmonics, which has no breakpoints. The same table then took 97 CPU seconds and gave every code within 0.62 ps of the PWL replay, and 48 harmonics moved it by 0.01 ps (scratch runs on the clean-clone CI run's tt clock path, wire = 1).

Eye centre at the first of tied phases
   On an eye whose opening is flat over several phases, the eye measurement returned the first of the tied phases, so a synthetic eye with sharp edges came out with its centre 0.16 UI early. The measurement now returns the middle of the tied run. The lane's and the model's eyes are rounded and did not tie, so their figures did not move.

Margin scan drawn without the equaliser
   After the equaliser was placed, ``doc/plots.py`` still rebuilt the datasheet's margin scan from the pad link and the slicer's terms alone, and gave 0.012 UI at ss with wire = 2 where the model bench printed 0.121 UI; its check against the printed figure refused to draw. The scan now reads the equaliser's run and the run's peaking codes from the model's run folder and takes the bathtub's terms from ``model.bench.assumptions``, and it gives the printed figure (CI run of 3e76541).

Reference ladder
----------------

Transient stopped by the tap switches
   The first runs of the ladder bench stopped on a too small time step 30 ps after a code edge, with ngspice naming the mirror's ``ibias`` node, and an ideal sink in place of the mirror moved the complaint to tap 40. It happened only when a time step of 20 ps or more landed on the moment that a bus crossed its tap as one PMOS switch turned off and the next turned on, and did not happen with steps of 5 ps. The deck now sets breakpoints every 5 ps for 300 ps after each code edge, and leaves the step free elsewhere.

Slicer resolving from its operating point
   With one slicer's clock held high until the clocked run, the operating point put its latch at the metastable point and the transient stopped when it resolved. Both slicers are now held in reset until the clocked run.

Kickback against settling
   The 2 pF of the fixed-tap ladder let the kickback of 34 slicers clocked in step reach 2.2 mV peak to peak at tt, against 0.43 mV with 10 pF (scratch runs with the fixed-tap ladder). With the trim switches in the path the output resistance is 4 to 7 kΩ, so 10 pF gives settling times of 64 to 157 ns for one code and 148 to 328 ns for 200 mV, and the kickback is still 0.79 mV at ff. A larger capacitor would trade one against the other in proportion.

Training slowed by vref's settling
   With 8-fin tap and bus switches, vref needed 157 ns at ss to settle after a one-tap step (about 7 kohm behind its 10 pF), so a training that waits out every trim change would have spent most of its time in the two trim sweeps. The switches are now 24 fins, which brings the settling to 91 ns at ss and 46 ns at ff (``runs/reference_ladder_ss.txt``, ``runs/reference_ladder_ff.txt``) at the cost of a hold error of 0.19 mV at ss, and training waits 128 word cycles after each trim change (own row ``ladder_settle_step``).

Logic
-----

Hop in the wrong direction
   On a deskew line that moves down by a clock period, the line's next output edges fall at or before the previous ones and merge, so the divider counts one period fewer and the lane's bit stream stays whole. A move up leaves a gap whose two bits are never sampled. The first ``deskew_search`` took two bits off on a move down, so a lane in the logic bench's ss-to-ff drift case ended two bits off and lost every payload word after its hop. A move of a clock period is now walked in steps of at most 8 codes during a recentring slot, so no output edges merge, and the slip of two bits in ``des8to16`` follows the sign of the move.

Codes a UI on a one-UI line
   On a deskew table of exactly 1.0 UI every lane shows one phase toggle and at most one crossing, so no lane can measure the codes a UI. Taking them a quarter of the way from the slice's lower bound to 63 put the worst lane 0.109 UI from an eye centre. The search now adds the widest whole eye of any lane to the narrowest crossing of any lane, which is one UI because the lanes are alike, and the worst lane of the 1.0 UI case lies 0.079 UI off.

Hops counted as single steps
   The logic bench counted a hop only as one code step of 24 codes or more, and so saw none once the logic walked its hops in steps of 8 codes. A hop is now counted from each lane's code at the start and the end of a recentring slot.

Arithmetic of the deskew search in one cycle
   The first ``deskew_search`` chose a lane's code in one cycle from the slice's codes a UI, the crossing's four candidate centres and their distances to the middle, through about 64 cells, mostly chained adders. After synthesis its worst path had −1,989 ps of slack against the 1 ns word clock at ss. The ring now works in three places, a sum formed at its head, compared a cycle later and written back the cycle after, and the choice takes four turns of the ring. "Nearer the middle" is tested as a sum against a constant instead of two distances. The worst path through the search after synthesis has +245 ps of slack, with every chosen code the same as before on the 510 runs of the deskew testbench.

Sending die's bits past mux8to2's latch
   ``ser16to8`` launched its bits on clk2's rising edge for ``mux8to2`` to latch on the falling edge, and the flow showed them arriving 310 ps after the edge at ss through the logic's clock tree, its flip-flop and the port buffer, 60 ps after the latch had closed. The lane bench placed the bits 1 ps after the edge and could not see it. The group now leaves on the falling edge and is latched on the next one, and a falling-edge flip-flop releases the output register, because a reset released on clk1 left the register half a cycle of recovery. The word toggle, which a falling-edge flip-flop took half a cycle ahead of the rising edge, is now taken on the rising edge as a whole-cycle path, since the tree's inverter on the falling edge took the rest of that half cycle.

Payload gated after its registers
   The restructured rx_logic gated its payload words with ``payload_valid`` between their registers and the port. With the clock tree taking about 270 ps at ss and the core's 500 ps beyond the port, the global route's timing repair stayed at −87 to −115 ps on 277 payload endpoints. The payload and ``payload_valid`` now leave from registers at the port, reset so that no output is unknown, and loaded after the gating. The registered outputs still missed against the clock at the port (see Ports of rx_logic against the block's own clock tree, below).

Register write checks in the core's half cycle
   The range checks of a register write ran from ``reg_write_data`` to the written field within the 500 ps left after the core's half of the cycle, −52 ps after synthesis. A write is now registered at the port and applied a cycle later, so ``reg_refused`` pulses two cycles after ``reg_write``.

Forwarded clock lane counted seventeen times
   Taking the model's long step run into the logic bench, with its periodic part whole, missed 11 checks in six cases. That part comes almost wholly from the forwarded clock lane, which the step deck puts on the data lane's seventeenth of the bumps and decap, while the slice has one clock lane for all seventeen lanes. The clock lane now runs from its own rails, held at the share's voltages, and a seventeenth of its current is drawn from the share in the model's decks and the lane deck, so the bench takes the periodic part whole and passes every case.

Icarus miscounting a masked vector
   ``$countones(vector & mask)`` in Icarus returned 25, 22 and 5 where 17 or 0 were right, and the logic bench's earlier supply figure of 19 mV rested on those counts. The masked vector is now stored first and counted after.

A time-out case behind the training's timing
   The restructured receiving logic trains about 0.1 µs longer, so ``timeout_repair``'s sideband, held from 7.6 µs, stopped the logic in word align instead of repair. The hold now starts at 7.7 µs. From 7.70 and 7.73 µs the case times out in repair, and from 7.76 µs training has already ended.

Ports of rx_logic against the block's own clock tree
   rx_logic's registered outputs to the core were budgeted 500 ps against clk1 at the block's port, while its own clock tree takes about 270 ps at ss, so they had under 250 ps. The core's side takes the same die clock at the leaves of its own tree, so those ports are now budgeted against a virtual copy of clk1 with 200 ps of source latency (``flow/rx_logic.sdc``), under the block's own tree.

Lane clock trees without parasitics
   The first whole flow run of rx_logic (21 December 2026, ``python3 flow/run_flow.py --tops rx_logic`` into a scratch folder, on 934fd53 without the renaming) routed clean, but the bench stopped on 306 drivers whose parasitics the timer had not found: the clock tree's buffers and nets of each lane clock are named after the bus bit ``lane_clk2[n]``, and OpenROAD does not read back its own escaped names (STA-1648). The flow now renames them with ``_n`` before the final database (``flow/clock_names.tcl``; see Logic flow, Configuration).

Lane reference started at the nominal tap
   The lane deck started ``vref`` at the code-20 tap whatever trim code training had chosen, while the ladder's 10 pF of decoupling settles over about 90 ns, longer than the 22 ns deck. At ss with opposite spreads the reference drifted from 94.7 to 83.7 mV below the rail against a chosen tap of 74.1 mV, so the lane sampled against a reference the slice would not have. The deck now starts ``vref`` at the trained tap (``tests/test_lane_deck.py``).

Aggressor current on the victim's share of the bumps
   The channel and lane benches returned their two aggressor sources to the sending die's ``vss_tx`` and, in the lane, their far ends to ``vdd_rx``, both one lane's seventeenth of the bumps. The victim's share already stands for every lane switching with it, so the aggressors were counted on top, about 3 mV of the 11 mV of short-mode ripple on the sending rail. They now return to the planes, and ``cml_driver`` has a short-mode replica of the pad's load on its dump side, so its supply current stays flat (``runs/attempts/sending_rail_ripple_short_1.txt`` to ``_3.txt``).

A one-UI line's eye and gap summing to 64 codes
   On a 1.0 UI table with a 0.93 UI eye and the lanes at two phases half a UI apart, the whole eye's width (58 codes) and the cut lanes' gap (5) added up to 64, one more than the 63 codes of a one-UI line, because each is read to a code. ``deskew_search`` rejected the pair, estimated 47 codes a UI and placed the cut lanes 0.14 UI from the centre. A sum of 64 is now taken as 63 (``tests/test_rtl_deskew.py``).

Deskew bench reading the clock before its duty cycle settled
   The deskew bench swept its codes from 2.6 ns, while the sending driver's bias and the 20 mm line's mean were still settling from the flat start. Codes 0 to 3 then gave 44.2 to 46.7 % at the line's output at ff with the passives +15 % and every later code 48.2 % or more. The sweep now starts 2.4 ns later (``runs/attempts/crossed_clock_duty_1.txt``).

KLU and the lane deck's initial conditions
   With ``option klu`` the lane deck's ``.ic`` lines named matrix elements that KLU cannot create, and the ff runs of the opposite-spread sweep stopped out of memory. The lane deck stays on ngspice's sparse solver (``runs/attempts/lane_cpu_s_per_bit_3.txt``).
