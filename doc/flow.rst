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

The clock tree builder names its buffers and nets after the clock's root net, so rx_logic's lane clocks, bits of the port bus ``lane_clk2``, gave names such as ``clkbuf_4_3_0_lane_clk2[11]``. The flow's extractor writes them escaped in ``6_final.spef``, and OpenROAD's timer reading that file back found none of them (warning STA-1648): 578 instances and nets of the seventeen lane clock trees, whose 306 drivers were left partly without parasitics. The bench's check of unannotated drivers stopped the first whole run of rx_logic there (21 December 2026). ``flow/clock_names.tcl`` renames them in the flow's final step, before the database, netlist and parasitics are written; it changes names only. The final step rerun with it on that run's routed database gave no STA-1648 warning and no unannotated driver with a load. After the CI run of ``runs/ci.txt`` its patterns were narrowed to the two kinds of name seen there, ``clkbuf_`` instances and ``clknet_`` nets (289 each); the final step rerun on the same routed database with the narrowed script renamed the same 578 and the bench's measurement gave the same figures, as did the later clean-clone CI run of ff4566e (``runs/ci.txt``).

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
   * - ``deskew_code``, ``trim_code``, ``long_mode``, ``peak``, ``sideband_out``
     - output delay 500 ps on clk1_core
     - registered on clk1 (``peak`` through the select of the requested mode) and held to the same budget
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

The bench ran in the clean-clone CI run recorded in ``runs/ci.txt`` (commit 8bc442d, 22 December 2026), where it started 24 minutes in, beside the other benches for its first part and nearly alone during rx_logic's route. Its printed lines are in ``runs/flow.txt``. Both tops meet every row.

================================= =============== ===============
figure                            tx_logic        rx_logic
================================= =============== ===============
route_violations                  0               0
setup_slack_slow_ns               0.0153          0.0516
hold_slack_slow_ns                0.0442          0.0461
setup_slack_fast_ns               0.1855          0.1592
hold_slack_fast_ns                0.0186          0.0199
derate_pct                        5.0             5.0
cells (after synthesis)           4,356 (2,625)   29,769 (27,826)
area_um2 (after synthesis)        575.8 (462.2)   5,369.8 (5,007.5)
power_tt_mw                       2.90            30.6
minutes, cpu_minutes              5.3, 12.8       39.0, 124.4
================================= =============== ===============

============================ ============== ===============
step, wall s (CPU s)         tx_logic       rx_logic
============================ ============== ===============
synth                        10 (9)         49 (50)
floorplan                    21 (21)        47 (50)
place                        37 (45)        190 (286)
cts                          13 (14)        66 (98)
route                        206 (648)      1,825 (6,792)
finish                       22 (23)        118 (143)
============================ ============== ===============

Of rx_logic's route, the global route with its repair took 292 s (937 CPU s) and the detailed route 1,524 s (5,848 CPU s, up to 10.6 GB); the detailed route started at 8,850 violations and reached 0 in its seventh iteration. tx_logic's detailed route took 170 s (555 CPU s, up to 2.6 GB). The whole bench took 44 minutes and 137 CPU minutes, of which rx_logic's detailed route was about 70 %. The timing paths behind the slacks are described in the slice logic manual (Timing).

Earlier runs on 21 December 2026, each noted with its cause and fix in the design notes:

- tx_logic first failed setup at both corners on ``lane_bits`` (−0.1848 ns at ss, −0.0248 ns at ff), because ``ser16to8`` launched its bits on clk2's rising edge for mux8to2 to latch on the falling edge through 141 ps of the logic's clock tree. ``ser16to8`` now launches on the falling edge (design review C1).
- rx_logic before the restructure synthesised to 42,000 cells and had −1,800 ps of setup slack on clk1 after placement (review R26 and R27).
- A run of the restructured rx_logic through the clock tree, with the payload still gated after its registers, ended the tree's repair with −123 ps on 347 payload endpoints (design review C3). With the payload's registers at the port, their outputs still had under 250 ps of a budget taken against clk1 at the port, because the block's own clock tree takes about 270 ps at ss; the ports facing the core are now budgeted against a virtual copy of clk1 at the core's leaves (Constraints).
- The first whole run with those constraints routed clean and met its slacks in the flow's own report, but the bench stopped on 306 lane clock tree drivers whose parasitics the timer had not found, named after bits of ``lane_clk2`` (Configuration). With the names changed in the final step of that run, the bench's measurement gave the figures above to the last digit.

Layout fault
------------

``tests/faults/flow_tx_route_cut_short.patch`` sets ``DETAILED_ROUTE_END_ITERATION = 1`` in ``flow/tx_logic.mk``, as a debugging setting left behind would. The detailed route of tx_logic then stops after its second iteration with violations left, the bench stops after tx_logic, and row flow_route fails. In the CI run of ``runs/ci.txt`` signoff's fault check caught it through flow_route with 51 violations; the planted run took 4.7 minutes (11.4 CPU minutes) against the clean bench's 44 minutes (137 CPU minutes), and the fault check with all four planted faults took 1,109 s. Two earlier planted runs on 21 December 2026, on the sending logic before ``ser16to8``'s falling-edge launch, gave 61 violations each in 9.7 and 10.7 minutes on a machine with a load average of 7 to 9.

The fast libraries left out of CORNERS for tx_logic were tried first and are not caught: with hold repaired at the slow corner alone, the fast corner's worst hold slack was still 0.0172 ns (0.0189 ns with both corners), because in the clean run the flow's hold repair of tx_logic found a worst hold slack of 14 ps before it inserted any buffer.
