# presto-strobe

presto-strobe is one 4 GS/s channel of a switched-capacitor waveform recorder in IHP SG13G2, for the embedded reflectometer of an optical line terminal. It stores 16 samples of its input on a 250 ps grid set by a delay-locked line, stops on a trigger, and converts all 16 cells at once, one comparator per cell against a shared ramp, while a 12-bit Gray count runs (parallel Wilkinson conversion). The circuit is SPICE of sg13_lv devices, cap_cmim and rppd, and the conversion control is SystemVerilog that runs inside ngspice through d_cosim.

The line is put on the grid by design: stage 0, a stage of the line, forms tap0, so the two compared edges have one shape; a 6-bit trim delays the phase detector's reference input, and the logic searches the code from a line arbiter's decisions after dll_rst, then raises locked. The channel takes arm only while the logic is idle and locked.

What sets the channel apart is its strobe. Every window opens on tap k and closes on the rising edge of tap k+4, each cell's enable is a latch that holds while tap k-2 is high, and the trigger-cell index is encoded from those very enable latches, captured three locked stage delays after the stop. A trigger at any instant therefore leaves 16 whole samples on the grid, and the index names the newest of them.

## Block diagram

```
 vin --> input_buffer --> bus --> sca_array (16 x switch + 150 fF) --> comparator x16 --> cmp[15:0] --+
                                      ^ ng/pg[15:0]                        ^ ramp                    |
 clk_ref -> strobe_control -> dll (stage 0 + 16 x delay_stage) -> taps -> strobe_gate x16             v
            run latch,          ^ vctl     | tap0, tap16 (tap_buffer)     ramp_gen <-- conversion_control (SV)
            clock gate,    charge_pump <- phase_detector <- trim[5:0] <--------------- trim search, Gray counter,
            enable capture      line_arbiter -- late -----------------------------> capture, trigger cell, readout
 iref --> bias_gen --> input_buffer, comparators, ramp_gen          clk_cnt, trigger, rd_addr --> rd_code
```

## Results

Every block is simulated from its schematic with junction areas and estimated wire loads (cparasitic), except the cell array, which is drawn and simulated from its capacitance extraction in every bench. The Python model in `model/` gives the model rows (see doc/model.md). Each figure below comes from the `signoff run signoff/presto_strobe.toml` inside one `.ci/run` of a clean clone of commit 95eb006 with an empty HOME (the CI run), on the named bench; the datasheet lists every corner and the CPU time of each run.

