Forwarded clock path
====================

The forwarded clock leaves the sending die as a cml_mux with its data inputs held at the rails, driven by its own cml_driver through the 20 mm clock channel. At the receiving pad it swings about 95 mV at ss around VDD − 90 mV. ``clock_receiver`` turns it into two CMOS phases, ``clk8`` and ``clk8b``, and each phase is carried both ways along the slice by a ``clock_spine``. Both edges of the clock sample data, so the duty cycle at the deskew line's output is held to 50 ± 3 % at the worst of 32 mismatch seeds at ss. ``decks/clock_path.py`` builds the clock lane for the lane, deskew and clock_mismatch benches.

clock_receiver
--------------

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``pad``
     - receiving clock pad
   * - ``ibias``
     - 100 µA bias current in, divided by ``res_spread``
   * - ``clk8``, ``clk8b``
     - CMOS phases, each driving two half-spines
   * - ``vdd``, ``vss``
     - receiving rail

The threshold is the pad's own average through 4 kΩ and 50 fF (0.2 ns), so the receiver follows the pad's level in either mode and needs no reference. The ripple on the average is in quadrature with the clock and moves both edges alike. The first stage is a limiting CML pair of 256 fins a side on 500 µA, which keeps the offset at 0.9 mV sigma. Two further CML stages of 32 fins on 400 µA bring the signal to about 0.25 V pk-pk at ss. The third stage is AC-coupled (30 fF into 4 kΩ, 0.12 ns) onto inverters whose trip point is set by a replica of the same ratio, and a weak leak from the CML levels holds the inverters at a logic level when the pad is silent. Cross-coupled keepers pull the two phases together, and inverters of 36 to 24 fins drive the feeds of two half-spines each. The p to n ratio of the output inverters centres the duty cycle at the deskew line's output at ss. The deskew line's input stage pulls the duty cycle of its input towards 50 % and then shifts it by about −2.5 % at ss with wire = 2, so the receiver's output runs slightly above 50 %.

The hysteresis comes from a feedback pair of 8 fins on 30 µA into the first stage's loads, steered by the two output phases averaged over 1 ns (20 kΩ into 50 fF). When the pad stops or moves slowly, the pair switches fully and the first stage needs a step of the ratio of that current to the input pair's transconductance to flip, so the window follows a current ratio over the corners. The running 8 GHz clock keeps the averaged phases near mid-rail, so it sees almost no hysteresis and its duty cycle is not moved by it. A cross-coupled pair on the first stage's own outputs could not latch with a window of about 10 mV, and feedback at clock speed, taken from the third stage or from the CMOS phases, widened the spread of the duty cycle over mismatch seeds at ss and failed the 53 % row. After the clock stops the window takes about 1 ns (1.3 ns at ss) to build, so a runt in that time meets only part of it. At the crossings of the ranges the bench's window moved further than that current ratio explains: 5 mV at ff with the passives +15 % and 29.5 mV at ss with them −15 %. Probes of the bench's deck at ff with the passives +15 % showed why. Its threshold is the pad's own average over 0.2 ns, so a step held for 0.7 ns leaves no input after about 0.5 ns, and the step that flips ``clk8`` is the one whose edge, through that average, the three CML stages and the AC coupling, lifts the CMOS stage past its keepers' latch point before the 1 ns feedback follows. The window the bench reads therefore scales with the step's area against that latch point, roughly as 1/(RC), and with temperature (``runs/attempts/crossed_clock_hysteresis_1.txt`` to ``_4.txt``).

The ``clock_receiver`` bench (``benches/clock_receiver.sp``) drives the pad through 50 Ω and its own 150 fF with 15 ps edges, loads each phase with two spine feeds, and runs three transients: the pad stepped up from its mean and back in steps growing by 0.5 mV, the same downwards, and an 8 GHz sine of 47 mV peak (the clock at ss with wire = 2). It prints the step that first flips ``clk8`` each way, their sum as ``hysteresis_mv``, the duty cycle of ``clk8`` on the sine and the receiver's power. Every measured value starts at a failing number, and the deck exits with an error and prints no figure when a measurement fails. The own row ``clock_hysteresis`` holds the window at 7 mV or more.

.. list-table::
   :header-rows: 1

   * - corner
     - wire
     - hysteresis up / down (mV)
     - clk8 duty cycle on a 47 mV sine (%)
     - power (mW)
   * - tt
     - 1
     - 5.0 / 5.0
     - 50.07
     - 1.19
   * - tt
     - 2
     - 5.0 / 5.0
     - 50.16
     - 1.19
   * - ss
     - 1
     - 7.5 / 7.5
     - 50.80
     - 0.94
   * - ss
     - 2
     - 7.5 / 7.5
     - 50.74
     - 0.95
   * - ff
     - 1
     - 4.5 / 4.5
     - 50.04
     - 1.54
   * - ff
     - 2
     - 4.5 / 4.5
     - 49.63
     - 1.55

These are schematic figures from ``signoff sim signoff/slice.toml clock_receiver`` at each corner before the clean-clone CI run that ``runs/ci.txt`` records, which repeats them.

clock_spine
-----------

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``in``
     - one clock phase from clock_receiver
   * - ``tap1`` to ``tap9``
     - lane taps 55.6 µm apart, ``tap9`` at the far end
   * - ``vdd``, ``vss``
     - receiving rail

