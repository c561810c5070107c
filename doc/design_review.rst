Design review
=============

The plan of the channel was reviewed before design work, and a second review of the plan and the specification followed.
Each finding that held is listed below with its failing case, its severity, the fix taken into the design, and the bench figure or test that covers it.
Figures named here come from the benches of the ``signoff/presto_strobe.toml`` configuration, and the run that gave each value is listed in the datasheet.
A cover marked *open* has no test yet, and the finding stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1 switch overdrive
     - At slow and -40 C a 1.08 V gate leaves the switch with no overdrive at the top of the stored span.
     - serious
     - Short switch NMOS (7 um by 0.13 um) whose gate is bootstrapped to 1.20 to 1.26 vdd while tracking; 1.58 V gate to bulk at fast.
     - ``bandwidth`` at slow at -40 and 85 C with the pin at the bottom, middle and top (``bw_bottom_mhz``, ``bw_middle_mhz``, ``bw_top_mhz``); ``buffer_dc`` prints ``overdrive_top_v`` at every corner (``make op-benches``, with the schematic of the array, since the extraction renumbers its devices); ``dll`` prints ``boost_max_v``.
   * - R2 pair range
     - A long follower puts the stored top above the PMOS pair's input range at slow.
     - serious
     - Follower 240 um by 0.13 um, Vgs 0.58 to 0.62 V at slow and -40 C; pair n-well tied to its source; 5 uA tail in weak inversion.
     - ``comparator_op`` at slow with the input at 0.52 V prints ``tail_vsd_v`` and the delay spread over bottom, middle and top inputs.
   * - R3 real loads
     - The bandwidth budget left out the idle switches, sink drain and wire on the bus.
     - serious
     - Follower gm about 30 mS at 2 mA, switch R_on under 350 ohm at the top.
     - ``bandwidth`` prints ``bus_cap_ff`` and ``cell_cap_ff`` beside ``bw_mhz``.
   * - R4 slewing
     - At 0.8 mA the follower slews on a full-span 300 ps edge and widens the pulse.
     - serious
     - About 2 mA while recording.
     - ``pulse`` prints ``rise_lag_ps`` and ``fall_lag_ps`` beside ``width_error_ps``.
   * - R5 gated clock
     - The unpaired last edge drives the pump to a rail while the clock is gated.
     - serious
     - The phase detector is held in reset while the clock is gated, and the first reference edge after release is blanked.
     - ``dll`` hold case: 8.2 us gated, then restart, printing ``hold_vctl_change_mv`` and ``restart_delay_error_ps`` The control voltage moves by 3 to 6 mV at tt and slow, partly the bench's own 1 Tohm node shunt, and by 68 mV at fast and 85 C, where the pump's off switches leak; that is about 1 ns of line delay against the 1 ps budget, so the hold stays open (pending). The restart figure pairs the wrong edges when the line restarts far off (4242 ps at slow and -40 C).
   * - R6 trigger index
     - The index was decided on another path than the stop, so about 40 % of trigger phases named the wrong cell at slow.
     - serious
     - strobe_control captures the 16 enable-latch outputs 1 ns after run falls; the logic encodes the leading edge of that word (see S2).
     - Trigger sweep, ``make trigger-sweep``, run with 20 ps steps: every fast phase and the tt phases named the newest written cell, but at slow the captured word was empty for trigger phases of 100 to 180 ps, so the index is undefined there (open, in pending).
   * - R7 stray window
     - A flop enable lets the first refused cell open for 20 to 40 ps.
     - serious
     - The enable is a latch (see S4 for the tap it is latched on).
     - Trigger sweep, peak switch gate of the first refused cell: under 0.6 mV at every phase run.
   * - R8 lock
     - Lock could not be declared against one period with a 4 ps static offset.
     - serious
     - Lock is measured against the settled delay, which must lie within 10 ps of one period; pump current is copied from the line's starving device.
     - ``dll`` prints ``settle_error_ps`` and ``ripple_ps`` beside ``lock_cycles`` at three corners and both temperature ends. The settled delay is 12 to 34 ps off at fast, tt -40 C and slow 85 C, so the lock row is open.
   * - R9 leakage
     - With the bus at ground, held switches leak at fast and 85 C.
     - serious
     - While converting the follower is cut to a 40 uA holding sink and a clamp follower holds the bus near mid-span.
     - ``hold_droop`` at every corner, vin at 0 V and at vdd: at fast the bottom cell rises 4.7 mV and 7.5 mV over 8.2 us. The clamp holds only the low side, so the high case is open.
   * - R10 logic power
     - Clocking every capture register at 500 MHz costs about 5 mW.
     - serious
     - Each cell register latches the Gray count on its comparator edge; only the counter and sequencer use the 500 MHz clock.
     - Flow power report (open: no flow yet).
   * - R11 CPU
     - A 150-cycle lock run of the whole strobe costs 9 to 17 CPU minutes.
     - serious
     - Lock runs on the line with the strobe inputs as tap loads; the strobe instants come from a short run at the lock voltage; channel records start from a searched lock voltage.
     - CPU time of every bench in the datasheet.
   * - R12 bias noise
     - An 80:1 mirror from 10 uA adds about 0.17 mV at the cell.
     - moderate
     - Sink gate filtered by 10 kohm of rppd into 4 pF of cap_cmim and about 250 pF of NMOS gate, near 50 kHz.
     - ``noise`` prints the switch, follower, sink, filter and bias_gen contributions apart.
   * - R13 tiny ramp
     - A 3 mV ramp passes the linearity row whatever the conversion does.
     - moderate
     - The slow ramp crosses 0.76 to 1.04 V over the 16 instants, and a record spanning under 200 LSB gives no figure.
     - ``tests/test_measure.py::test_flat_record_gives_no_linearity_figure``.
   * - R14 early trigger
     - A trigger in the first turn after arm mixes two records.
     - moderate
     - ``valid`` rises only after three line clock edges with run high.
     - Logic bench, every eighth record triggered after one turn; a channel record 2 ns after arm is open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1 idle hold
     - The loop capacitor is held from done until the next arm, without limit.
     - serious
     - The logic raises line_en again when done rises, so the line relocks while idle with run low, and no hold outlasts one conversion.
     - Logic bench checks line_en at done; ``dll`` hold case covers the longest conversion.
   * - S2 index race
     - The capture latch and the enable latch of one cell decide the same race apart, so the index can name the newest cell as the oldest.
     - serious
     - The index is encoded from the enable-latch outputs themselves, captured about 1 ns after run falls.
     - Logic bench checks the encoding; on transistors the sweep names the newest cell at fast and tt, and fails at slow for half the phases because the capture comes too late (open).
   * - S3 lighter bus
     - The last three cells close with fewer cells tracking, so the follower delay shrinks and they sample early.
     - moderate
     - None yet.
     - Open, in pending.
   * - S4 own-tap latch
     - A stop just before tap k leaves the enable high for a latch delay while tap k already opens the window.
     - serious
     - Cell k's enable is latched on tap k-2, so it settles 500 ps before the window opens and holds until after it closes.
     - Trigger sweep: the first refused cell's gate stayed under 0.6 mV at every phase run at slow, tt and fast.

