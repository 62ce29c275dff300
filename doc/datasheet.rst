lazuli-span slice datasheet
===========================

lazuli-span is a die-to-die data slice in the style of UCIe for the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 105 °C. A slice carries sixteen data lanes, one spare lane and a half-rate forwarded clock from a sending die to a receiving die on one organic package, at 16 Gb/s a lane. The unit interval is 62.5 ps and the forwarded clock runs at 8 GHz, with both of its edges sampling data. A link uses two slices, one in each direction. Both dies run from the shared package VDD plane, and the receiving die's rail may sit 10 mV from the sending die's. No compliance with UCIe or any other standard is claimed.

The design is pre-layout. Every circuit figure in this datasheet comes from schematic netlists of the blocks or from the real-number model that is characterised on them at the same corner, and each figure says which. No analog figure comes from an extracted layout, because no analog block is drawn on this kit; the logic's timing, cells and power come from its routed layout in the kit's stock OpenROAD flow, timed on the parasitics that the flow extracts (Logic). The clock path's wire loads are simulated at their estimate (``wire`` = 1) and doubled (``wire`` = 2), which stands for the layout step.

Design
------

Each lane is driven by a single-ended CML stage. The data side of its pair pulls the pad down through a 50 Ω pull-up, which is also the source termination. The complementary side dumps the same current into an on-chip dummy resistor sized to the pad's load, so the tail current stays the same whichever side conducts. Seventeen lanes switching together therefore draw a constant current from the sending die's bumps in short mode, and a constant sum from the two dies in long mode, where half of the signal current comes from the far die's termination. In short mode a replica of the pad's load, switched onto the dummy side, draws the same charging current as the pad and its open line, so the sending rail stays flat through each edge as well.

The sending die serialises each 16-bit word of the 1 GHz word clock in three steps: an RTL 16:8 stage at 2 GHz (``ser16to8``), a CMOS 8:2 mux tree (``mux8to2``) and a CML 2:1 mux on the 8 GHz clock (``cml_mux``), which also makes a copy one UI later for the post-cursor tap of ``cml_driver``. The forwarded clock leaves through its own ``cml_mux`` and ``cml_driver`` with the inputs tied high and low, so it crosses the same kind of driver and channel as the data.

On the receiving die, ``clock_receiver`` turns the attenuated forwarded clock into CMOS levels against its own averaged input, with hysteresis (designed for about 10 mV), so that a silent pad cannot toggle it once the window has built, about 1 ns (1.3 ns at ss) after the clock stops. In that time the receiver can make one more edge as it settles (schematic runs outside CI, not recorded in ``runs/``). Four repeated half-spines (``clock_spine``) carry its two phases across the slice, and each lane delays its tap through its own 6-bit ``deskew_line``. A continuous-time linear equaliser (``ctle``) compares the pad with the reference of ``reference_ladder`` and boosts its edges by one of four peaking codes, and two ``strongarm`` slicers sample its differential output on opposite clock edges, ``demux2to8`` deserialises on the lane's own deskewed clock and its own ÷2 and ÷4, and the RTL 8:16 stage (``des8to16``) crosses each lane's words into the receiving die's word clock through a FIFO.

The logic trains the slice on the receiving die's own word clock. After reset it detects the forwarded clock, sweeps the reference taps coarsely, searches each lane's deskew code for the eye centre nearest the middle of the line, trims the reference finely, aligns the words on a 128-bit training pattern, repairs one dead data lane onto the spare and goes active. Two dead lanes, a dead lane with a closed spare, a missing forwarded clock or a time-out end in a failed state with a status code. The dies exchange the mode, the pattern and the repair through a handful of synchronised sideband levels.

Modes and levels
----------------

The mode is one register bit, which the logic sets on both dies through the sideband before it retrains. The levels below are the design values of the driver and termination, not measured figures.

.. list-table::
   :header-rows: 1

   * -
     - long mode
     - short mode
   * - channel
     - 20 mm, 7 dB at 8 GHz
     - 6 mm, 2 dB at 8 GHz
   * - receiver termination
     - 50 Ω to the receiving rail
     - none
   * - dummy
     - 25 Ω
     - 50 Ω
   * - main tail and post-cursor tail
     - 6 mA and 2 mA
     - 4 mA, post-cursor off
   * - pad levels below VDD, transition bits
     - 0 and 200 mV
     - 0 and 200 mV
   * - pad levels below VDD, repeated bits
     - 50 and 150 mV
     - 0 and 200 mV
   * - centre and slicer reference
     - VDD − 100 mV
     - VDD − 100 mV
   * - receive equaliser's peaking code at reset
     - 3 (6.2 to 7.1 dB at 8 GHz over the corners, bench ``ctle``, schematic)
     - 2 (6.0 to 6.7 dB, the same bench)

