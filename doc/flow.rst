Logic flow
==========

Both logic tops are placed and routed by the kit's stock OpenROAD flow (ORFS in ``$FLOW_HOME``, platform asap7) and timed on their final databases. ``flow/run_flow.py`` takes tx_logic and then rx_logic through the flow's steps (synth, floorplan, place, cts, route, finish), one top at a time because the detailed route of a large top holds several gigabytes, and then measures each top. The flow's work goes into the run folder, one subfolder a top, which is emptied before the top starts, so no result is shared between runs. The flow reads its sources and constraints from the folder of ``flow/config.mk`` itself, so a copy of the project runs its own files.

Configuration
-------------

``flow/config.mk`` holds what both tops share, and ``flow/tx_logic.mk`` and ``flow/rx_logic.mk`` hold each top's floorplan and density.

======================= ======================================= ==============================================================
setting                 value                                   reason
======================= ======================================= ==============================================================
SYNTH_HDL_FRONTEND      slang                                   the RTL is SystemVerilog; every file of ``rtl/`` is given and the front end elaborates only the top's hierarchy
CORNER                  WC                                      synthesis maps onto the slow libraries, where setup is hardest
CORNERS                 slow fast                               timing is repaired with both corners loaded
SLOW_LIB_FILES          ``$(WC_NLDM_LIB_FILES)``                the kit's SS libraries (0.63 V, 100 °C)
FAST_LIB_FILES          ``$(BC_NLDM_LIB_FILES)``                the kit's FF libraries (0.77 V, 25 °C)
HOLD_SLACK_MARGIN       20 (ps)                                 the flow repairs hold on its own parasitic estimate with both corners in one session, while the bench times one corner at a time on the extracted parasitics
NUM_CORES               4                                       the flow's share of the machine in CI
PRE_FINAL_REPORT_TCL    ``flow/clock_names.tcl``                renames the clock tree's buffers and nets whose names end in a bus bit, ``[n]`` to ``_n``, before the final database is written (below)
CORE_UTILIZATION        50 (both tops)                          die size from the synthesised area
PLACE_DENSITY           0.60 (both tops)                        the platform's default
======================= ======================================= ==============================================================

The clock tree builder names its buffers and nets after the clock's root net, so rx_logic's lane clocks, bits of the port bus ``lane_clk2``, gave names such as ``clkbuf_4_3_0_lane_clk2[11]``. The flow's extractor writes them escaped in ``6_final.spef``, and OpenROAD's timer reading that file back found none of them (warning STA-1648): 578 instances and nets of the seventeen lane clock trees, whose 306 drivers were left partly without parasitics. The bench's check of unannotated drivers stopped the first whole run of rx_logic there (21 December 2026). ``flow/clock_names.tcl`` renames them in the flow's final step, before the database, netlist and parasitics are written; it changes names only. The final step rerun with it on that run's routed database gave no STA-1648 warning and no unannotated driver with a load.

Every other setting is the stock flow's. In particular the repair steps keep their defaults (every violating endpoint is worked on, last gasp included), and the detailed route runs up to its default 64 iterations.

Constraints
-----------

The constraints are in ps, as the asap7 libraries are. Both tops carry a derate of 5 % (``set_timing_derate -early 0.95`` and ``-late 1.05``) on every cell and net delay. Ports on the word clock that face the die's own core logic get half the period on each side of the port (500 ps of input or output delay). tx_logic's are timed against clk1 at its port, which its clock tree of about 145 ps at ss allows; rx_logic's against a virtual copy of clk1 at the core's leaves (below).

``tx_logic`` (``flow/tx_logic.sdc``):

.. list-table::
   :header-rows: 1

   * - port
     - constraint
     - reason
   * - ``clk1``
     - clock, 1,000 ps
     - sending die's word clock
   * - ``clk2``
     - clock, 500 ps
     - from the same source as clk1 with its rising edges on clk1's, so the two are timed together
   * - ``payload``
     - input delay 500 ps on clk1
     - core side
   * - ``sideband_out``, ``long_mode``
     - output delay 500 ps on clk1
     - registered on clk1
   * - ``lane_bits``
     - output delay 125 ps (max) and −20 ps (min) on clk2's falling edge
     - ser16to8 launches the bits on clk2's falling edge and mux8to2 latches them on the next one, so the bits have a whole cycle less 125 ps for the wire, the clock skew to mux8to2 and the latch's setup, and must stay 20 ps past the latch's edge.
   * - ``sideband_in``
     - false path
     - from the other die, taken through two flops on clk1
   * - ``reset``
     - false path
     - asserted asynchronously and released through a two-flop synchroniser on clk1, whose output is timed by recovery and removal checks

