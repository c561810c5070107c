# Conversion control flow

The conversion control (`rtl/conversion_control.sv`) holds the sequencer, the 12-bit Gray counter, the per-cell capture registers, the trigger-cell encoder, the readout and the delay-locked line's trim search. It is placed and routed by the stock OpenROAD-flow-scripts flow for the ihp-sg13g2 platform. One script, `flow/run.py`, runs the flow from synthesis to the final database in `build/flow`, then times that database in OpenSTA with one Liberty corner loaded at a time and prints the flow bench's figures. Nothing is written inside `$FLOW_HOME`, and every run starts from an empty `build/flow`.

You run it with `make flow`, or as the sign-off bench `flow` with `signoff sim signoff/presto_strobe.toml flow --corner tt`. The bench has no corners of its own, since the flow times the slow and fast Liberty corners in one run and takes power at the typical one. It needs `openroad`, `yosys` (with `read_slang` built in), GNU make and the flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`).

## Ports

The ports are listed in the order of the module, which is the order of the d_cosim node lists in the channel. A vector reaches d_cosim most significant bit first.

| Port | Direction | Timing | Function |
|---|---|---|---|
| clk_cnt | in | 500 MHz, never gated | Counter and sequencer clock |
| rst_n | in | asynchronous, low active | Resets the logic and restarts the trim search |
| dll_rst | in | asynchronous, high active | Restarts the trim search and abandons a conversion in progress |
| arm | in | asynchronous | Starts a record through the run latch; read by the logic through a two-flop synchroniser on clk_cnt |
| run | in | asynchronous | The run latch; read through two-flop synchronisers on clk_cnt and on clk_line |
| clk_line | in | 250 MHz | The gated reference clock as the line receives it; it stops while line_en is low |
| late | in | changes mid-cycle of clk_line | The arbiter's decision, 1 when tap 16 rose after the next tap 0 (line too long) |
| cmp[15:0] | in | one rising edge per conversion | Comparator outputs; each clocks its own cell's capture register |
| captured[15:0] | in | steady after the stop | The tap word that strobe_control captured when run fell |
| rd_addr[3:0] | in | held 4 ns | Cell to read |
| line_en | out | clk_cnt | Lets the reference clock into the line |
| conv_en | out | clk_cnt | High while converting |
| ramp_rst | out | clk_cnt | Holds the ramp at its start |
| arm_ready | out | clk_cnt | High while the sequencer is idle, the search is locked and no reset is applied. The run latch takes arm only then |
| locked | out | clk_line | The trim search has ended since the last reset |
| trim[5:0] | out | clk_line | Trim code of the phase detector's reference delay; a larger code lengthens the line |
| rd_code[11:0] | out | combinational | Code of the addressed cell, binary |
| trig_cell[3:0] | out | combinational | Newest cell when the trigger came |
| valid | out | clk_cnt | Every cell was written since arm and, after a conversion, the line had relocked |
| done | out | clk_cnt | Conversion finished |

Both resets assert at once and are released through a two-flop synchroniser on each clock. While rst_n is low or dll_rst is high, line_en is high (so the line's clock runs), conv_en is low, ramp_rst is high, arm_ready, locked, valid and done are low, trim is 32 (mid-code) and every capture register is cleared, so rd_code reads 0. dll_rst therefore abandons a conversion at any point and the codes of that record are lost.

## Trim search

The search runs on clk_line. After its reset is released, it waits ACQUIRE_CYCLES for the loop to acquire from minimum delay, then decides the code from the most significant bit down. Each bit is tested set, and it is cleared when the majority of the last VOTES samples of its wait say late. The next bit is then set and the next wait begins. late is taken by a flop on every rising edge of clk_line, so a decision reads the arbiter's verdict of the cycle before, and each bit's wait is one cycle longer than the loop's own settling (20 % correction per cycle, 1.5 ps a code, 0.5 ps left). With the defaults locked rises 98 reference cycles after dll_rst falls or rst_n rises: two for the reset synchroniser, 32 to acquire, and 19, 16, 13, 10 and 6 for bits 4 to 0.

Once locked, the code is tracked while the channel is idle (arm_ready seen through a synchroniser), run is low and the line has relocked. The logic counts late over a window of TRACK_CYCLES and moves the code one step down at TRACK_DOWN or more, one step up at TRACK_UP or fewer, and holds it otherwise. The code never wraps. A window restarts whenever tracking stops, so the code never changes while converting, and it stands through the hold, so the line restarts on the held code. The code can change in the first two line edges after run rises, before the run synchroniser has seen the record (see Hazards and limits).

## Records and valid

The sequencer starts a record when its synchroniser sees run. An arm edge that comes while arm_ready has been high for four counts also starts one, so a record that the trigger ends within a count or two of arm is still converted (flagged not valid). For that you must hold arm for at least one count (2 ns).

valid is taken when the ramp starts, from two counts on clk_line that stand still while the line's clock is gated. A record is valid if run was high on at least three line edges and, after a conversion, if RELOCK_CYCLES + 4 line edges had passed from the restart at done to the stop. The logic sees the stop two line edges late through its synchroniser, and the gate can stop the line before those edges, in which case the counts come out one edge short and valid errs low.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| STOP_CYCLES | 1 | Counts from the synchronised stop to gating the line |
| SETTLE_CYCLES | 112 | Counts from gating the line to the ramp start, at least 2 |
| RELOCK_CYCLES | 40 | Reference cycles after the restart at done before the line is taken as relocked; valid also needs four turns after that |
| ACQUIRE_CYCLES | 32 | Reference cycles from the search's reset to the decision of bit 5 |
| WAIT_BIT4 to WAIT_BIT0 | 19, 16, 13, 10, 6 | Reference cycles from the previous step to the decision of that bit |
| VOTES | 3 | Samples of late in each decision, the last of its wait |
| TRACK_CYCLES | 64 | Reference cycles in a tracking window |
| TRACK_DOWN | 56 | Late samples in a window at or above which the code steps down |
| TRACK_UP | 8 | Late samples in a window at or below which the code steps up |

## Channel benches

The channel benches compile the logic inside `bench/logic/conversion_control_cosim.sv`, which logs every output in `logic_outputs.txt` (time in ps, then line_en, conv_en, ramp_rst, arm_ready, locked, trim, rd_code, trig_cell, valid and done in binary). The wrapper can start the logic locked, as `.ic` starts the loop capacitor. Give the code as a second d_cosim argument (`sim_args=["logic.vvp", "+locked_trim=37"]`), or write it to `locked_trim.txt` in the run folder. The plusarg wins when both are given. trim then holds that code from time zero, locked rises with rst_n, and the search tracks from there. arm_ready follows four to five counts after rst_n rises (9.5 ns in the record decks), so an arm must come later than that. A code outside 0 to 63 or a file without a number stops the run with a fatal message. Without a code the logic searches from reset as the product does, so a bench that searches must not leave a `locked_trim.txt` in its folder.

## Testbench

`make logic-bench` runs `bench/logic/conversion_control_tb.sv` in Icarus and prints failures, checked and unknown_outputs, the figures of the logic rows. It models the gated reference clock, the run latch (set by arm only while arm_ready is high), and a line whose delay error relaxes each reference cycle by a correction c toward OFFSET + 1.5 ps × (code − 32), with an arbiter that says late above a null of 0.4 ps with ±0.5 ps of seeded noise. A reference model predicts every step of the search from the samples of late that the logic takes.

| Case | What is checked |
|---|---|
| Reset | No unknown output in reset and after it, and the reset values |
| Search at 11 offsets from −41 to +40.3 ps, at c = 0.2 and 0.5, and at ±60 ps | Every step against the model, the code within one of the ideal code, locked within 100 reference cycles of dll_rst falling, and five tracking windows after it |
| Drift of the settled point by 6 ps after lock | The code tracks one step per window to within one of the new ideal code |
| Every change of the code once locked | One step, at least a window after the last change and RELOCK_CYCLES + TRACK_CYCLES after a restart, never while converting, and never while run is high after its synchroniser |
| 80 records with random idle times, triggers and comparator edges, a drift of 600 ps over each hold | Codes, trigger cell, valid, the counts from the stop to the gate and from the gate to the ramp, and the code unchanged from the stop to done and across each hold |
| Stops on each side of the relock count and of three line edges | valid |
| Trigger within a count of arm; run more than two counts after arm; run held for five windows | The record converts; valid; no tracking step |
| Conversion to the count's end with one comparator that never flips | 4096 counts, that cell reads 0 |
| Arm before locked (held past lock), between done and arm_ready, during the stop and during the conversion | Refused, no record starts |
| dll_rst during a conversion, rst_n during the search | The reset values at once, a new lock within 100 cycles, and a good record after it |

With the defaults it reports failures = 0, checked = 5852 and unknown_outputs = 0, and the planted Gray fault gives 1,473 failures.

## What the flow does

Synthesis reads the SystemVerilog through slang. The flow repairs timing at both Liberty corners (`CORNERS = slow fast`) with a hold margin of 50 ps, and the tree is built with clusters of 8 sinks at most to stay within the Liberty fanout limit of 8. CTS builds the trees from sg13g2_buf_2 and sg13g2_buf_4 only. Left to itself it drove each cluster with a sg13g2_buf_16, whose internal power alone came to a third of the logic's. Tracks are put on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5) and fill uses no decap cells. The die is 291 µm square at 40 % utilisation, which is far from tight, and the 1,171 synthesised cells route without congestion.

| File | Contents |
|---|---|
| `flow/config.mk` | The flow's design configuration |
| `flow/constraints.sdc` | Clocks, derates, port delays and the crossings |
| `flow/parasitics.tcl` | The platform's layer parasitics and the 5 % derate for every stage |
| `flow/tracks.tcl`, `flow/fastroute.tcl` | Routing tracks and the global-routing layer adjustment |
| `flow/report.tcl` | One OpenSTA session on the final database at one corner |
| `flow/run.py` | Runs the flow and the three sessions, and prints the figures |

Note that the flow writes each stage's SDC with `write_sdc`, which drops `set_timing_derate`. The derate is therefore applied again through `LAYER_PARASITICS_FILE`, which every stage sources after its SDC, so every repair sees it. The flow's own `6_final.spef` is not used either, because OpenSTA does not match its escaped bus names and left most clock-tree nets without parasitics (about 500 warnings). Each session extracts the final database again with the platform's rules instead.

## Constraints

| Clock or port | Constraint | Reason |
|---|---|---|
| clk_cnt | 2 ns (500 MHz) | The counter clock |
| clk_line | 4 ns (250 MHz) | The gated reference clock |
| cmp[k] | Its own clock, 2 ns | Each comparator clocks only its own cell's capture register, and rises once per conversion |
| All cells and nets | Derate 0.95 early, 1.05 late | The specification's 5 % derate |
| clk_cnt to cmp[k] | Max delay 2 ns without clock latency, no hold | The Gray count moves one bit per count, so a register that sees the whole bus change within one count latches the old or the new count. The same bound covers clear, which falls with ramp_rst at least one count before a comparator can rise |
| cmp[k] to clk_cnt | Max delay 2 ns without clock latency, no hold | The capture flags enter a two-flop synchroniser |
| clk_line and clk_cnt, both ways | Max delay 2 ns without clock latency, no hold | locked and arm_ready pass two-flop synchronisers, valid reads the line's counts while its clock is gated, and ramp_rst moves the reset of the relock count only while it is gated |
| run | Input delay 0 to 0.8 ns on clk_line | It comes from the run latch, in the reference clock's domain |
| late | Input delay 1.6 to 2.4 ns on clk_line | The arbiter's decision changes near the middle of a line cycle |
| rst_n, dll_rst, arm | Max delay 2 ns, no hold; arm has an input delay of 0 on clk_cnt | Asynchronous pins. Only the delay through their nets into the synchronisers is bounded. arm reaches a data pin, which OpenSTA counts as unconstrained without an input delay |
| rd_addr and the codes to rd_code, captured to trig_cell | Max delay 4 ns | Readout is combinational, from codes that are steady after done, and an address is held for 4 ns |
| line_en, conv_en, ramp_rst, arm_ready, valid, done | Output delay 0 to 0.4 ns on clk_cnt | Registered outputs of the sequencer |
| locked, trim | Output delay 0 to 0.8 ns on clk_line | Registered outputs of the search |
| Inputs, outputs | Driven by sg13g2_buf_4, loaded with 10 fF | |

## Results

Each figure comes from `make flow` (`python3 flow/run.py`) on the final routed database. The setup and hold slacks are the worst of every path group, recovery and removal included, in an OpenSTA session that has only that corner's Liberty loaded. A second run gave the same figures.

| Figure | Value | Limit | Liberty corner |
|---|---|---|---|
| flow.setup_slack_slow_ns | 0.240 ns | at least 0 | slow (1.08 V, 125 C) |
| flow.hold_slack_slow_ns | 0.275 ns | at least 0 | slow |
| flow.setup_slack_fast_ns | 0.829 ns | at least 0 | fast (1.32 V, -40 C) |
| flow.hold_slack_fast_ns | 0.117 ns | at least 0 | fast |
| flow.violations | 0 | at most 0 | detailed-route DRC violations plus unrouted nets |
| flow.logic_power_mw | 2.687 mW | (goal below) | typical (1.20 V, 25 C) |

The worst setup path at slow runs from count[1] through the counter's increment into count[9]. The Gray bus reaches the capture registers within 0.78 ns at slow, well inside one count. late reaches its sampling flop 2.49 ns after the line clock's edge at slow, with 1.6 ns to spare. The readout from rd_addr to rd_code takes 2.83 ns at slow and 1.80 ns at typical.

The flow takes about 250 s of wall time and 400 s of CPU time on two threads, most of it in detailed routing (about 190 s). The three OpenSTA sessions add a few seconds.

## Power

The logic's power is OpenSTA's report at the typical Liberty corner with these activities. clk_cnt runs at 500 MHz and clk_line at 250 MHz all the time, since the channel feeds the counter clock without a gate and the line's clock runs whenever the channel is not converting. Each comparator rises once per conversion (a clock of 1.3 µs), and every data input toggles 0.1 times per clock cycle, which OpenSTA propagates through the logic.

| Part | Power |
|---|---|
| 51 registers on clk_cnt | 1.35 mW |
| clk_cnt tree | 0.31 mW |
| 43 registers on clk_line (search, tracking, run and relock counts) | 0.58 mW |
| clk_line tree | 0.14 mW |
| Logic gates, buffers and the comparator trees | 0.30 mW |
| Total | 2.69 mW |

Clocking the registers takes most of it, which is more than the 1 mW that the plan assumed while converting. The sequencer's waits reuse the counter outside the conversion, and the search and tracking share one cycle count and one late count, to keep the register count down.

The row logic_power carries this figure, and the goal `channel_power_with_logic_mw` adds it to the channel's power row and holds the sum to the specification's 3.5 mW, since a goal takes the figures of rows. With the channel's 0.573 mW from the last sign-off run the sum is 3.26 mW.

## Hazards and limits

- A tracking step can land in the first two line edges after run rises, before the run synchroniser shows the record, and it then moves the line's settled point by one step at the start of that record. An arm is never refused to avoid it. The logic bench counts such steps apart from its failures.
- The channel benches step rd_addr every 2 ns and sample in the middle of the slot. The routed readout needs up to 2.83 ns at slow, so a real reader must hold each address for 4 ns, which is the bound that the flow meets.
- The flow's repair reports setup violations against its 50 ps margin at intermediate stages. The final database meets timing at both corners with more than that margin.
- Extraction uses the platform's one set of rules at nominal RC, not separate maximum and minimum RC corners.
- The slow Liberty corner is at 125 C, beyond the specification's 85 C, so its slacks are pessimistic.