Review of the first landing
---------------------------

The whole channel was run on a clean clone and against records that its benches did not make, and its netlists and waveforms were read.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1 line offset
     - The settled line delay is -34 to +28 ps from one period at fast, tt -40 C and slow 85 C, so there is no lock figure there.
     - serious
     - Not fixed. Two more pumps, steered with an idle node held by a buffer and their up current matched by a replica loop, were built: the first settled 14.9 ps short at tt and 85 C and corrected only 0.087 of the error per cycle, the second settled within 10 ps at one of the six points. Both are recorded in the line's design notes and not used.
     - ``dll`` prints ``settle_error_ps`` at every point and sample, ``pump_charge`` the net charge per cycle at zero phase error from 0.5 to 0.9 V, split into the reset overlap and what follows. The lock row stays open.
   * - T2 capture too late
     - An inverter chain in strobe_control outlasts the newest enable at slow, so the captured word is empty for a third of the trigger phases.
     - serious
     - The capture is timed by three delay_stage cells on vctl, each loaded as a tap is, so it follows the line at every corner.
     - Row ``trigger_index`` (``linearity``, which runs the five phases that failed from its locked state, every corner; the figures below are from the ``trigger_phases`` bench that ran them before): no wrong index at tt, slow and fast, 701 to 1137 ps of margin on both sides. ``make trigger-sweep`` ran all 25 phases at tt, slow and fast with no wrong index (margins of at least 701 and 991 ps), and ``make trigger-sweep-crossed`` ran all 25 at the six crossed corners with none (margins of at least 683 and 973 ps).
   * - T3 capitalised path
     - ngspice lowercases the d_cosim path, and a checkout under capitals runs with no logic.
     - serious
     - channel.sp names the logic ``logic.vvp``, a link that each bench makes in its run folder, and a run whose log holds d_cosim's count warning or "Unable to open" fails.
     - ``tests/test_cosim.py`` runs a short channel deck from a folder with capitals, and a deck whose logic is missing, which must fail.
   * - T4 held follower lifts the bus
     - With vin above the span while converting, the bottom cell rose 7.5 mV over 8.2 us at fast.
     - serious
     - A 160 um PMOS in the follower's drain is off while converting, so the clamp alone sets the bus.
     - Row ``hold_vin_extremes`` (``hold_droop``, every corner): a held cell moves at most 0.005 mV more with the pin at 0 V or vdd than at mid-span.
   * - T5 record right after done
     - An arm right after done records off the grid and is marked valid, because the held control voltage drifts during the conversion.
     - serious
     - The logic counts 44 reference cycles after line_en rises (40 for relock and four turns for the record) before a record can be valid. The pump's reset device is now a stack with its middle parked at vss, which halved the drift at fast and 85 C. The dll bench's hold deck had raised hold only after the line's last edge and dumped about 90 mV at the gating; it now raises hold in the low phase after the last reference edge, as strobe_control does.
     - Logic bench: random idle times before arm, and an arm one cycle after done that must read invalid. ``dll`` prints ``hold_vctl_change_mv`` (29 mV at fast and 85 C, at most 5.1 mV elsewhere) and ``relock_cycles`` (3 to 11) after the 8.2 us hold; ``pump_hold`` prints each current into the held control voltage.
   * - T6 trigger soon after arm
     - Not run on transistors before.
     - moderate
     - None needed.
     - Rows ``early_trigger_valid`` and ``early_trigger_converted`` (``linearity``, which makes the early-trigger record from its locked state, every corner).
   * - T7 lighter bus
     - The last three cells were expected to sample 7 to 20 ps early at the pin.
     - moderate
     - The input buffer's sink gate carries about 250 pF of NMOS gate, so the bus no longer falls behind the pin on a ramp. What is left is a spacing 1.6 % short of the grid, half of it from the drawn array: a held cell follows later bus moves by 0.7 % through the drawn switch wiring, and the array's schematic gives 11.0 ps at tt. The last three cells close with no window opening beside them, so they miss the opening cell's kick on the bus. Opening the window after the close spoiled the gate spacing, opening it one tap earlier and a follower of twice the width and current did not shorten the spacing error, and all three were taken out.
     - Row ``instants_at_pin`` (``linearity``, every corner), open: 20.6, 28.8 and 20.7 ps at tt, slow and fast (76, 70 and 83 ps before the gate capacitor, and 40.7, 36.5 and 47.5 ps while the figure mixed two record timings), 8.8 to 17.2 ps with the spacing fitted.
   * - T8 one cell's code depends on the others
     - The top cells of a half-bottom, half-top record read 6 to 13 codes below a flat record at the top.
     - serious
     - The held voltages are right now: a full-span step coupled through the sink's drain overlap into its filtered gate and left the bus 9.2 mV low for 200 ns, and the sink gate's new gate capacitor cuts that to 0.21 to 0.24 mV (``buffer_step``, every corner). The conversion's share is not fixed: a ramp buffer, a 16:1 ratioed comparator pair and a doubled ramp capacitor each cured it on the ramp bench but cost the locked linearity row at slow (3.04, 3.63 and 2.95 LSB against 2.13), so none is used.
     - Row ``top_cells_shift`` (``linearity``, every corner), open and recorded as out of reach with its three attempts: 3, 5 and 3 LSB at tt, slow and fast (8, 12 and 5 before).
   * - T9 array bench could not fail
     - Measured from the bus node, the bus capacitance divides out.
     - serious
     - The array's bench drives the bus end through the input buffer's own output impedance at that corner and measures the farthest tracking cell; the bus is a 6 um TopMetal2 strip with 0.36 ps of R times C.
     - Row ``tracking_bandwidth`` of ``signoff/sca_array.toml``: 2274 MHz at slow and -40 C, 1802 MHz at 85 C.
   * - T10 lost logic edge
     - d_cosim dropped one edge of trig_cell in a record, silently.
     - serious
     - The benches run the logic in a wrapper that logs every value it drives and sends the readout again after every address change; every record compares each output that it reads with that log.
     - Every channel bench fails on a difference; ``tests/test_cosim.py`` compares some 2,000 output bits of multi-bit changes.