``rx_logic`` (``flow/rx_logic.sdc``):

.. list-table::
   :header-rows: 1

   * - port
     - constraint
     - reason
   * - ``clk1``
     - clock, 1,000 ps
     - receiving die's own word clock
   * - ``lane_clk2[n]``
     - clock ``lane_clk2_n``, 500 ps
     - each lane's clk2 from its demux2to8
   * - (every clock)
     - asynchronous groups, one a clock
     - The lane clocks have no fixed phase to clk1 or to each other. Every crossing is a Gray-coded FIFO pointer or a two-flop synchroniser, and a FIFO word is read only after its pointer has crossed.
   * - ``lane_bits[8n+7:8n]``
     - input delay 330 ps (max) and 250 ps (min) on ``lane_clk2_n``
     - demux2to8 changes its outputs 250 ps before its clk2 rises and has them settled 170 ps before it at ss
   * - ``clk1_core``
     - virtual clock, 1,000 ps, 200 ps of source latency, synchronous to clk1
     - The core logic and the registers beside the block take the same die clock at the leaves of their own tree. rx_logic's own tree takes about 270 ps at ss, so a budget against clk1 at the port would give its registered outputs under 250 ps. The ports facing the core are budgeted against this copy instead, which arrives later than the port's clock by less than the block's own tree.
   * - ``reg_write``, ``reg_read``, ``reg_address``, ``reg_write_data``
     - input delay 500 ps on clk1_core
     - core side; a write is registered at the port
   * - ``payload``, ``payload_valid``, ``active``, ``failed``, ``reg_read_data``, ``reg_refused``
     - output delay 500 ps on clk1_core
     - core side; the payload and payload_valid leave from registers at the port
   * - ``deskew_code``, ``trim_code``, ``long_mode``, ``sideband_out``
     - output delay 500 ps on clk1_core
     - registered on clk1 and held to the same budget
   * - ``sideband_in``, ``lane_phase``
     - false path
     - from the other die and from each deskew_line, taken through two flops
   * - ``reset``
     - false path
     - asserted asynchronously and released through two-flop synchronisers on each clock, whose outputs are timed by recovery and removal checks

Figures
-------