A feed of 25 µm of the same wire joins the receiver's output to the first repeater. It gives the receiver's output net its real load, and without it the lane's clock-path deck stopped on a too small time step at ff. Each half-spine is 0.5 mm of the top metal pair (M8 and M9 strapped, 0.4 µm wide), with 0.433 Ω/µm and 0.211 fF/µm from the platform's OpenRCX rules, because the technology LEF gives no resistance or capacitance. The wire is nine sections of 55.6 µm, each a π of 24.1 Ω and twice 5.86 fF, scaled by ``wire`` and the corner spreads. Three non-inverting repeaters, 167 µm apart, drive three sections each. A repeater is an inverter of 30 to 24 fins into one of 120 to 96 fins. The p devices are 1.25 times the n devices, because a p fin carries about 0.74 of an n fin's current at ss and 0.84 at ff, and this ratio carries the duty cycle along the spine unchanged at ss with wire = 2. The wire is kept at 0.4 µm, because at this length the driver resistance dominates the delay and a wider wire adds capacitance and power.

The output stage is sized for full swing at every tap at ss with wire = 2, where a section with its taps is about 100 fF. With 80 to 64 fins the far taps swung 0.04 to 0.63 V at ss with wire = 2 and the spine doubled any duty-cycle error between its input and tap9. With 120 to 96 fins the taps swing 0.01 to 0.65 V and a duty-cycle error grows by 1.27 along the spine. This costs about 0.7 mW a half-spine at tt with wire = 1, of which the wire alone takes 0.41 mW.

Mismatch bench
--------------

``benches/clock_mismatch.py`` (bench ``clock_mismatch``) runs at ss and prints ``duty_cycle_min_pct``, ``duty_cycle_max_pct`` and ``seeds``. Its deck is the clock lane of ``decks/clock_path.py`` with the lane's slicers on the deskew line's outputs, code 0. The supplies, bumps and decap are the lane's.

Every device of clock_receiver, of the three repeaters of spine east and of the lane's deskew line input, gain stages, phase splitter and output inverters gets a threshold shift ``delvtrand`` of 10 mV over the square root of its fin count, drawn from a generator seeded by the seed number (seeds 1 to 32). The other spines, the other lanes' input stages and the deskew line's stages carry none.

The 20 mm line needs several nanoseconds to settle from rest, and the receiver's threshold follows the pad's mean late enough to move the duty cycle by a percent while it does. A first run of the sending lane, the pads, clock_receiver and the four unloaded half-spines runs 8 ns and writes every node voltage and inductor current at its end. The second run starts the whole deck from that state, runs 1.5 ns without mismatch and then gives each seed a slot of 1.1875 ns. Between slots the run pauses, ``alter`` sets every device's ``delvtrand`` for the next seed, and the run resumes, so no seed pays for the line's settling. The duty cycle of each slot is measured at ``clkout`` against half the receiving rail over the whole periods of its last 0.5625 ns (4.5 clock periods). A window of exactly four periods held only two whole periods when both its ends fell on rising edges, which the faster deskew line brought about at ss with wire = 2. A slot without mismatch comes first and another last, and both are printed to show any drift. The bench fails when either run reports an error, a pause is missing, the trace ends early or a slot has fewer than three whole periods.

Results
-------

Schematic, from the clean-clone CI run that ``runs/ci.txt`` records, with the deskew line's slvt stages and 36-fin p devices in the receiver's output inverters (``runs/clock_mismatch_ss.txt``):

.. list-table::
   :header-rows: 1

   * - wire
     - duty_cycle_min_pct
     - duty_cycle_max_pct
   * - 1
     - 48.88
     - 51.45
   * - 2
     - 48.73
     - 52.03

With 40-fin p devices an earlier run gave 53.33 % at wire = 2, over the 53 % row (``runs/attempts/clock_duty_max_1.txt``), and with the receiver's slow hysteresis feedback, 38-fin p devices and the earlier deskew line 53.17 %, which is why the p devices are now 36 fins. The margin at wire = 2 is 0.97 % to the 53 % row and 1.73 % to the 47 % row.

Each run took about 13 minutes in CI, where it shares the machine with seven other runs, above the 8 CPU minutes that the bench aims at.

The lane's clock-path deck (``clock_path_deck`` of ``model/clock_timing.py``, code 0, gear) ran to its end at tt, ss and ff with wire = 1 and 2 in CI. When the spine was sized, a run of that deck that recorded tap1 and tap9 of spine east and tap9 of spine west_b showed every tap swinging within 20 mV of both rails at every corner. At tt with wire = 1 the receiving clock rail (clock_receiver and the four half-spines) draws 5.2 mW, of which about 2.8 mW is the spines.

Known limits
------------

A slot's duty cycle at wire = 2 still moves by up to 0.7 % between a window that starts 0.5 ns and one that starts 0.625 ns into the slot, because the receiver's AC coupling and the latency of the spine and the line delay the settling. The figures therefore carry an uncertainty of a few tenths of a percent.

A half-spine takes about 0.71 mW at tt with wire = 1, above the 0.5 mW budgeted, because full swing at ss with wire = 2 needs the larger repeaters.

