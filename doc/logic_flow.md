# Conversion control flow

The conversion control (`rtl/conversion_control.sv`) is placed and routed by the stock OpenROAD-flow-scripts flow for the ihp-sg13g2 platform. One script, `flow/run.py`, runs the flow from synthesis to the final database in `build/flow`, then times that database in OpenSTA with one Liberty corner loaded at a time and prints the flow bench's figures. Nothing is written inside `$FLOW_HOME`, and every run starts from an empty `build/flow`.

You run it with `make flow`, or as the sign-off bench `flow` with `signoff sim signoff/presto_strobe.toml flow --corner tt`. The bench has no corners of its own, since the flow times the slow and fast Liberty corners in one run and takes power at the typical one. It needs `openroad`, `yosys` (with `read_slang` built in), GNU make and the flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`).

## What the flow does

Synthesis reads the SystemVerilog through slang. The flow repairs timing at both Liberty corners (`CORNERS = slow fast`) with a hold margin of 50 ps, and the tree is built with clusters of 8 sinks at most to stay within the Liberty fanout limit of 8. Tracks are put on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5) and fill uses no decap cells. The die is 272 µm square at 40 % utilisation, which is far from tight, and the 897 synthesised cells route without congestion.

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
| cmp[k] to clk_cnt | Max delay 2 ns without clock latency, no hold | The end-of-count test reads latched without a synchroniser |
| clk_line and clk_cnt, both ways | Max delay 2 ns without clock latency, no hold | relocked passes a two-flop synchroniser, turns_full is steady once run has fallen, and line_en releases line_cycles as it opens the line's clock gate |
| run | Input delay 0 to 0.8 ns on clk_line | It comes from the run latch, in the reference clock's domain |
| rst_n, arm | Max delay 2 ns, no hold | Asynchronous pins. Only the delay through the reset nets is bounded |
| rd_addr and the codes to rd_code, captured to trig_cell | Max delay 4 ns | Readout is combinational, from codes that are steady after done, and an address is held for 4 ns |
| line_en, conv_en, ramp_rst, valid, done | Output delay 0 to 0.4 ns on clk_cnt | Registered outputs of the sequencer |
| Inputs, outputs | Driven by sg13g2_buf_4, loaded with 10 fF | |

## Results

Each figure comes from `signoff sim signoff/presto_strobe.toml flow --corner tt` on the final routed database. The setup and hold slacks are the worst of every path group, recovery and removal included, in an OpenSTA session that has only that corner's Liberty loaded. A second run of the same files gave the same figures and the same routed database.

| Figure | Value | Limit | Liberty corner |
|---|---|---|---|
| flow.setup_slack_slow_ns | 0.140 ns | at least 0 | slow (1.08 V, 125 C) |
| flow.hold_slack_slow_ns | 0.274 ns | at least 0 | slow |
| flow.setup_slack_fast_ns | 0.809 ns | at least 0 | fast (1.32 V, -40 C) |
| flow.hold_slack_fast_ns | 0.116 ns | at least 0 | fast |
| flow.violations | 0 | at most 0 | detailed-route DRC violations plus unrouted nets |
| flow.logic_power_mw | 2.513 mW | (goal below) | typical (1.20 V, 25 C) |

The worst setup path at slow runs from count[2] through the counter's increment into count[11]. The Gray bus reaches the capture registers within 0.76 ns at slow, well inside one count. The readout from rd_addr to rd_code takes 2.85 ns at slow and 1.83 ns at typical.

The flow takes about 300 s of wall time and 440 s of CPU time on two threads, most of it in detailed routing (140 to 180 s). The three OpenSTA sessions add a few seconds.

## Power

The logic's power is OpenSTA's report at the typical Liberty corner with these activities. clk_cnt runs at 500 MHz and clk_line at 250 MHz all the time, since the channel feeds the counter clock without a gate. Each comparator rises once per conversion (a clock of 1.3 µs), and every data input toggles 0.1 times per clock cycle, which OpenSTA propagates through the logic. Clocking the 48 registers on clk_cnt and its tree takes most of the 2.51 mW, which is more than the 1 mW that the plan assumed while converting.

The flow's own final report prints a larger total (8.57 mW), because it is taken at the repair corners with every comparator clocked at 500 MHz, as the timing constraints define it.

The row logic_power carries this figure, and the goal `channel_power_with_logic_mw` adds it to the channel's power row and holds the sum to the specification's 3.5 mW, since a goal takes the figures of rows. With the channel's 0.573 mW from the sign-off run the sum is 3.09 mW; that run still named the figures wrongly in the goal, so the goal in its present form is first judged by CI.

## Hazards and limits

- The end-of-count test reads latched[15:0] straight from the comparator-clocked registers. A comparator edge next to a clk_cnt edge can leave the state, done, conv_en and ramp_rst registers in disagreement for one record, and the constraint only bounds the delay. A two-flop synchroniser on the AND of latched would remove it, at one count of latency.
- rst_n and arm are released without a synchroniser. Their delay is bounded, but their release against clk_cnt and clk_line is not timed, so you must release them while those clocks are quiet.
- The channel benches step rd_addr every 2 ns and sample in the middle of the slot. The routed readout needs up to 2.85 ns at slow, so a real reader must hold each address for 4 ns, which is the bound that the flow meets.
- Extraction uses the platform's one set of rules at nominal RC, not separate maximum and minimum RC corners.
- The slow Liberty corner is at 125 C, beyond the specification's 85 C, so its slacks are pessimistic.
