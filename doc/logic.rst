Slice logic
===========

The slice's logic is synthesisable SystemVerilog in ``rtl/``, one module a file, in two tops. ``tx_logic`` runs on the sending die's word clock (clk1, 1 GHz) and its clk2 (2 GHz, rising edges on clk1's). ``rx_logic`` runs on the receiving die's own word clock, which has no fixed phase to the sending die's, and takes each lane's data from that lane's own clk2 through a FIFO. The two tops talk through a sideband of level signals, synchronised by two flops at each end. Lanes 0 to 15 carry data and lane 16 is the spare.

====================== ====================================================================================
module                 function
====================== ====================================================================================
tx_logic               sending die: sideband, pattern sources, repair onto the spare, one ser16to8 a lane
rx_logic               receiving die: one des8to16 and prbs_check a lane, clock detection, sequencer, registers
prbs_gen               PRBS7 (x^7 + x^6 + 1), sixteen bits a word, bit 0 first
training_pattern       the 128-bit training pattern as eight words
ser16to8, des8to16     16:8 at 2 GHz, and 8:16 with a FIFO into clk1, a bit slip, two-bit slips and a word delay
prbs_check             PRBS7 checker with an error count and lock, self-synchronising or at a fixed phase
lane_repair            steers the repaired lane onto the spare (sending die) or back from it (receiving die)
clock_detect           counts a lane's clk2 against clk1
deskew_search          deskew codes: sweep, run tracking, choice of eye centre, recentring and hops
train_seq              training sequence, time-outs, trim, word alignment, repair, recentring slots
slice_regs             register block
====================== ====================================================================================

Sideband
--------

The receiving die leads. ``rx_logic.sideband_out`` drives ``tx_logic.sideband_in`` and carries the request, and ``tx_logic.sideband_out`` returns the echo once the sending die has applied it. The sending die takes a new value only after it has held for two clk1 cycles behind its synchroniser, because the bits cross one by one.

===== ================ ===============================================================
bit   rx to tx         meaning
===== ================ ===============================================================
7     long_mode        cml_driver long pin of every lane and the clock lane
6:5   pattern          0 payload, 1 PRBS7 in step on all lanes, 2 training pattern in step
4     repair_valid     the spare carries data lane repair_lane's payload
3:0   repair_lane      data lane on the spare
===== ================ ===============================================================

===== ================ ===============================================================
bit   tx to rx         meaning
===== ================ ===============================================================
3     long_mode        echo
2:1   pattern          echo
0     repair_valid     echo
===== ================ ===============================================================

The receiving die judges an echo only against a request that has not changed since the previous cycle, and only after it has matched for two cycles, so a stale match is never taken for a new request.

Sending die
-----------

With pattern 0 each data lane sends its payload word, and the spare sends PRBS7, or the repaired lane's payload when repair_valid is set. With patterns 1 and 2 every lane, the spare included, sends the same word in the same cycle. Every lane word passes through its own ser16to8, lower byte first. The die reset is released on a clk1 edge, which is also a clk2 edge, so one synchroniser serves both clocks.

The training pattern is PRBS7 started at its run of six zeros, behind one extra zero. It holds the only run of seven zeros in its 128 bits, and that run opens word 0.

====== ========
word   value
====== ========
0      16'h6080
1      16'h9e28
2      16'hae68
3      16'he17c
4      16'hb648
5      16'hc6f6
6      16'h9dd2
7      16'hfea9
====== ========

Receiving die
-------------

Each lane has a des8to16 on its own clk2 and a prbs_check on clk1. des8to16 pairs the demux's groups into words (d0 of the first group is bit 0) and crosses them into clk1 through an eight-word FIFO with Gray pointers. The write enable of each entry and its complement are decoded a clk2 cycle ahead into flip-flops of their own, so that each storage bit takes a single AND-OR gate. Reading starts at two words and then runs every cycle. Only the write pointer crosses, through two flops into clk1, and the FIFO has no full check, because a full flag taken from a late copy of the read pointer would refuse writes near the level at which the FIFO runs. The depth of eight words is kept. The start level (2), the read side's synchroniser lag (up to 3) and the write side's lag (1) take six of them, and a whole-word delay taken from the read pointer in place of the delayed words would need the largest delay (3) and a word for a slip that wraps on top, ten words in all.

Behind the FIFO the word is delayed by a number of bits from 0 to 63 (``bit_delay``), which is the sum of its slip count and sixteen times ``word_delay``. A ``slip`` pulse adds one bit, ``slip_two`` adds two and ``advance_two`` takes two off. The bit part selects sixteen bits of the word and the one before it through four stages, eight bits first, and the word part selects the window or one of three delayed windows. Both selects are registered in both polarities from ``bit_delay``, so a slip reaches the words one cycle after ``bit_delay`` shows it. When the delay crosses a word boundary, one word leaves at the old delay's word.

The FIFO words, the previous word, the delayed windows and the output word carry no reset. Valid bits with a reset follow them through the pipeline. A window is valid when its word and the one before it were read in consecutive cycles, so a word that holds an unwritten entry or spans a gap in the reading is never valid (``word_valid``). When a lane clock stops, the words already written leave valid and the first word that the FIFO cannot deliver is invalid. Reading starts again at the start level when the clock returns. ``next_valid`` is ``word_valid`` one cycle ahead.

prbs_check counts words with an error, saturating at 255, while ``count_enable`` is set, and it acts only on valid words. In the self-synchronising mode each bit is checked against the two bits 6 and 7 before it, so any slip and any bit order pass, and an all-zero word counts as an error so that a silent lane never passes. The history of the last seven bits carries no reset, and the first seven bits of a word are checked against it only when the word before was valid too. In the fixed-phase mode each word is compared with the training pattern's word at the shared reference index. That word fans out to every lane, so rx_logic registers it from the sequencer's index. Lock is set after four consecutive clean words and cleared by an error or by ``clear``. A lane passes a measurement when it is locked and its count is zero at the end of the dwell.

``payload_valid`` is the sequencer's payload state and every used lane's word valid together: the sixteen data lanes, with the repaired lane's word taken from the spare. The lanes' part is registered from their ``next_valid``, which gives the same value a register nearer the port. Every payload word is zero while ``payload_valid`` is low, in the same AND-OR gate that takes the repaired lane's word from the spare, so the payload never carries an unknown bit. Each lane's choice of its own word or the spare's is registered a cycle after the repair, which changes only while ``payload_valid`` is low.

The forwarded clock is detected on the clk2 of lane 8 (``CLOCK_LANE``). A 4-bit counter runs free on that clock and is cleared only by the die reset, never by the held reset of the forwarded domain. Its Gray count crosses into clk1 through two flops. Over each window of 32 clk1 cycles 64 clk2 edges are expected, and a window within 8 of that is good. The clock is detected after five good windows in a row and is lost on the first bad one. The forwarded domain (every des8to16) is held in reset while the sequencer asks for it, and des8to16 releases it on each lane's own clk2.

Training
--------

train_seq steps through the states below. Every state has a time-out in clk1 cycles, counted from its entry, and leaves for the failed state when it runs out. A measurement settles for ``SETTLE_CYCLES`` (8), clears the checkers and counts over ``DWELL_CYCLES`` (8). It advances only while the echo matches the request, while deskew_search is not changing codes and while every lane not yet found dead delivers words, so a sideband that stops answering or a lane clock that stops holds the state until its time-out.

===== ============= ===================== ======== ====================================================================
code  state         time-out parameter    default  work
===== ============= ===================== ======== ====================================================================
0     reset         RESET_TIMEOUT         512      forwarded domain held, mode and PRBS7 requested, waits for the echo
1     clock detect  CLOCK_TIMEOUT         8192     16 cycles of guard, then waits for the clock, releases the domain
2     coarse trim   COARSE_TIMEOUT        8192     taps 0, 4 ... 40, each at codes 4, 13, 22, 31, 40, 49 and 58
3     deskew        DESKEW_TIMEOUT        2048     all codes 0 to 63 on every lane together, then the choice
4     fine trim     FINE_TIMEOUT          8192     taps out from the coarse tap both ways at the chosen codes
5     word align    ALIGN_TIMEOUT         1024     training pattern, slips to the marker, word delays, fixed-phase check
6     repair        REPAIR_TIMEOUT        512      spare assignment, waits for the echo
7     active        SLOT_TIMEOUT          1024     payload, each recentring slot and each return to payload timed
8     failed                                       holds until a retrain or a mode write
===== ============= ===================== ======== ====================================================================

Each time-out can be reached from outside the logic:

============= ====================================================================================
state         reached by
============= ====================================================================================
reset         an echo that never matches the requested mode and pattern
clock detect  a forwarded clock that never arrives (reported as cause 2, no clock)
coarse trim   a lane clock other than lane 8's that stops, or an echo that changes
deskew        the same
fine trim     the same
word align    an echo of the training pattern that never comes
repair        an echo of the repair that never comes (only when a lane is repaired)
active        an echo of the payload or of a slot's training pattern that never comes, or a lane clock that stops during a slot
============= ====================================================================================

A stop of lane 8's clock after detection is reported as cause 8 (clock lost) in the state where it happens.

Training of the typical loop in ``tests/cases/rtl/loop_bench.sv`` reaches the active state about 6.6 µs after reset. The reference ladder settles slowly after a trim change, so every trim change is followed by ``TRIM_SETTLE`` (128) cycles before the next measurement, and by twice that after a move of more than 8 taps.

Coarse trim
~~~~~~~~~~~

The reference ladder is shared by all lanes, so one trim code serves the slice. Before the deskew search the untrimmed threshold can sit 24.5 mV off an eye of 40 mV, so a lane could pass at no code. The coarse trim therefore sweeps every fourth tap (an eye of 40 mV spans eight), and holds each tap while the codes take seven values 9 apart, so that the ladder settles only eleven times. The spacing is 0.14 UI on a line of 1 UI and leaves no gap wider than 0.19 UI of phase on lines of 2 to 4 UI, so an eye 0.3 UI wide is met at one code or more. Each lane keeps the lowest and highest tap at which it passed at any code. The coarse tap is the middle between the highest of the lanes' lowest taps and the lowest of their highest taps. No lane passing anywhere ends in the failed state with cause 3.

Deskew search
~~~~~~~~~~~~~

All lanes sweep codes 0 to 63 together. deskew_search keeps each lane's state in a ring of 17 places that turns once a cycle, so one datapath serves all lanes, a lane a cycle, and a command takes one turn of the ring (17 cycles). The lane at the head of the ring has its sums formed and registered. A cycle later, in the ring's last place, they are compared and the lane's new state is registered, and a cycle after that it is written back. No cycle holds more than one addition. A step records the measured code while every lane already moves to the next one.

A lane keeps only what it must remember of the sweep:

============================== ===== ===============================================================
fields                         bits  content
============================== ===== ===============================================================
toggles                        2     phase toggles seen, up to three
unit_known, unit_codes         7     codes a UI (N), once measured or estimated
period_codes                   7     codes of one clock period
first_toggle, last_phase       7     code of the first phase toggle, and the phase at the previous code
in_run, run_start              7     run in progress, passing or failing, and the code it started at
has_centre, centre, width      14    kept complete run, its middle in half codes and its width
has_low, low_end               7     run that starts at code 0, and its last code
crossings, crossing            9     crossings seen, and the kept one's middle in half codes
============================== ===== ===============================================================

After the choice the 44 bits of the last five rows hold the chosen code (6), the reach (4), the code before a hop (6), the trial of a landing search (6), the landing of the next hop (6), its direction (2) and the hop flags (2). A lane thus keeps 60 bits, and the slice 1,020.

For each lane the passing codes are grouped into runs on the linear code axis, never wrapping from code 63 to code 0. A run bounded by failing codes at both ends is complete, and the complete run whose middle is nearest code 31.5 is kept. A failing run bounded by passing codes at both ends is a crossing between two eyes, and the crossing nearest code 31.5 is kept. Runs and crossings close in rising order of code, so a newly closed middle x lies nearer the middle of the line than the kept middle k exactly when x + k < 126 in half codes, and no distance is computed. The codes a UI (N) come from the lane's first two phase toggles, since the phase output toggles every UI of line delay, or else from its first two crossings. The first and third toggles give the codes of one clock period (two UI), and without a third toggle the period is taken as 2N.

After the sweep four more turns of the ring and two cycles make the choice. The first turn collects, for the slice, the largest N measured on any lane and a lower bound on N. A lane whose only runs are cut at both ends (the low run ending at a, the high one starting at b) bounds N from below by max(b, 63 − a), and a lane with a single phase toggle at code t by max(t, 63 − t). The first turn also keeps the widest complete run of any lane and the narrowest crossing between a low run and a high run of any lane. The lanes are alike, so an eye and a crossing add up to one UI. The slice's N is formed from these figures in the next two cycles. When no lane measured one, N is the widest complete run plus the narrowest crossing plus one, or the slice's lower bound if that is larger, and when no lane shows both a complete run and such a crossing, N is taken a quarter of the way from the slice's bound to 63 (a line of exactly one UI).

The second turn gives a lane without its own N the slice's. The third replaces the kept crossing by the eye centre beside it that lies nearest the middle of the line. Of the points N/2 and 3N/2 codes either side of the crossing, that centre lies on the middle's side of the crossing, and 3N/2 away only when the crossing lies more than N codes from the middle. It always lies inside the line. The fourth turn chooses each lane's code. The candidates are the kept complete run's middle, if the run is shorter than N codes (a longer run holds two eyes whose crossing no code hit), and the eye centre beside the crossing. The run's middle is taken when it lies within N/4 of that centre, because it measures the eye directly, and otherwise the candidate nearer the middle of the line. A run cut by an end of the line is never taken as centred while a crossing exists. A lane with no passing code is dead, and no lane passing ends in the failed state with cause 3.

Each lane keeps a reach for recentring: a quarter of its run's width, or N/8 when its code came from a crossing.

A hop takes two turns. The first works out where each lane would land and in which direction, and the second moves the lanes that ``hop_enable`` allows and pulses their slips. A trial of the landing search, its settling and the undo take one turn each.

Each lane's code walks to its target every four cycles by one step, which ends at the next multiple of ``WALK_STEP`` (8) toward the target, or at the target once both lie in one block of ``WALK_STEP`` codes. A step is therefore at most ``WALK_STEP`` codes, never passes the target and needs no subtraction, and a walk takes at most one step more than it would in whole steps of ``WALK_STEP`` codes. ``WALK_STEP`` must be a power of two. The walk stays with each lane rather than with the ring, because a walker at the ring's head would step a lane once in 17 cycles instead of every four, which would lengthen every recentring slot and landing search.

``busy`` is made of registers. It holds from a command's acceptance until its last lane's new state is registered, and from a target's writing until the walk has reached it, one cycle after the code. A step other than the last does not hold it, because the ring records a step while the next measurement runs. The ring, the registers between its places and the targets carry no reset, because a command writes every field before any command reads it, and the walk starts only once a sweep start or a coarse-trim code has set every target. The codes, ``busy`` and the per-lane outputs are reset.

In the deskew testbench (a behavioural table model, eyes 0.3 to 0.93 UI wide, straight and bent tables, three offsets of the line delay and 34 eye phases) the chosen code lies within 0.1 UI of the eye centre nearest the middle of the line on every table tried, and the worst errors (printed by ``pytest -s tests/test_rtl_deskew.py``) are:

============ ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
table (UI)   1.0     1.1     1.2     1.3     1.4     1.5     2.0     2.5     3.0     4.0
worst (UI)   0.043   0.041   0.043   0.080   0.044   0.040   0.061   0.069   0.043   0.093
============ ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

Tables of 2 UI or more always show two phase toggles. On a shorter table with one toggle in the line, where no lane shows two crossings, N cannot be measured from the sweep (one instance of each feature lies in the line), and the estimate above from an eye and a crossing on different lanes keeps the error under 0.1 UI. Lanes whose deskew lines differ in codes a UI by more than a few percent would make the slice's N a poorer estimate.

Fine trim
~~~~~~~~~

At the chosen codes the taps are walked one at a time from the coarse tap upward until every lane fails or tap 40 is reached, and then from the tap below the coarse tap downward until every lane fails or tap 0 is reached. A lane takes part in the slice's trim only when both edges of its eye were found, that is, when it failed at the last tap of each direction. The trim is the middle of the taps at which every such lane passes, rounded up. A lane without both edges is flagged in ``TRIM_FLAGS``, and a lane that passes at no tap is dead. No lane with both edges, or no tap common to them, ends in the failed state with cause 4.

Word alignment
~~~~~~~~~~~~~~

The sending die sends the training pattern in step on all lanes. Each lane watches its valid words for the marker (bits 0 to 6 zero and bit 7 one, which only word 0 holds) for ten cycles, and a lane that has not seen it slips one bit, up to sixteen times. A lane that finds the marker records the clk1 cycle modulo 8, and the cycle is also marked in a set of eight flags shared by the lanes. The latest lane is the one that every other aligned lane trails by at most three words, which is the first marked cycle with no marked cycle one to four cycles after it, and each lane's word delay is its distance behind it. When no lane is three words behind, every lane gets one more word, which keeps the bit delay clear of zero for a hop. A lane that never finds the marker is dead and keeps a word delay of 0. A skew beyond three words ends in the failed state with cause 5. The reference index is then taken from the lowest aligned lane's marker, and every lane is checked at the fixed phase. That lane is held in a register a cycle behind the aligned and dead lanes, which the settling wait before the marker is taken covers. A lane that fails is dead. Lanes 1, 15 and 17 bits apart align this way, because both the slip and the word delay are per lane.

Repair
~~~~~~

One dead data lane goes onto the spare (repair_valid, repair_lane), and rx_logic then takes that lane's word from lane 16. A dead spare with sixteen good data lanes goes active with ``no_spare`` set. Two dead data lanes end in cause 6 and a dead data lane with a dead spare in cause 7.

Recentring
~~~~~~~~~~

In the active state, when recentring is enabled, a slot opens every ``INTERVAL`` clk1 cycles. payload_valid drops, the training pattern is requested, and once the echo has come back the reference index is taken again from the marker. Every lane is measured at the fixed phase at its code less its reach and at its code plus its reach. A lane that passes on one side only moves one code toward that side. A lane whose code lies within its reach of an end of the line then hops by the codes of one clock period toward the middle, as long as its bit delay stays in range. A move to a later sample skips two bits in the demux's groups, so des8to16 delays by two more bits (``slip_two``), and a move to an earlier sample repeats two bits, so des8to16 takes two off (``advance_two``). The lanes are measured again at the fixed phase, which passes only when the lane sits in an eye and its words are still aligned.

After word alignment every code walks to its new value by at most 8 codes (``WALK_STEP``) every four cycles, which is under a UI on any table of up to 4 UI. A jump of a UI or more toward code 0 would make the deskew line's next output edges fall at or before the previous one and merge, and the bits that the lane then skips or repeats would depend on exactly how far it jumped. With steps under a UI no edge merges, and a lane's bit offset is a function of its code alone, so the two-bit slip above and its reversal always match the move.

The codes of a clock period are measured in training, but the tables drift with supply and temperature afterwards (a line trained at the fast corner and running at the slow one has fewer codes a UI), so a hop can land off the eye or would leave the line. A hop that would leave the line stops at its reach from the end. A lane whose landing fails is searched around it at its reach, then twice its reach and so on, alternately above and below, for ``RETRIES`` (12) trials, each checked at the fixed phase. The first code that passes becomes the lane's code, and the distance from the code it left becomes its codes of a clock period for the next hop. A lane that passes at no trial is moved back with the opposite slip and flagged in ``HOP_FLAGS``.

A final measurement leaves its error counts in the ``ERRORS`` registers, then payload is requested again and payload_valid returns 16 cycles after its echo, once every used lane delivers valid words. Every move of a code and every slip is made inside the slot, while payload_valid is low. The payload is never probed, because the sending die sends the training pattern throughout the slot. A slot without a hop takes about 210 cycles, and a lane moves one code a slot, so it follows drift up to one code step per interval and slot (2.1 ps in 0.41 µs at the top of a bent 2.5 UI line with an interval of 200 cycles).

Mode change and retrain
~~~~~~~~~~~~~~~~~~~~~~~

An accepted write to ``MODE`` or ``PEAK`` and a write of 1 to ``CONTROL`` bit 0 send the sequencer to the reset state. It holds the forwarded domain, requests the new mode on both dies, and after the echo waits out the guard before it looks for the clock, which stops for a while after the sending driver changes mode. The lost-clock check applies from coarse trim on, and a clock that stops after detection ends in cause 8.

Status
------

============ ============ ==========================================================
cause code   name         meaning
============ ============ ==========================================================
0            none         not failed
1            time-out     the state in ``failed_state`` ran out of time
2            no clock     the forwarded clock was not detected within CLOCK_TIMEOUT
3            no eye       no lane passed in the coarse trim or the deskew sweep
4            trim         fine trim found no lane with both edges, or no common tap
5            align        no lane aligned, or the lanes span more than three words
6            two dead     two or more data lanes dead
7            spare dead   a data lane dead and the spare dead too
8            clock lost   the forwarded clock stopped after detection
============ ============ ==========================================================

Registers
---------

The register port runs on clk1. Read data is valid the cycle after ``reg_read``. A write is registered at the port and takes effect two cycles after ``reg_write``, so that the range checks do not share the core's half of the cycle. A write with a value outside its field's range, or to a read-only or unused address, is refused: ``reg_refused`` pulses for one cycle, two cycles after ``reg_write``, and the sticky bit in ``STATUS`` is set. Reserved bits read as 0 and must be written as 0.

======= ============ ====== ==========================================================================
address name         access fields
======= ============ ====== ==========================================================================
0x00    MODE         rw     [0] long mode, and any accepted write retrains
0x01    CONTROL      rw     [0] retrain (write 1, reads 0), [1] recentring enable (reset 1), [2] clear the refused bit (write 1, reads 0)
0x02    INTERVAL     rw     [15:0] recentring interval in clk1 cycles, 64 to 65535, reset 4096
0x03    STATUS       r      [3:0] state, [7:4] failed cause, [11:8] failed state, [12] active, [13] failed, [14] payload_valid, [15] a write was refused
0x04    REPAIR       r      [0] repair_valid, [4:1] repair_lane, [5] no_spare
0x05    TRIM         r      [5:0] trim code
0x06    DEAD         r      [16:0] dead lanes
0x07    TRIM_FLAGS   r      [16:0] lanes trimmed without both eye edges
0x08    HOP_FLAGS    r      [16:0] lanes whose hop failed the check and was undone
0x09    CODES0       r      deskew codes of lanes 0 to 4, lane 5k + i at [6i+5:6i]
0x0A    CODES1       r      lanes 5 to 9
0x0B    CODES2       r      lanes 10 to 14
0x0C    CODES3       r      lanes 15 and 16
0x0D    PEAK         rw     [1:0] short-mode peaking code, reset PEAK_SHORT_RESET; [3:2] long-mode peaking code, reset PEAK_LONG_RESET; a write with any of bits 31:4 set is refused, and any accepted write retrains
0x10    ERRORS0      r      error counts of lanes 0 to 3, lane 4k + i at [8i+7:8i]
0x11    ERRORS1      r      lanes 4 to 7
0x12    ERRORS2      r      lanes 8 to 11
0x13    ERRORS3      r      lanes 12 to 15
0x14    ERRORS4      r      lane 16
======= ============ ====== ==========================================================================

At reset the mode is short (0), so a slice that must run long is trained once after reset and again after the write to ``MODE``.

rx_logic's output ``peak`` sets the peaking code of every lane's equaliser. It is the ``PEAK`` field of the mode that the sequencer requests, so a write to ``MODE`` changes the code together with the mode, in the reset state, and the code is known as soon as reset is asserted. A write to ``PEAK`` retrains because the trim and the deskew codes found under the old code no longer hold. The reset values are the codes chosen for each mode on the model at the slow corner (the model manual), and the chip runs them at every corner. The benches read them from ``rtl/slice_regs.sv`` through ``decks/peaking.py``, so they must stay plain decimal or sized literals there.

Parameters
----------

rx_logic takes the time-outs of the table above as parameters, and also ``FIFO_DEPTH`` (8), ``SETTLE_CYCLES`` (8), ``DWELL_CYCLES`` (8), ``TRIM_SETTLE`` (128), ``INTERVAL_DEFAULT`` (4096) and ``CLOCK_LANE`` (8). slice_regs takes the peaking codes' reset values, ``PEAK_LONG_RESET`` and ``PEAK_SHORT_RESET``, which rx_logic leaves at their defaults. train_seq also takes ``RETRIES`` (12), the trials of a hop's landing search. SETTLE_CYCLES and DWELL_CYCLES together must cover the 17 cycles that deskew_search takes to record a step, or a step is lost. train_seq sizes its state timer from the largest time-out and its wait counter from the largest of its waits (twice TRIM_SETTLE with the defaults), so a larger parameter widens them. FIFO_DEPTH must stay 8 for the depth budget given under the receiving die.

Cell count
----------

Both tops are counted with the flow's own synthesis (the flow manual's configuration: slang front end, ``CORNER = WC``), which reports cells and area in ``reports/asap7/<top>/base/synth_stat.txt`` of its run folder.