| Figure | Value | Limit | Corner | Source | Run |
|---|---|---|---|---|---|
| Recorded pulse width error | 7.01 ps | at most 25 ps | tt | schematic, extracted array | pulse, tt |
| INL of a slow ramp after pedestal subtraction | 1.52, 2.50 and 0.82 LSB | at most 3 LSB | tt, slow, fast | schematic, extracted array | linearity, each corner |
| Converted cells | 16 | 16 | all | schematic, extracted array | linearity, all corners |
| Bandwidth, pin to cell, the bench's (switch gates held at 1.2 vdd from a source, 5 fF a cell in place of its comparator; the channel's lies below) | 1684 MHz | at least 800 MHz | slow, 85 C | schematic, extracted array | bandwidth, slow |
| Pedestal spread, mismatch samples | 1.36 to 1.90 mV in five samples | at most 6 mV | tt | schematic, extracted array | pedestal, tt |
| Strobe rms from the 250 ps grid | 0.60 to 0.99 ps at the six points, 4.96 to 7.26 ps in five samples | at most 12 ps | all, both temperatures, and 5 samples | schematic, extracted array | dll, all corners |
| Lock from reset, through the logic's trim search | 84 to 99 cycles | at most 200 cycles | all, both temperatures | schematic | dll, all corners |
| Settled line delay after the trim search, less one period | -3.08 to +0.62 ps at the six points, -4.23 to +0.71 ps in five samples | within 5 ps (the project's own) | all, both temperatures, and 5 samples | schematic | dll, all corners |
| Slope ratio, 8-bit over 10-bit | 3.980 to 3.992 | 3.92 to 4.08 | all | schematic | ramp, all corners |
| Stored-sample noise (.noise estimate) | 0.167 to 0.182 mV | at most 0.35 mV | all, 85 C | schematic, extracted array | noise, all corners |
| Average power, one record and one 8-bit conversion | 0.394 mW | at most 3.5 mW | tt | schematic, extracted array | power, tt |
| Model against transistors, mid-scale 8-bit code | 1, 2 and 1 LSB | at most 2 LSB | tt, slow, fast | model and schematic | model, each corner |
| ENOB, 10-bit range, 20 MHz sine (stretch) | 6.60, 8.36 and 4.87 bits | at least 7.5 bits | tt, slow, fast | model | model, each corner |
| Logic bench | 0 failures in 5852 checks | 0 | | RTL | logic |
| Logic slack after routing, setup and hold, 5 % derate | 0.240 and 0.275 ns at slow, 0.829 and 0.117 ns at fast | at least 0 | slow and fast Liberty | routed logic | flow |
| Logic route violations | 0 | 0 | | routed logic | flow |
| Logic power (flow's power report, stated activity) | 2.687 mW, 3.08 mW with the channel | channel sum at most 3.5 mW (goal) | typical Liberty | routed logic | flow |
| Drawn array, tracking bandwidth to the farthest cell | 1773 MHz | at least 800 MHz | slow, 85 C | extracted | tracking, slow (`signoff/sca_array.toml`, in the same CI run) |

The rows of the project's own, each guarding a repair, are in the datasheet: the trigger index over the phases that once failed, a held cell with the pin at a rail, a trigger 2 ns after arm, the line arbiter's null, the trim's range and steps, the settled line, and three that are not met, the arbiter's null under mismatch, each cell's instant at the pin and the top cells after a step. The channel's record of the 300 ps-rise pulse at typical reads as a designer expects: the line starts from the searched lock voltage, the windows run for four turns, the trigger stops the record, the conversion ends after about 1.1 us, and the 16 codes read back in order from the oldest cell (the plot is made by `scripts/plot_pulse.py` from the pulse run of the CI run, with `make datasheet-plots`):

![Pulse record at typical](doc/pulse_tt.png)

The full table, with the unmet rows and their best figures, is in [the datasheet](doc/datasheet.md). What is not met yet stands in `signoff/pending`, which CI prints.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog, and the IHP SG13G2 PDK under `$PDK_ROOT`.
- KLayout's Python module in the interpreter that `$PYTHON_EXE` names (the layout script), and KLayout, Magic and netgen, which `signoff` runs for the array's DRC, LVS and extraction.
- OpenROAD, Yosys with read_slang built in, and OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME` (the logic's flow, `doc/logic_flow.md`).
- GNU make and Python 3 with NumPy, Matplotlib and pytest (`.ci/run` installs these from Debian's packages).

## Use

| Command | What it does |
|---|---|
| `make` | Records the 300 ps-rise pulse at typical, prints its 16 codes and writes the plot `doc/pulse_tt.png`. |
| `make test` | Builds the logic and draws the cell array, runs the project's own tests with pytest, then `signoff run` on every configuration in `signoff/`. |
| `make layout` | Draws the cell array into `build/layout/sca_array.gds` with the kit's PCells (needs `PYTHON_EXE`, the Python that holds the klayout module). |
| `make logic-bench` | Runs the self-checking bench of the conversion control in Icarus. |
| `make flow` | Places and routes the conversion control with the stock OpenROAD flow in `build/flow` and prints its slacks, violations and power. |
| `make op-benches` | Runs the operating-point benches (comparator_op, buffer_dc), which carry no row, at every corner with the schematic of the array. |
| `make trigger-sweep` | Steps the trigger across one tap interval in 10 ps steps at tt, slow and fast. |
| `make crossed-corners` | Runs each block's shortest bench once at the crossed corners, outside sign-off. |
| `make dll-crossed` | Runs the trim, arbiter and dll benches once at each crossed corner, outside sign-off. |
| `make dll-strobe-load` | Runs the dll bench's search with the strobe gates and the extracted array on the taps at slow 85 C and fast -40 C, outside sign-off. |
| `make trigger-sweep-crossed` | Steps the trigger across one tap interval in 10 ps steps at each crossed corner, outside sign-off, and copies each sweep into doc/. |
| `make model-records` | Runs full linearity and ENOB against frequency with the model at tt, slow and fast, from each corner's model bench parameters, and writes them into doc/model.md. |
| `make datasheet-plots` | Draws the datasheet's curves into `doc/` from the run folders of the last `signoff run` of the channel. |

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One leaf block a file, and the levels `dll.sp`, `strobe.sp` and `channel.sp` that the benches include. |
| `layout/` | The script that draws the cell array. |
| `rtl/` | `conversion_control.sv`. |
| `flow/` | The OpenROAD flow script of the conversion control, its configuration and constraints. |
| `model/` | The Python model of the channel and its record analysis. |
| `bench/` | Plain ngspice decks, the logic testbench, the wrapper in which the channel benches run the logic, and configurations for sweeps outside sign-off. |
| `scripts/` | Command benches that start from a searched lock voltage, and the measurement code; a run that benches at one corner make alike (the lock search, the mid-span flat record) is simulated once and shared (`scripts/shared_runs.py`, in `build/shared_runs`). |
| `signoff/` | The configurations of the channel (kind models) and of the drawn array (kind analog), their locked limits, and the pending list. |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/`. |
| `doc/` | The datasheet, the design review table, block notes with their design failures, and plots. |