Each top is measured on its final database (``6_final.odb``) with the flow's extracted parasitics (``6_final.spef``) and the flow's final constraints, in separate OpenROAD sessions (``flow/measure.tcl``) that each load one corner's libraries: the kit's SS, FF and TT lists, named by the flow itself and not taken from its CORNERS. Clocks are propagated. A timing session stops the bench if any driver with a load has no extracted parasitics, or if a port has neither a delay nor a false path from it (the timer's ``check_setup``), so a port added to the RTL must be constrained before the bench measures again. The bench prints ``name = number`` lines.

======================= ==================================================================================================
figure                  measurement
======================= ==================================================================================================
route_violations        the DRC markers of the detailed route's last iteration (its DRC report, which must agree with the count in its log) plus the nets that break the antenna rule after it
setup_slack_slow_ns     worst setup slack with the SS libraries, every path group, recovery checks included
hold_slack_slow_ns      worst hold slack with the SS libraries, removal checks included
setup_slack_fast_ns     as above with the FF libraries
hold_slack_fast_ns      as above with the FF libraries
derate_pct              the smaller of the early and late derates, read from the constraints as the timer writes them back in each session (write_sdc), the lowest over the sessions; only the global form is accepted, and a side that the timer does not hold counts as 0 %
======================= ==================================================================================================

Each figure is the worst over the tops measured. Per top the bench also prints, with the top's name in front, the same figures and:

======================= ==================================================================================================
figure                  measurement
======================= ==================================================================================================
cells                   instances of the final database, fillers, decaps and tap cells left out
area_um2                their area
power_tt_mw             total power with the TT libraries, vectorless: every data input makes 0.1 transitions a word clock cycle, and the timer carries the activity through the logic
minutes, cpu_minutes    wall and CPU time of the top's flow and measurement
======================= ==================================================================================================

The bench takes tx_logic first. When a top's figures fail a row of the specification, the bench prints them and stops with a note that the other top was not run, because the worst over both tops already fails. It exits with 1 when a step cannot run (a flow error, a missing or garbled report, a time-out) and with 0 when it has measured, whatever the figures. Each step's wall time, CPU time and peak memory are printed on the error stream.

Running
-------

=========================== ===========================================================================================
command                     result
=========================== ===========================================================================================
``make flow``               both tops as the bench runs them, into ``build/flow``
``make flow-place``         one top (``FLOW_TOP``, rx_logic by default) through placement only, into ``build/flow-place``, with its steps' times and no figures
``make flow-test``          the unit tests of the bench's readers and of its stop rule
=========================== ===========================================================================================

The bench is ``flow`` in ``signoff/slice.toml``, a command bench with no corners.

Results
-------

tx_logic ran end to end on 21 December 2026 (``python3 flow/run_flow.py``, the bench's command, into a scratch run folder), and the bench stopped after it because tx_logic fails the setup rows. rx_logic as it stands was run through placement only (``python3 flow/run_flow.py --tops rx_logic --through place``, the same day), so the bench's figures are tx_logic's alone.

================================= ===========
figure                            tx_logic
================================= ===========
route_violations                  0
setup_slack_slow_ns               −0.1848
hold_slack_slow_ns                0.0439
setup_slack_fast_ns               −0.0248
hold_slack_fast_ns                0.0189
derate_pct                        5.0
cells (after synthesis)           3,575 (2,363)
area_um2                          496.2
power_tt_mw                       2.23
minutes, cpu_minutes              7.3, 17.1
================================= ===========

============================ ========= =========
step (tx_logic)              wall s    CPU s
============================ ========= =========
synth                        15        15
floorplan                    31        35
place                        55        68
cts                          22        29
route                        270       827
finish                       32        34
============================ ========= =========

Of the route, the global route took 39 s and the detailed route 222 s (702 CPU s), which started at 802 violations, reached 0 in its fourth iteration and held up to 2.3 GB of memory. A run with CORE_UTILIZATION 40 and PLACE_DENSITY 0.50 (the same day, on a copy of the project) started its detailed route at 725 violations and also needed four iterations, and its route took longer (307 s, 934 CPU s), so tx_logic keeps 50 and 0.60.

rx_logic as it stands synthesised to 42,000 cells and 5,940 µm². Its synthesis took 103 s, its floorplan 98 s and its placement 449 s (657 CPU s, of which the global placement 217 s), 10.8 minutes in all. After placement, with ideal clocks and the placer's parasitic estimate at ss, the worst setup slack is −1,800 ps on clk1 (deskew_search's arithmetic, which is being restructured) and −118 ps on the lane clocks, where each lane's FIFO full flag, decoded from the synchronised Gray read pointer, enables the sixteen bits of a FIFO word through eleven cells. The worst path from lane_bits[8], timed alone, had 3 ps of slack there, before the clock tree adds its delay to the capture side.

Sending die's lane bits
~~~~~~~~~~~~~~~~~~~~~~~

tx_logic fails setup at both corners, on lane_bits alone. At ss a bit reaches the port 310 ps after clk2's rising edge at the port: 141 ps through the clock tree (three buffer levels), 103 ps from the clock of the DFFASRHQNx1 that ser16to8's output register maps to, and 65 ps through an inverter and the port's buffer. mux8to2 latches the bits on clk2's falling edge, 250 ps after the rising edge, so at ss they arrive after it even with no budget for the wire or the latch, and at ff (150 ps) they arrive in the second half of the window. The sampled group of bits then changes from one corner to the other, and somewhere between them the bits change at the latch's edge. The lane bench fed mux8to2 with bits 1 to 16 ps after the edge, so it does not see this. Repair cannot close it. The mend belongs to the clocking or the RTL, for example a clk2 for mux8to2 taken from the logic's own clock tree, so that the tree's 141 ps cancels.

Layout fault
------------

``tests/faults/flow_tx_route_cut_short.patch`` sets ``DETAILED_ROUTE_END_ITERATION = 1`` in ``flow/tx_logic.mk``, as a debugging setting left behind would. The detailed route of tx_logic then stops after its second iteration with 61 violations, the bench stops after tx_logic, and row flow_route fails. On 21 December 2026 two planted runs (the bench's command on a patched copy, the second on the committed tree) each gave route_violations = 61, in 9.7 and 10.7 minutes (21 CPU minutes), on a machine with a load average of 7 to 9.

The fast libraries left out of CORNERS for tx_logic were tried first and are not caught: with hold repaired at the slow corner alone, the fast corner's worst hold slack was still 0.0172 ns (0.0189 ns with both corners), because in the clean run the flow's hold repair of tx_logic found a worst hold slack of 14 ps before it inserted any buffer.
