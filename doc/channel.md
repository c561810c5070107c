# Channel records

## How a record runs

The linearity, pedestal, pulse and power benches are command benches (`scripts/channel_bench.py`, with the ngspice runs in `scripts/spice_run.py`, the sources in `scripts/stimuli.py`, the locked-state search in `scripts/lock_search.py` and the record deck and its readout in `scripts/record.py`). Each first finds the locked state open loop (notes on the delay-locked line): the control voltage for one period of line delay on the line alone, then the trim code at which the pump's net charge over one compared cycle is nearest zero. Then the whole channel (spice/channel.sp) starts from that voltage with the run latch cleared, the logic starts locked on that code, and the record runs eight closed-loop cycles before arm, so the line has left its start behind (a record at slow with three cycles gave 3.24 LSB of INL, see Design failures):

| Time | Event |
|---|---|
| 0 to 3 ns | rst_n low, the logic resets and raises line_en |
| 1 ns | reference clock starts, through 50 ohm with 50 ps edges |
| 34 ns | arm, after eight closed-loop cycles |
| 50 ns | trigger, after four turns |
| 70 ns | the bench stops its reference clock |
| trigger + 1.45 us | readout: one slot of cell 1, then the 16 codes, 2 ns a cell |

The logic waits one count after it sees run fall, gates the clock, raises conv_en, waits 112 counts (224 ns) for the comparator tail line to settle, and then starts the ramp and the Gray count on one edge. done rises when all 16 cells have latched, and line_en rises with it, so the line relocks on its held code while idle. After a conversion a record is valid only if RELOCK_CYCLES + 4 reference cycles had passed from that restart to the stop. Every record checks that locked had risen before arm and that the trim nodes held the locked code, and fails otherwise, because the run latch ignores an arm before locked.

The record, line, dll and trigger decks solve with KLU, which took 184 CPU s against 266 s with the default solver for the first 20 ns of a record at tt (the two side by side on one machine); the held voltages of a whole flat record agreed within 0.07 mV and three cells' codes moved by one count. The counter clock reaches only the logic, so the benches give it as an event source (d_source) at 500 MHz. As an analog source its 1300 edges in a conversion would force ten times as many analog time steps. Every other input comes through 50 ohm with 50 ps edges.