========== ============================ ============================
top        before the restructure       now
========== ============================ ============================
tx_logic   2,363 cells, 404 µm²         2,625 cells, 462 µm²
rx_logic   42,000 cells, 5,940 µm²      27,826 cells, 5,008 µm²
total      44,363 cells                 30,451 cells
========== ============================ ============================

The figures before are of commit 78bc3bc (21 December 2026) and those now of the flow bench in the clean-clone CI run recorded in ``runs/ci.txt`` (commit 8bc442d, 22 December 2026); the one-UI sum of the deskew search added 65 cells to rx_logic against the CI run of 5236152. tx_logic grew by the falling-edge output stage of ``ser16to8`` (eight flip-flops a lane) and the registered lane choice of ``lane_repair``.

Each module was also counted alone with Yosys on the kit's slow (SS, RVT) Liberty files from ``$FLOW_HOME/platforms/asap7/lib/NLDM``, the compressed ones unpacked first:

.. code-block:: text

   read_slang rtl/*.sv --top deskew_search
   synth -flatten -top deskew_search
   dfflibmap -liberty asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
   abc -liberty asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib -liberty asap7sc7p5t_AO_RVT_SS_nldm_211120.lib \
       -liberty asap7sc7p5t_OA_RVT_SS_nldm_211120.lib -liberty asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib \
       -liberty asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
   opt_clean
   stat

with the receiving ``lane_repair`` read as ``-G RECEIVE=1``. Note that ``read_slang`` keeps only the last of several ``--top`` options.

================ ============ ============
module           before       now
================ ============ ============
des8to16         1,408        781
prbs_check       179          165
deskew_search    9,303        5,229
train_seq        4,868        3,648
slice_regs       525          471
clock_detect     165          175
lane_repair      553          345
================ ============ ============

The counts before are of commit 78bc3bc. Those now were made with the recipe above on 21 December 2026 on the restructured modules, before the write port of ``slice_regs`` was registered (38 more flip-flops), and were not repeated on the final commit; the tops' counts above are the final ones. Most of the saving is in flip-flops without reset: the kit's only flip-flop with an asynchronous reset has an inverted output, so each such register takes a second cell. rx_logic has 2,943 flip-flops with a reset of its 7,753 (Yosys count), against 5,127 of 7,303 before.

The total still misses the budget of 8,000 cells by a factor of 3.8. The seventeen lanes' ``des8to16`` alone take about 13,300 cells, of which the FIFO storage is 2,176 flip-flops, and the depth budget of review R30 keeps the FIFO at eight words and the three delayed words. The budget is listed as missed in ``signoff/pending`` (``logic_cells``).

Timing
------

Both tops meet the word clock of 1 ns and the lane clocks' 500 ps at both corners with a 5 % derate, on the flow's extracted parasitics (the logic flow manual gives the constraints and the measurement). The figures are of the flow bench in the clean-clone CI run recorded in ``runs/ci.txt``; the paths were read from that run's timer logs.

========== ======== ============ ====================================================================================
top        corner   worst slack  path
========== ======== ============ ====================================================================================
tx_logic   ss setup 15.3 ps      ``ser16to8``'s falling-edge register to ``lane_bits``, against the 125 ps that mux8to2's latch and the wire take; reset recovery of the serialiser's registers 17.3 ps
tx_logic   ss hold  44.2 ps      ``ser16to8``'s word register to its group register, on clk2
tx_logic   ff setup 185.5 ps     ``ser16to8``'s group register to its falling-edge output register, half a clk2 cycle
tx_logic   ff hold  18.6 ps      ``ser16to8``'s word register to its group register, on clk2
rx_logic   ss setup 51.6 ps      ``reg_address`` from the core to the read data register of ``slice_regs``; the lane clocks' worst is 138.7 ps, from ``lane_bits`` into a FIFO word
rx_logic   ss hold  46.1 ps      removal at a lane's write pointer, from its reset synchroniser
rx_logic   ff setup 159.2 ps     ``lane_bits`` into a FIFO word
rx_logic   ff hold  19.9 ps      removal at a lane's write pointer, from its reset synchroniser
========== ======== ============ ====================================================================================

While it was restructured, ``deskew_search`` was timed alone at ss in development runs of the flow's steps: its worst path had +245 ps after synthesis and +140.6 ps after placement, with the flow's parasitic estimate. Before the restructure the worst setup slack of rx_logic after the clock tree was −1,603 ps (review R27).

Known limits
------------

The cell count misses its budget by a factor of 3.8, as given above.

On deskew tables shorter than 2 UI with a single phase toggle in the line, the codes a UI are estimated (see the deskew search). With the estimate from a quarter of the way to 63 alone, the logic bench's 1.0 UI table placed its worst lane 0.109 UI from an eye centre; with the eye-and-crossing estimate the worst lanes of the 1.0 to 4.0 UI tables lie 0.036 to 0.077 UI from an eye centre (the logic bench's run recorded in ``runs/logic.txt``).

A lane follows drift of at most one code a slot. Drift faster than one code step per interval and slot walks the sampling point out of the eye, and the lane's payload words are wrong until it is retrained.

Tests
-----

The tests in ``tests/test_rtl_*.py`` compile Icarus testbenches from ``tests/cases/rtl`` into a temporary folder. The reset test compiles the logic bench's own reset testbench, ``tb/reset_bench.sv``, so that the unit test and the logic bench's ``logic_reset`` row read one bench.

============================ ================================================================================
file                         checks
============================ ================================================================================
test_rtl_icarus.py           the shared runner: figures are read strictly, a bench that fails to compile or never finishes fails
test_rtl_prbs.py             prbs_check against prbs_gen: zero errors and lock on a clean stream, a flipped bit counted once at the fixed phase and once or twice (bit 2, bit 12) when self-synchronising, a word of slip passing only the self-synchronising check, five unknown words marked invalid leaving the count at zero and the lock set, a flip in the first word after them still counted, a silent lane never locking, lock after four words, saturation at 255
test_rtl_deskew.py           deskew_search against a table model of 1.0 to 4.0 UI with the eye phase swept over a UI: the chosen code within 0.1 UI of the centre nearest the middle; a hop of 31 to 32 codes on a 4 UI table and 42 on a 3 UI table, with slip_two upward, advance_two downward, the undo reversing both, and the codes walking there in steps of 8; on 1, 2 and 4 UI tables the probes and retries at the lane's reach either side of its code, the reach taken from the lane's own run on tables of 2 UI or more, and the landing of a hop, the second hop and the undo after giving up; sixteen lanes at one phase and one lane half a UI away with a 0.93 UI eye on 1.0 to 1.2 UI tables, the odd lane in each of the 17 places of the ring in turn, so that in one run it is the gather's last lane and alone changes the slice's codes a UI, each lane's chosen code within 0.1 UI of the centre nearest the middle
test_rtl_des8to16.py         des8to16 on a PRBS7 stream: one slip moves the words one bit later, slip_two two, advance_two two earlier, eight slips of two cross a word boundary (1 to 17 bits), each word of delay adds sixteen up to the largest (49 bits); a stopped lane clock: the words left in the FIFO and the delayed ones leave valid and match the stream, then no word is valid and the FIFO flags its underflow; reading restarts when the clock returns
test_rtl_regs.py             slice_regs: reset values, accepted writes, six refused writes with their pulses and sticky bit, the sticky bit cleared, every field's packing; the peaking codes' reset values as ``decks/peaking.py`` reads them and, in a second block, unequal ones, a write of both fields with its retrain and a refused write with bit 4 set
test_rtl_reset.py            both tops: no unknown output bit while reset is held or in 200 cycles after it, with the lanes' inputs unknown, and the receiving die again with no forwarded clock (no lane clock toggles); the bench is the logic bench's reset test
test_rtl_repair.py           lane_repair: every received word zero while not enabled, each lane's own word, the repaired lane's word from the spare a cycle after the repair, and the sending die's spare carrying the repaired lane or its idle word
test_rtl_synth.py            both tops read by Yosys with read_slang, processed and checked, and a missing module failing
test_rtl_loop.py             both tops around a behavioural link: training, repair, closed spare, two dead lanes, missing clock, thresholds 24.5 mV off with a 40 mV eye, a mode change, a time-out planted in each state, drift in both directions through hops, lanes 1, 15 and 17 bits apart
============================ ================================================================================

Two changes were planted in copies of ``deskew_search`` on 21 December 2026 and ``tests/test_rtl_deskew.py`` run on each. With ``far`` inverted where it chooses the centre's distance from the crossing, 9 of its 26 tests failed. With ``ESTIMATE_CYCLES`` set to 0, so that the step that sets each lane's codes a UI may start before the slice's estimate has passed its two registers, all 26 passed, because no case changed the estimate in the gather's last lanes.

The case with one lane half a UI from the others was added for that reason. It first found a miss of the product on the 1.0 UI table. The whole eye's width (58 codes) and the cut lanes' gap (5 codes) added up to 64 codes, one more than the 63 of a UI, so the slice rejected the pair and fell back to 47 codes a UI from a quarter of the way to 63, and every lane whose eye was cut by both ends of the line chose code 53, 0.14 UI from the centre at the line's end. A 0.6 UI eye on an unbent 1.0 UI table, with the line's own delay 0.7 or 1.3 UI from the sampling delay, missed in the same way (37 and 26 codes, 0.111 UI); it was found while the case was chosen and is not among the test's cases. Each run is read to a code, so on a line of exactly one UI the sum can come to 64, and deskew_search now takes 64 as 63. On 22 December 2026, with that change, the product passed all 32 tests of ``tests/test_rtl_deskew.py``, and a copy with ``ESTIMATE_CYCLES`` set to 0 failed 4 of them, all of them cases of the new test. Before the change the same copy failed 3, on the 1.1 UI table at either phase and the 1.2 UI table at phase 0, only in the run whose odd lane (lane 10) is gathered last, and only in the first lane of the next step (lane 13), which read 44 codes a UI in place of 57 on the 1.1 UI table and chose a code 0.12 to 0.15 UI from the centre. The logic bench and the loop tests were not run on that copy.

The loop tests take about 15 CPU minutes, so ``make unit`` and CI leave them out and ``make rtl-loop`` runs them and records the result in ``runs/rtl_loop.txt``. The loop testbench (``tests/cases/rtl/loop_bench.sv``) models each lane's sampling instant as its code's delay on a slightly bent table plus the lane's offset, with random bits outside the eye or outside the threshold window, and closes the sideband directly.