Review of the third landing and of the changed plan
---------------------------------------------------

The channel was run on a clean clone and against records that its benches do not make, and its netlists, decks and measurement code were read; the plan as changed after it was then read in full. The cases that concern the timebase, the reports and the logic are covered here. V7 to V12, V15, V16 and W5 (the model's span, the opening kick, the ramp buffer, the ramp's memory and the noise bench's operating point) have no cover yet; of them, ``instants_at_pin``, ``top_cells_shift`` and the stretch ENOB stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1 settled offset has two causes
     - At fast and -40 C tap0 rose in 32 ps from an unstarved buffer and tap16 in 91 ps from a starved stage, about 18 ps of detector bias, and the pump's tail charges added about 18 ps more.
     - serious
     - Stage 0, a delay_stage on vctl, forms tap0; a 6-bit trim on the detector's reference input and the line arbiter put the settled point on the grid, searched by the logic. tap_buffer cells give both compared taps the load of every other tap.
     - Rows ``settle_error`` and ``settle_error_mismatch`` (``dll``, within 5 ps at every corner, both temperature ends and five samples), the locked ``lock`` row, rows ``arbiter_null``, ``arbiter_null_mismatch``, ``trim_low``, ``trim_high``, ``trim_monotonic`` and ``trim_step``.
   * - V2 strobe at fast and -40 C carried by the offset
     - 0.29 times 34.4 ps gave 9.9 of the 10.18 ps strobe rms; mismatch samples ran at tt only.
     - serious
     - The settled error is now a few picoseconds.
     - ``make strobe-samples`` (five samples of the dll bench at fast and -40 C), recorded in the notes on the delay-locked line.
   * - V3 lock and strobe runs disagree at slow and 85 C
     - The lock run settled 28.2 ps long while the strobe run implied 2 ps.
     - moderate
     - The strobe run starts from the searched code and prints its own settled error.
     - ``dll`` prints ``strobe_settle_error_ps``; ``make dll-strobe-load`` runs the search with the strobe gates and cells on the taps at slow and 85 C and fast and -40 C.
   * - V4 no bench from the channel's own lock
     - Every record started from a voltage bisected on the line alone.
     - moderate
     - The dll bench's search run locks through the RTL from dll_rst; ``make channel-from-reset`` runs the whole channel from dll_rst with no initial condition on the line.
     - ``dll`` prints ``lock_cycles``, ``locked_cycles`` and ``trim_code``; the make target is recorded in the notes on the delay-locked line.
   * - V5 unconverged lock search
     - find_lock_voltage returned its last voltage after ten steps without a word.
     - serious
     - The search raises an error when it ends outside its 2 ps tolerance, and the trim bisection fails when the charge keeps one sign over the whole code range.
     - ``tests/test_lock_search.py``: a line whose delay jumps over one period, a period outside the line's range, and charges of one sign at either end.
   * - V6 relock judged against the loop's own value
     - A restart that settled 28 ps off counted as relocked.
     - moderate
     - Both sources are parked during a hold (vbp at vdd, the replica cut), and the wait before valid counts from the restart at done.
     - ``dll`` prints ``grid_relock_cycles`` (within 10 ps of one period) beside ``relock_cycles``; ``tests/test_dll_measure.py`` checks both counts on a known restart and no grid count on a line that settles 12 ps off.
   * - V13 pending rows not true as written
     - hold_budget claimed out of reach on one attempt, ci_time was judged against 45 minutes, the lock row left out a sample, and the 1.35 us conversion at fast was not listed.
     - moderate
     - The pending list was rewritten from the runs named in it.
     - ``signoff/pending``.
   * - V14 the logic's crossings
     - The end-of-count test read the comparator-clocked latched bits unsynchronised, and arm was taken unsynchronised.
     - serious
     - A two-flop synchroniser on clk_cnt for the latched bits and for arm; the run latch takes arm only while arm_ready is high.
     - Logic bench (arm before lock, during the stop and during a conversion, dll_rst during a conversion, rst_n during the search); flow slacks.
   * - W1 CPU budgets
     - A single 130-cycle dll run with search, strobe and hold cost 820 to 920 CPU s, and settling at all 64 codes about 500 cycles a corner.
     - moderate
     - The dll bench is three runs (search from dll_rst, strobe and hold from the searched state); the trim bench measures the reference path alone; benches find the code open loop.
     - CPU time of each bench in the datasheet; ``ci_time`` in ``signoff/pending``.
   * - W2 hold until arm
     - The plan's text said that arm restarts the clock.
     - minor
     - done restarts the line; the wait before valid counts from that restart.
     - Logic bench: valid exactly at the relock boundary after a conversion.
   * - W3 search waits too short
     - After 8 cycles at 20 % correction, 17 % of a 24 ps step remains.
     - serious
     - Each bit waits until the previous step is corrected to within 0.5 ps at 20 % a cycle, plus one cycle for the flop on late.
     - Logic bench: searches at 11 offsets from -41 to +40 ps at 20 % and 50 % correction end within one code of the ideal.
   * - W4 gated clock stops the search
     - A dll_rst while the clock is gated never starts the search, and an arm before locked freezes the code.
     - serious
     - dll_rst and rst_n clear run at transistor level and force line_en high in the logic; arm_ready is low until locked.
     - Logic bench cases above; the dll bench's search run starts from dll_rst.
   * - Datasheet bandwidth and power-up
     - The bandwidth row read as the channel's, which lies below it; Operation allowed a record before the sink gate settled.
     - minor
     - Bench conditions stated under the rows; Operation waits about 100 us.
     - Documents only.