Benches at one corner share the runs that they make alike (`scripts/shared_runs.py`). The linearity, pulse, power and model benches all search the locked state, and the linearity and model benches take the same mid-span flat record, so at each corner of a sign-off run those are simulated once: the first bench to reach a run simulates it under a lock in `build/shared_runs`, keeps its log and the files that it wrote (waveforms, the logic's log), and a bench that reaches the same run waits for it and takes them, with no CPU of its own (its log says so). A run is keyed by what ngspice reads: the deck with its folder's paths taken out, the contents of the corner header and netlist, the folder's files that the deck names or that the logic reads (locked_trim.txt), the compiled logic, the `.spiceinit` files and the ngspice binary, so a run in another corner, sample or design is simulated anew; a run that fails is not kept. The lock search's decks hold the line level alone, which is all that they place, so a planted fault in the channel level leaves them as they are. The pedestal bench makes the same search and record, but only in mismatch samples, each with netlists of its own, so its runs are simulated anew. In the CI run of commit 95eb006 the model bench took the search and the flat record at all three corners and the pulse and power benches the search at tt, all from the linearity bench (datasheet, CPU time), and the range fault's copy of the model bench took the search too.

## The logic inside a record

ngspice runs the logic through d_cosim and Icarus. Two traps sit on that path, and the benches guard against both.

ngspice lowercases the whole netlist, quoted strings too, so a d_cosim path that holds a capital letter (a checkout under a folder with capitals) is not found. d_cosim then only warns ("mismatched XSPICE/co-simulator input counts") and the record runs with no logic: the windows never open and nothing converts. channel.sp therefore names the compiled logic `logic.vvp`, a link that each bench makes in its own run folder, and every run whose log holds that warning, "Unable to open" or "Cannot open" fails. `tests/test_cosim.py` runs a short channel deck from a folder named with capitals.

d_cosim passes an output edge to ngspice once, in the analog step in which the logic made it. The code model does not roll the logic back when ngspice rejects a step, so an edge that fell into a rejected step is lost without a message, and the analog node keeps its old level until that bit changes again. A record of a moving input once read trig_cell as 4 while the logic held 6. The benches therefore compile the logic inside a wrapper of their own (`bench/logic/conversion_control_cosim.sv`), which is never part of the product. It writes every value that the logic drives to `logic_outputs.txt` in the run folder, and every record compares each output that it reads (the 16 codes, trig_cell, valid, done, and line_en, conv_en and ramp_rst at two instants) with that log and fails on any difference. The wrapper also drives the readout outputs to x for 1 ps after every address change, so every bit of the readout is sent again at each address, and an edge lost earlier cannot reach the codes. `tests/test_cosim.py` drives the logic through some 2,000 multi-bit output changes against steep analog loads and compares both sides. It has not reproduced a lost edge, so the lost edge is known only from that one record.

## Benches

The linearity bench takes a flat record at mid-span (0.90 V), and side by side with it, each in a run folder of its own, a flat record at the top of the span (1.04 V) and a record at 0.76 V that stops 5 ns after the trigger and reads the held cell voltages without conversion. From the mid-span record's sampling instants two more follow: a ramp from 0.76 V at the oldest instant to 1.04 V at the newest, started 1 ns early, and a record that steps from 0.76 V to 1.04 V between the eighth and ninth samples. Every record is timed alike up to that read (eight closed-loop cycles before arm, four turns). The ramp against the flat record gives the linearity row (inl_lsb). The step record against the flat top gives top_shift_lsb, the largest code difference over the cells 850 ps or more after the step, where the follower has settled to 0.1 LSB (positions 11 to 15). The held voltages of the bottom, middle, top and ramp records give instants_rms_ps, each cell's sampling instant at the pin from the 250 ps grid. A cell's instant is found by passing its held voltage on the ramp back through its own transfer, a quadratic through its held voltages at the three flat levels, to the pin level, and the ramp turns that level into time. The bench also prints the instants with the spacing fitted (fitted_spacing_ps, fitted_rms_ps, fitted_last_cells_ps), which takes out a ramp gain that differs from the flat records' gain.

The linearity bench also makes one record with the trigger 2 ns after arm, beside its other records. Most cells then still hold the last record, and the bench prints early_valid (which must be 0), early_done and early_converted_cells. A trigger this early leaves some cells unopened, so their closing measures fail, and that record alone accepts failed measures, reading none of them.

The pulse bench takes a flat record at the span's bottom, then places a 300 ps (10 to 90 %) pulse with a 1.2 ns top so that each half-height point falls 90 ps after a sample (using the flat record's sampling instants and a nominal 70 ps follower delay), and measures the width of the corrected codes at half height on the 250 ps grid.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| With stage 0, the trim and the arbiter, the linearity bench gave 3.24 LSB at slow (1.81 at tt, 1.26 at fast), against 2.07 before (CI run of commit f5c692d, stopped before its end). | The record armed three cycles after its start from the open-loop state, while the line still ran long: a strobe run from the same state at slow ran 7 to 12 ps long over its cycles 2 to 6 and settled 5.6 ps long, and the cells that close on the next period's taps then sit off the others, 13 ps at the cell that closes on tap0 (the 237 ps step among the flat record's instants). Measuring the bisection on the line's third edge gave the same control voltage and code, so the start itself is not off. | Eight closed-loop cycles before arm: 2.50 LSB at slow (`signoff sim signoff/presto_strobe.toml linearity --corner slow`, 1910 CPU s). |
| The channel's logic never raised line_en. | The operating point fell back to a transient one, and the counter clock's event source then gave no events. | Every node of a record deck carries 100 Gohm to ground, and the operating point converges. |
| A linearity record was 2.5 LSB off on its oldest cell. | The input ramp began at the oldest instant, so the follower was still rounding its corner there. | The ramp begins 1 ns early. |
| One mismatch sample of the pedestal bench found no operating point. | With 1 Tohm on every node the held cells and the strobe did not converge. | 100 Gohm, which moves a held cell by under 0.1 mV over a conversion. |
| The strobe deck of the dll bench lost its control voltage and the line stalled. | Its operating point fell back to a transient one, which drops .ic; a start without an operating point (uic) leaves the PSP devices' inner charges at zero and pulled vctl down by 0.1 V at once. | 1 Gohm on every node of that 30 ns deck, and the clock gated for its first half nanosecond so the detector starts in reset. |
| A record at 10 ps steps took 200,000 time points. | ngspice caps the step at the print step. | The record decks print at 1 ns and let the truncation error set the steps. |
| d_cosim reports a time reversal now and then. | ngspice rejected an analog step after the logic had moved on. | The lines are counted and printed with the figures (cosim_time_reversals). The flat, top and step records of the linearity bench show one or two each at tt, the ramp record none (linearity, tt, signoff sim), and every record compares the outputs that it reads with the logic's own log. |
| The instants at the pin lay 40.7 ps rms off the grid at tt (placement bench of the previous sign-off run). | The bottom and middle levels and the ramp came from held records of two turns after two lock cycles, the top level from a four-turn converted record. A cell's held voltage differs by a few mV between the two timings, and on the ramp 1 mV reads as about 16 ps. | Every record behind the figure is timed as a converted record up to the read. The figure fell to 20.6 ps at tt (linearity, tt, signoff sim). |