The post-cursor pair is driven by the previous bit, inverted, and subtracts 2 mA on repeated bits. Two dies in different modes cannot train and end in the failed state.

Pins and ports
--------------

The slice is made of the blocks below, one hand-written SPICE subcircuit each, with the logic of each die around them. Block ports are listed data first, with ``vdd`` and ``vss`` last.

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - function
   * - ``mux8to2``
     - ``d[7:0] clk2 clk2b clk4 clk4b even odd``
     - CMOS half-rate 2:1 muxes, 8:4 on clk2 and 4:2 on clk4, each input retimed by a latch
   * - ``cml_mux``
     - ``even odd clk8p clk8n ibias mainp mainn postp postn``
     - CMOS-to-CML input, CML 2:1 mux on clk8 and a copy one UI later for the post-cursor tap
   * - ``cml_driver``
     - ``mainp mainn postp postn long ibias pad``
     - pre-driver, main and post-cursor pairs, switched dummy and 50 Ω pull-up
   * - ``pad``
     - ``pad``
     - pad and ESD, 150 fF
   * - ``rx_termination``
     - ``pad long``
     - 50 Ω to the receiving rail, off in short mode
   * - ``reference_ladder``
     - ``ibias trim[5:0] vref``
     - resistor string from the receiving rail, one tap selected as the slicer reference, shared by the 17 lanes
   * - ``clock_receiver``
     - ``pad ibias clk8 clk8b``
     - CML limiting amplifier with hysteresis for the forwarded clock, CML-to-CMOS, drives four clock_spine inputs
   * - ``clock_spine``
     - ``in tap[9:1]``
     - one clock phase across half the slice to nine lane taps, repeated
   * - ``deskew_line``
     - ``clk code[5:0] clkout clkoutb phase``
     - CMOS inverter line with switched loads, 64 codes, phase output for the training logic
   * - ``ctle``
     - ``in vref peak[1:0] ibias outp outn``
     - pseudo-differential equaliser, pad against vref, gain at DC under 0 dB, peaking at 8 GHz of about 2 to 7 dB in four codes, drives both slicers of its lane
   * - ``strongarm``
     - ``in vref clk q qb``
     - StrongARM latch with an SR latch, on the equaliser's outp (in) and outn (vref)
   * - ``demux2to8``
     - ``even odd clk8 clk8b d[7:0] clk2``
     - 2:8 on the lane's own deskewed clock and its own ÷2 and ÷4
   * - ``decap``
     - ``vdd vss``
     - on-die decoupling of one die's slice, 1 nF with 0.08 Ω in series

Each die's slice is fed through 8 VDD and 8 VSS bumps from the shared package plane. The bias currents (``ibias``) stand for a bandgap voltage over an on-chip resistor and are supplied to the slice, as are the sending die's aligned 8, 4 and 2 GHz clocks and each die's 1 GHz word clock.

The logic has one top for each die, in SystemVerilog on the die's own word clock. ``LANES`` is 17, lanes 0 to 15 carry data and lane 16 is the spare.

.. list-table:: ``tx_logic`` (sending die)
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``clk1``
     - in
     - 1
     - sending die's 1 GHz word clock
   * - ``clk2``
     - in
     - 1
     - 2 GHz clock, rising edges on those of ``clk1``
   * - ``reset``
     - in
     - 1
     - die reset, asserted asynchronously and released synchronously inside
   * - ``payload``
     - in
     - 256
     - one 16-bit word a data lane a ``clk1`` cycle, lane n at [16n+15:16n], bit 0 first on the wire
   * - ``sideband_in``
     - in
     - 8
     - levels from ``rx_logic.sideband_out``, synchronised inside
   * - ``sideband_out``
     - out
     - 4
     - echo of the mode, pattern and repair once applied, to ``rx_logic.sideband_in``
   * - ``lane_bits``
     - out
     - 136
     - ``ser16to8`` output of each lane on ``clk2``, lane n at [8n+7:8n], into ``mux8to2``
   * - ``long_mode``
     - out
     - 1
     - ``long`` pin of every ``cml_driver``

.. list-table:: ``rx_logic`` (receiving die)
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``clk1``
     - in
     - 1
     - receiving die's own 1 GHz word clock, with no fixed phase to the sending die's
   * - ``reset``
     - in
     - 1
     - die reset, asserted asynchronously
   * - ``lane_clk2``
     - in
     - 17
     - each lane's ``clk2`` from its ``demux2to8``
   * - ``lane_bits``
     - in
     - 136
     - ``demux2to8`` outputs of each lane, valid at that lane's ``clk2`` rising edge, lane n at [8n+7:8n]
   * - ``lane_phase``
     - in
     - 17
     - ``phase`` output of each lane's ``deskew_line``
   * - ``deskew_code``
     - out
     - 102
     - ``code`` of each lane's ``deskew_line``, lane n at [6n+5:6n]
   * - ``trim_code``
     - out
     - 6
     - ``reference_ladder`` trim for the slice, 5 mV a code below the rail, code 20 at 100 mV
   * - ``long_mode``
     - out
     - 1
     - ``long`` pin of every ``rx_termination``
   * - ``sideband_out``
     - out
     - 8
     - mode, pattern and repair request, to ``tx_logic.sideband_in``
   * - ``sideband_in``
     - in
     - 4
     - levels from ``tx_logic.sideband_out``, synchronised inside
   * - ``payload``, ``payload_valid``
     - out
     - 256, 1
     - aligned words of the 16 data lanes after repair
   * - ``active``, ``failed``
     - out
     - 1, 1
     - training state
   * - ``reg_write``, ``reg_read``, ``reg_address``, ``reg_write_data``
     - in
     - 1, 1, 5, 32
     - register port on ``clk1``
   * - ``reg_read_data``
     - out
     - 32
     - read data, valid the cycle after ``reg_read``
   * - ``reg_refused``
     - out
     - 1
     - one-cycle pulse when a write outside a field's range is refused, also kept as a sticky status bit

Registers
---------

The register block (``slice_regs`` in ``rx_logic``) holds the mode, control, status, the deskew and trim codes, the equaliser's peaking code for each mode, the repair map and the error counts. The peaking codes reset to the codes chosen on the model at ss with the aggressors at their worst phase (long 3, short 2, record ``runs/ctle_code_choice.txt``), and the sequencer applies the code of the mode that it requests. A write outside a field's range is refused and flagged on ``reg_refused``. The register map is given in the manual Slice logic, section Registers.

Figures
-------

The tables below are generated from the report of one CI run by ``make datasheet-tables``, and name that run. The source column says whether a figure comes from the schematic, from the model, from the logic bench, which runs the logic on the real-number models, or from the logic flow. A row marked (own) is one of the slice's own rows beside the specification's. The margin of every row against its limit is in the margins table (Margins), which also lists every missed row with the reason recorded for it.

The PRBS7 bit counts are the bits simulated and compared in the transistor lane. Because ngspice's devices are noiseless in a transient run, the counts prove no low error rate. The timing margin at 1e-12 is a model estimate that states the noise and jitter it assumes (Plots, margin scan).

.. include:: datasheet_figures.rst

The long-mode eye (``eye_long``) is that of the lane bench, whose two aggressors carry PRBS7 from seeds 0x35 and 0x5a. Other aggressor data give a lower eye at tt and ff, below 40 mV at ff, because code 3 peaks more there than at ss and lifts the far-end crosstalk that lands on the victim's worst bits (schematic runs outside CI, not recorded in ``runs/``).

The driver's return loss (``return_loss_long``, ``return_loss_short``) is taken in one static state, with the main pair's pad side off. The states with it conducting give a lower return loss at tt and ff (schematic runs outside CI, not recorded in ``runs/``). The supply-current rows (``supply_long``, ``supply_short``) come from the driver bench, whose load in long mode is the far termination on the pad in place of the channel, and in short mode the pad without its line.

Logic
-----

Both logic tops are placed and routed by the kit's stock OpenROAD flow and timed on its extracted parasitics with the kit's SS and FF libraries, one corner a session, with a derate of 5 % on every delay; the manual Logic flow gives the configuration and constraints. The figures are of the flow bench in the CI run that the tables name.

.. list-table::
   :header-rows: 1

   * - figure
     - tx_logic
     - rx_logic
     - limit
   * - route violations
     - 0
     - 0
     - 0
   * - worst setup slack at ss / ff
     - 15.3 / 185.5 ps
     - 34.5 / 165.3 ps
     - at least 0
   * - worst hold slack at ss / ff
     - 44.2 / 18.6 ps
     - 43.8 / 19.8 ps
     - at least 0
   * - cells after the flow's synthesis (in the final database)
     - 2,625 (4,356)
     - 27,965 (30,020)
     - 8,000 for both, after synthesis (missed)
   * - area after synthesis (in the final database)
     - 462 µm² (576 µm²)
     - 5,017 µm² (5,389 µm²)
     - reported
   * - power at tt, vectorless
     - 2.90 mW
     - 32.0 mW
     - reported

The word clock is 1 GHz on each die and the lane clocks 2 GHz, asynchronous to it and to each other. The cell count misses its budget by a factor of 3.8, mostly in the seventeen lanes' FIFOs (manual Slice logic, Cell count).

Energy per bit
--------------

The energy per data bit is held at the typical corner. The long-mode figure (``energy_long``) is measured in the transistor lane and counts both ends, the termination, the equaliser and a sixteenth of the forwarded clock lane. The short-mode figure (``energy_short``) is summed by the model from block simulations at the same corner, the equaliser's supply current included, with the same share of the clock lane. Neither counts the RTL logic. Both figures and their limits are in the tables above. The logic's own power at tt, vectorless from the flow (every data input making 0.1 transitions a word clock cycle), is 2.90 mW for tx_logic and 32.0 mW for rx_logic, about 0.14 pJ a data bit over the slice's 256 Gb/s; it is an estimate from the flow's activity assumption and is counted in neither row.

Supply
------

In long mode the signal current leaves the sending die through its VSS bumps and returns through the receiving die's termination, so the two dies' rails move against each other more than either die's own supply ripples. A single-ended pad sees that difference. The rail table above gives the sending rail against the receiving rail from the model beside each die's own ripple from the transistor lane, both peak to peak under PRBS7.

Resistor spread between the dies
--------------------------------

The locked corners spread both dies' resistors alike. With the sending die's resistors 15 % high and the receiving die's 15 % low, and the reverse, at ss and ff (``wire`` = 1), the transistor lane carried its PRBS7 bits with 0 errors at the codes that training chose on the model at the same spreads. The figures are from schematic netlists, in the record ``runs/opposite_spreads.txt`` of ``make sweep-opposite-spreads`` on 2026-12-22 (manual Lane bench, Opposite resistor spreads), not from the CI run that the tables name. The sweep was run before the equaliser was placed, so its eye is the one at the receiving pad. The bits simulated prove no low error rate.

======  =======  =========  ==============  =======  ===========  =========
corner  sending  receiving  errors in bits  pad eye  deskew code  trim code
======  =======  =========  ==============  =======  ===========  =========
ss      1.15     0.85       0 in 272        47.2 mV  28           15
ss      0.85     1.15       0 in 288        55.0 mV  28           18
ff      1.15     0.85       0 in 280        52.0 mV  22           16
ff      0.85     1.15       0 in 280        67.3 mV  21           20
======  =======  =========  ==============  =======  ===========  =========

Plots
-----

The channel plot is written by ``make channel-check`` from AC runs of the project's own channel and package models, and does not come from a CI run.

.. figure:: img/channel_loss.png

   Insertion loss and far-end crosstalk of the 6 mm and 20 mm channels (channel models, ngspice AC runs of ``make channel-check``).

The plots below are copied or drawn from the build folder of the CI run that the tables name, by ``make datasheet-plots``. The eyes are written by the lane and channel benches. The margin scan and the deskew table are drawn by ``doc/plots.py`` from the text outputs in the model and deskew benches' run folders, because neither bench writes a plot. Each plot is checked against the figure that its run printed (the timing margin and the deskew range) before it is drawn. The training trace is written by the logic bench.

.. include:: datasheet_plots.rst

Bench times
-----------

CPU time of one run of each bench on the 8-core CI machine, from the clean-clone CI run of commit 3e76541 (project README, section Bench times), at tt unless stated. In CI every run shares the machine with the others, so wall time is longer.

.. list-table::
   :header-rows: 1

   * - bench
     - one run
   * - flow
     - 50.6 minutes and 153.6 CPU minutes on 4 cores, both logic tops
   * - lane
     - 16.3 to 18.2 CPU minutes, of which the lane deck takes 2.02 to 2.26 CPU seconds a simulated bit
   * - deskew
     - 385 to 466 CPU seconds
   * - clock_mismatch
     - 6.2 to 6.7 minutes a wire load at ss (wall time, single-threaded)
   * - model
     - 240.5 to 271 CPU seconds of characterisation, the clock-path and deskew-table runs included
   * - logic
     - 779 s of wall time with eight Icarus runs at once
   * - channel, slicer, driver, clock_receiver, reference_ladder, ctle
     - under a minute to 7 minutes each (wall time)

The benches and the four planted faults of one CI run add up to about 630 CPU minutes, and the run took 77 minutes.
