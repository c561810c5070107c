# presto-strobe datasheet

presto-strobe is one channel of a switched-capacitor waveform recorder for the embedded reflectometer of an optical line terminal. It stores 16 samples of a 0.30 V input span on a 250 ps grid, stops on a trigger, and converts all 16 cells at once to 8 or 10 bits, one comparator per cell against a shared ramp while a 12-bit Gray count runs (parallel Wilkinson conversion). The channel is built from sg13_lv devices, cap_cmim and rppd of IHP SG13G2, and its conversion control is synthesisable SystemVerilog.

Every figure on this page names the run that made it. "The CI run" means the `signoff run signoff/presto_strobe.toml` inside one `.ci/run` of a clean clone of commit 95eb006 with an empty HOME, on the project's machine; the rows, the curves and most figures behind the rows come from it. A figure from another run names it. You repeat one bench with `signoff sim signoff/presto_strobe.toml BENCH --corner CORNER`. Each block is simulated from its schematic with junction areas and estimated wire loads (cparasitic), except the cell array, which is drawn and simulated from its capacitance extraction in every bench. Rows of the model are computed by the Python model in `model/` from block simulations at the same corner.

## Design

| Block | What it does |
|---|---|
| input_buffer | NMOS source follower, 2 mA while recording, from the pin onto the bus; its sink gate is filtered by rppd and held by 4 pF of cap_cmim and about 250 pF of NMOS gate, so a step at the pin does not move the sink current. While converting its drain is cut and a clamp holds the bus at mid-span. |
| sca_array | 16 transmission gates (7 um NMOS with a boosted gate, 1 um PMOS) onto 150 fF cap_cmim, a dummy cell at each end, the bus on TopMetal2. Drawn (234 um by 27 um). |
| dll | stage 0 and 16 current-starved delay stages locked to one 4 ns period of the 250 MHz reference by a phase detector and a charge pump; the control voltage vctl drives the starving gates directly. A 6-bit trim on the detector's reference input, set by the logic from the line arbiter's decisions, puts the settled line on the grid. |
| line_arbiter | decides each cycle whether tap16 rose before or after the next tap0, on matched inputs, and holds the decision for the logic. |
| tap_buffer | buffers tap0 and tap16 into the detector and the arbiter; an unloaded copy on every other tap keeps the taps' loads equal. |
| strobe_gate | per cell: an enable latch on run (transparent while tap k-2 is low), the window tap k and not tap k+4, and a bootstrapped switch drive. |
| strobe_control | the run latch (set by arm while the logic's arm_ready is high, cleared by trigger, rst_n or dll_rst), a glitch-free gate of the reference clock, and the capture of the 16 enable latches three locked stage delays after the stop. |
| comparator | per cell: PMOS pair with an NMOS mirror load, a common-source stage and an inverter, biased only while converting. |
| ramp_gen | cascoded PMOS current units charging 1.73 pF from ground: four units for the 8-bit slope, one for the 10-bit slope. |
| bias_gen | mirrors the 10 uA reference into the buffer, comparator and ramp branches. |
| conversion_control | the line's trim search on clk_line, the sequencer, the 12-bit Gray counter on clk_cnt, one 12-bit capture register per cell clocked by its comparator, the trigger-cell encoder and the readout multiplexer. |

## Operation

1. Pull rst_n low and hold dll_rst high for at least 10 ns after power-up, then release both. Both resets are released inside the logic through synchronisers. The logic raises line_en, the reference clock passes into the line, and the line acquires from its minimum delay.
2. The logic searches the trim code and raises locked 98 reference cycles after the later reset is released; the line is then within 5 ps of one period at every corner (notes on the delay-locked line).
3. After power-up, wait about 100 us before the first record, while the input buffer's sink gate settles (notes on the sampling path). A record or a flat record made earlier stores every cell off its level.
4. Raise arm, for at least 2 ns. An arm before locked, during the stop or during a conversion is ignored. The cells record continuously, each tracking for four taps (1 ns) and holding when tap k+4 rises.
5. Raise trigger. The record stops on the grid: every cell holds its last sample, and the cell written last is captured as the trigger cell. The logic waits one count, gates the reference clock, raises conv_en, waits 112 counts (224 ns) for the comparator bias to settle, and starts the ramp and the Gray count on one counter edge.
6. Each comparator's edge latches the Gray count into its cell's register. done rises when all 16 cells have latched or the count ends: 1.1 us at typical for the 8-bit range (power bench, conversion_ns), 1.35 us for the top of the span at fast (linearity bench, the ramp record), over the plan's 1.3 us, and up to 5.2 us at the 10-bit range.
7. Read the 16 codes: set rd_addr and read rd_code (binary) after at least 4 ns (the routed readout takes up to 2.85 ns at the slow Liberty corner). trig_cell names the newest cell; the oldest sample is the cell after it.
8. After done, line_en rises and the line relocks on its held trim code. A record is valid only if 44 reference cycles (RELOCK_CYCLES 40 plus four turns) have passed from that restart when the trigger comes; the held control voltage drifts by up to 4.7 mV during an 8.2 us hold, and the line relocks to within 10 ps of one period in 2 to 9 cycles (dll bench hold runs, notes on the delay-locked line). While idle and locked the logic moves the trim code by one step when nearly all of 64 decisions of the arbiter agree.

Subtract each cell's code in a flat record at the same range and corner (pedestal correction) before you use the codes.

### Operating conditions

| Item | Value |
|---|---|
| supply | 1.08 to 1.32 V, one supply |
| temperature | -40 to 85 C |
| input span | 0.75 to 1.05 V at vin |
| reference clock | 250 MHz at clk_ref |
| counter clock | 500 MHz at clk_cnt |
| reference current | 10 uA into iref |
| corners of the rows | tt (1.20 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives); rows with two temperatures add the other end of the range |

### Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | analog in | signal, 0.75 to 1.05 V |
| iref | analog in | 10 uA reference current |
| clk_ref | in | 250 MHz reference of the line |
| clk_cnt | in | 500 MHz counter clock, used only by the logic |
| dll_rst | in | high holds the line at minimum delay, clears run, abandons a conversion and restarts the trim search |
| rst_n | in | low resets the logic, clears run and restarts the trim search |
| arm | in | rising edge starts a record |
| trigger | in | rising edge stops the record |
| range10 | in | 0 selects the 8-bit slope, 1 the 10-bit slope; static during a conversion |
| rd_addr[3:0] | in | cell to read |
| rd_code[11:0] | out | binary code of that cell |
| trig_cell[3:0] | out | newest cell of the record |
| valid | out | every cell was written since arm, and the line had relocked |
| done | out | conversion finished |
| locked | out | the trim search has ended since the last reset; arm only after it rises |

### Registers and parameters of the logic

| Name | Width or value | Function |
|---|---|---|
| code[k] | 12 bits, one a cell | Gray count latched on cell k's comparator edge, read through rd_code as binary |
| latched[k] | 1 bit a cell | cell k has latched; all 16 end the count |
| trig_cell | 4 bits | encoded from the captured enable word: the cell whose enable is high while the next one's is low |
| STOP_CYCLES | 1 | counts between the stop and the clock gate, for the last window to close |
| SETTLE_CYCLES | 112 | counts between conv_en and the ramp start |
| RELOCK_CYCLES | 40 | reference cycles after the restart at done before a record can be valid, plus four turns |
| trim | 6 bits | the detector's reference delay, about 1.5 ps a code; 32 after reset |
| ACQUIRE_CYCLES, WAIT_BIT4 to WAIT_BIT0, VOTES | 32; 19, 16, 13, 10, 6; 3 | the search's waits in reference cycles and the samples of late behind each bit |
| TRACK_CYCLES, TRACK_DOWN, TRACK_UP | 64, 56, 8 | the tracking window and its thresholds |

## Specification rows

All from the CI run. "Margin" is the distance to the limit at the worst corner shown. The rows that are not met stand in `signoff/pending` with their reasons, and CI prints that list.

| Row | Limit | tt | slow | fast | Margin | Source | Bench |
|---|---|---|---|---|---|---|---|
| pulse, recorded width error of the 300 ps-rise pulse | at most 25 ps | 7.01 ps | | | 18.0 ps | schematic, extracted array | pulse |
| linearity, slow ramp after pedestal subtraction | at most 3 LSB | 1.52 LSB | 2.50 LSB | 0.82 LSB | 0.50 LSB | schematic, extracted array | linearity |
| converted cells | 16 | 16 | 16 | 16 | met | schematic, extracted array | linearity |
| bandwidth, pin to cell | at least 800 MHz | | 2070 MHz at -40 C, 1684 MHz at 85 C | | 884 MHz | schematic, extracted array | bandwidth |
| pedestal spread, 5 mismatch samples at tt | at most 6 mV | 1.36 to 1.90 mV | | | 4.10 mV | schematic, extracted array | pedestal |
| strobe rms from the grid | at most 12 ps | 0.93 ps at -40 C, 0.87 ps at 85 C | 0.60 ps at -40 C, 0.99 ps at 85 C | 0.85 ps at -40 C, 0.90 ps at 85 C | 11.0 ps | schematic, extracted array | dll |
| strobe rms, 5 mismatch samples at tt | at most 12 ps | 4.96 to 7.26 ps | | | 4.7 ps | schematic, extracted array | dll |
| lock from reset, through the logic's trim search | at most 200 cycles | 84 at -40 C, 95 at 85 C | 99 at -40 C, 84 at 85 C | 86 at -40 C, 94 at 85 C | 101 cycles | schematic | dll |
| line ripple | at most 5 ps | 1.24 and 0.96 ps | 0.38 and 0.30 ps | 1.32 and 1.16 ps | 3.7 ps | schematic | dll |
| slope ratio, 8-bit over 10-bit | 3.92 to 4.08 | 3.992 | 3.990 | 3.980 | 0.060 | schematic | ramp |
| stored-sample noise at 85 C (.noise estimate) | at most 0.35 mV | 0.174 mV | 0.167 mV | 0.182 mV | 0.168 mV | schematic, extracted array | noise |
| average power, one record of ten turns and one 8-bit conversion | at most 3.5 mW | 0.394 mW | | | 3.11 mW | schematic, extracted array | power |
| model against transistors, mid-scale 8-bit code, worst cell | at most 2 LSB | 1 LSB | 2 LSB | 1 LSB | 0 LSB | model and schematic | model |
| ENOB at the 10-bit range, 20 MHz full-span sine (stretch) | at least 7.5 bits | 6.60 bits | 8.36 bits | 4.87 bits | not met at tt and fast | model | model |
| logic bench | 0 failures of at least 1000 checks | 0 of 5852 | | | met | RTL | logic |
| logic reset | 0 unknown outputs | 0 | | | met | RTL | logic |
| setup slack, slow Liberty corner, 5 % derate | at least 0 | 0.240 ns | | | 0.240 ns | routed | flow |
| hold slack, slow Liberty corner | at least 0 | 0.275 ns | | | 0.275 ns | routed | flow |
| setup slack, fast Liberty corner | at least 0 | 0.829 ns | | | 0.829 ns | routed | flow |
| hold slack, fast Liberty corner | at least 0 | 0.117 ns | | | 0.117 ns | routed | flow |
| detailed-route violations and unrouted nets | 0 | 0 | | | met | routed | flow |

The bandwidth bench holds the tracking switch gates at 1.2 vdd from a source and loads each cell with 5 fF in place of its comparator. In the channel the strobe gate drives the drawn array's switch gates lower and the comparators load the cells more, so the channel's bandwidth lies below this row.

The lock row counts reference cycles from the fall of dll_rst until the line delay stays within 2 ps of its settled value, which must lie within 10 ps of one period; the logic's trim search takes most of them (notes on the delay-locked line). The model row sits at its limit at slow, where one cell's transistor code lies 2 LSB from the model's.

The flow bench runs at one corner because the flow times its own slow and fast Liberty corners in one run. The logic draws 2.687 mW at typical (flow bench, with clk_cnt and clk_line running all the time), and the goal `channel_power_with_logic_mw` adds it to the channel's 0.394 mW: 3.08 mW against 3.5 mW. While recording the channel draws 4.33 mW and while converting 0.234 mW at typical (power bench), so a long wait before the trigger moves the average toward the recording figure.

## Rows of the project's own

Each guards a repair found at a review of the design. They are not locked. All from the CI run.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| trigger_index, wrong indices over the five phases that once failed | 0 | 0 | 0 | 0 | linearity |
| capture margins after the last transparent enable and before the newest release | | 681 ps, 1172 ps | 651 ps, 1316 ps | 692 ps, 1202 ps | linearity |
| hold_vin_extremes, extra change of a held cell with the pin at a rail | at most 0.29 mV | 0.000 mV | 0.000 mV | 0.005 mV | hold_droop |
| early_trigger_valid, valid after a trigger 2 ns after arm | 0 | 0 | 0 | 0 | linearity |
| early_trigger_converted | 16 cells | 16 | 16 | 16 | linearity |
| arbiter_null, the input skew at which the arbiter's decision flips | within 1.5 ps | -0.025 ps at both ends | -0.025 ps at both ends | +0.025 ps at -40 C, -0.025 ps at 85 C | arbiter |
| arbiter_null_mismatch, sigma of 5 mismatch samples at tt | at most 1.5 ps | 2.83 ps | | | arbiter |
| trim_low, reference path delay at code 0 | at most -40 ps | -49.6 ps | -57.8 ps | -47.7 ps | trim |
| trim_high, reference path delay at code 63 | at least 40 ps | 47.6 ps | 47.9 ps | 45.8 ps | trim |
| trim_monotonic, smallest trim step | at least 0.2 ps | 1.46 ps | 1.42 ps | 1.35 ps | trim |
| trim_step, largest trim step | at most 2.5 ps | 1.57 ps | 1.80 ps | 1.55 ps | trim |
| settle_error, settled line delay after the search, less one period | within 5 ps | -1.12 ps at -40 C, -0.75 ps at 85 C | -3.08 ps at -40 C, +0.62 ps at 85 C | -1.67 ps at -40 C, -0.48 ps at 85 C | dll |
| settle_error_mismatch, 5 mismatch samples at tt | within 5 ps | -4.23 to +0.71 ps | | | dll |
| instants_at_pin, each cell's instant at the pin from the grid | at most 12 ps | 21.98 ps | 32.23 ps | 22.11 ps | linearity |
| top_cells_shift, settled top cells after a step against a flat record | at most 1 LSB | 2 LSB | 4 LSB | 2 LSB | linearity |
| logic_power, the logic at the typical Liberty corner | at most 3.5 mW | 2.687 mW | | | flow |

The linearity bench runs the trigger phases and the early-trigger record from its own locked state, beside its flat, top, ramp and half-and-half records.

Three rows are not met. arbiter_null_mismatch is the tap buffers': the arbiter alone on the taps gives 1.20 ps rms at tt, and each buffer pair adds about 2 ps (notes on the line arbiter). top_cells_shift is the conversion's: the comparators' ramp inputs load the ramp differently once they have flipped (ramp bench: the top cell of a half-and-half copy flips 5.0 to 10.7 counts early). A ramp buffer, a ratioed comparator pair and a doubled ramp capacitor each cured that on the block benches but cost the linearity row at slow, and the configuration records the three attempts (doc/attempts) and keeps the row as out of reach. instants_at_pin improved from 40.7, 36.5 and 47.5 ps once every record behind it was timed alike (see the notes on the channel). The instants lie about 2 % short of the grid spacing (fitted spacing 244.4 to 245.8 ps in the CI run), so the oldest cells read late and the newest early. Half of that comes from the drawn array, whose wiring pulls each held cell by 0.7 % of every later bus move through 1.15 fF: with the array's schematic the figure was 11.0 ps at tt (linearity, `signoff sim --schematic` of the design before stage 0, see the notes on the sampling path). With the spacing fitted, the instants lie within 10.2, 19.5 and 7.2 ps rms of a line (linearity, fitted_rms_ps, CI run).

## Curves

Each plot is drawn by `make datasheet-plots RUN=... RUN_LABEL="CI run of 95eb006"` from the run folders of the CI run, by the script named under it.

![Pulse record at typical](pulse_tt.png)

The 300 ps-rise pulse at typical, raw and pedestal corrected (`scripts/plot_pulse.py`, pulse bench).

![Linearity residual by cell](linearity_slow.png)

Each cell's distance from the line fitted through the pedestal-corrected codes of the slow-ramp record at slow, the worst corner (`scripts/plot_datasheet.py linearity`). The three newest cells stand above the line, for the reason given under the rows of the project's own.

![Line lock from reset](lock_tt.png)

Line delay less one period for each reference cycle after dll_rst falls, through the logic's trim search, tt at 85 C (`scripts/plot_datasheet.py lock`, dll bench, search run).

![Bandwidth at slow](bandwidth_slow.png)

Pin to tracking cell at the top of the span, slow, both temperatures (`scripts/plot_datasheet.py bandwidth`, bandwidth bench); the bench's switch gates and cell loads are those named under the specification rows.

![Ramp at both slopes](ramp_tt.png)

The ramp at the 8-bit and the 10-bit slope at tt, with the window over which the slope ratio is measured (`scripts/plot_datasheet.py ramp`, ramp bench).

![Model against transistors](model_codes.png)

Mid-scale 8-bit codes of the 16 cells from the model and from the transistors in the same run, at each corner (`scripts/plot_model.py`, model bench).

## The drawn cell array

`signoff run signoff/sca_array.toml` judges the array alone and ends SIGNOFF PASS: zero DRC errors in the kit's deck, LVS matched (54 devices), and the tracking bandwidth from a source with the input buffer's own output impedance at the bus end to the farthest of four tracking cells, 2231 MHz at slow and -40 C and 1773 MHz at 85 C (limit 800 MHz, tracking bench, the CI run). The extracted bus wiring carries 97 fF against the 60 fF that the schematic once estimated, and the bus's R times C, from the layout script's geometry, is 0.36 ps. The layout fault (one capacitor drawn 10 um by 9 um) is caught by LVS (the CI run). The 97 fF and 0.36 ps come from an earlier run of that configuration and from `make layout`, on the same drawn array.

![Sampling cell array](sca_array_layout.png)

## Figures behind the rows

From the CI run unless named.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| bus capacitance, four cells tracking | | 1221 fF at -40 C, 1283 fF at 85 C | | bandwidth |
| tracking cell capacitance | | 214 fF at -40 C, 210 fF at 85 C | | bandwidth |
| follower gain (small signal, mid-span) | | 0.848 at -40 C, 0.835 at 85 C | | bandwidth |
| rise and fall lag from pin to bus, 300 ps pulse | 36.2 ps, 39.9 ps | | | pulse |
| noise by source at 85 C: follower, sink, bias lines, bias_gen, the rest (switch and kT/C) | 0.037, 0.038, 0.016, 0.011, 0.165 mV | 0.033, 0.034, 0.016, 0.011, 0.159 mV | 0.039, 0.041, 0.016, 0.011, 0.172 mV | noise |
| bus error 1 to 4 ns after a full-span step | 0.230 mV | 0.240 mV | 0.212 mV | buffer_step (signoff sim, each corner, design before stage 0; no row reads it, so CI does not run it) |
| 8-bit ramp slope | 0.545 V/us | 0.475 V/us | 0.612 V/us | ramp |
| 8-bit slope change with the comparators' states, top-cell shift | 5.05 %, 8.1 counts | 3.69 %, 5.0 counts | 6.67 %, 10.7 counts | ramp |
| largest change of a held cell over 8.2 us, pin at mid-span | 0.04 mV | 0.04 mV | 7.2 mV (bottom cell; held switches leak at 85 C) | hold_droop |
| searched trim code of 63, control voltage at lock | 33 and 0.632 V at -40 C, 24 and 0.654 V at 85 C | 28 and 0.763 V at -40 C, 6 and 0.858 V at 85 C | 43 and 0.561 V at -40 C, 32 and 0.579 V at 85 C | dll |
| searched trim code, 5 mismatch samples at tt | 24 to 32 | | | dll |
| control-voltage change over an 8.2 us gated hold (not run at tt) | | -1.18 mV at -40 C, -3.96 mV at 85 C | -4.68 mV at -40 C, -4.36 mV at 85 C | dll |
| reference cycles to relock after the hold, to within 10 ps of one period and within 2 ps of the settled delay | | 2 and 8 at -40 C, 9 and 16 at 85 C | 3 and 5 at -40 C, 4 and 5 at 85 C | dll |
| strobe run's settled line delay from one period (the strobe gates and array on the taps) | +1.21 ps at -40 C, +2.36 ps at 85 C | +0.41 ps at -40 C, -3.32 ps at 85 C | +0.84 ps at -40 C, +1.91 ps at 85 C | dll |
| the same, 5 mismatch samples at tt | -10.51 to +1.64 ps | | | dll |
| boosted switch gate (7 um switch) | 1.41 V at both ends; 1.40 to 1.42 V in the samples | 1.32 V at -40 C, 1.31 V at 85 C | 1.50 V at -40 C, 1.48 V at 85 C | dll |
| conversion time, flat record at mid-span | 1103 ns | | | power |
| held control voltage at fast, 85 C: mean currents into vctl over the 8.2 us hold | | | up source 2.82 nA, down source -0.46 nA, starving gates -2.95 nA, reset stack 0.13 nA; vctl moves -2.05 mV | pump_hold (`signoff sim ... pump_hold --corner fast`, run alone on commit 95eb006's circuits; no row reads it, so CI does not run it) |

## CPU time

One ngspice thread a run, as the benches report it (cpu_s), for the design as committed except where a run names another. The runs were the CI run (first rows), `signoff sim` of one bench at one corner, the CI run of commit f5c692d (three closed-loop cycles before arm, stopped about 53 minutes in, so its benches that had ended), and the dll bench's script run alone at slow and fast. The CI run puts nine benches and their side runs on 8 cores at once, and its cpu_s are about twice those of the same runs alone on a quiet machine (pedestal, one tt sample: 969 to 999 s against 425 to 446 s), so compare figures of one kind of run only.

| Bench | CPU | Run |
|---|---|---|
| dll, one corner point (search from dll_rst, strobe run, and at slow and fast the hold run beside it) | 1,010 and 1,290 s at tt, 1,190 and 1,340 s at slow, 1,570 and 1,760 s at fast | CI run |
| dll, one tt mismatch sample (search and strobe run) | 1,020 to 1,050 s | CI run |
| linearity, one corner (lock search, the mid-span and top flat records, a held record at the bottom, the slow-ramp and half-bottom, half-top records, the early-trigger record and five trigger phases) | 4,000 s at slow, 4,500 s at tt, 4,730 s at fast | CI run |
| pedestal, one tt mismatch sample (lock search and one record) | 969 to 999 s | CI run |
| model, one corner (lock search and mid-span record taken from the linearity bench; block runs and two held records) | 954 to 1,180 s | CI run |
| pulse (lock search taken; flat and pulse records) | 1,180 s | CI run |
| power (lock search taken; one ten-turn record) | 816 s | CI run |
| all benches that report cpu_s | about 36,800 s | CI run |
| open-loop locked state (line bisection and trim code), inside every bench that starts locked | 191 to 319 s | pulse at tt, linearity at slow (`signoff sim`), six charge runs |
| the same, trim code by regula falsi on whole codes, line runs at reltol 1e-3 | 266 s at tt, 319 s at slow, 203 s at fast, against 379 to 441, 399 to 477 and 358 to 388 s with six charge runs in the CI run of commit a0bc707 | `scripts/lock_search.py` run alone in that CI run's folders, outside signoff, on the same netlists; the same states |
| dll, one corner point (search from dll_rst, strobe run, hold run) | 999 to 1520 s | CI run of f5c692d, all six points |
| dll, one tt mismatch sample (search and strobe run) | 865 to 932 s | CI run of f5c692d |
| dll search run alone (132 cycles, reltol 1e-3) | 520 to 850 s | the dll script run alone at the six points |
| arbiter | 58 to 98 s | `signoff sim` at each corner, before the tap buffers |
| trim | 164 to 194 s | `signoff sim` at each corner |
| pulse (locked state and two records) | 900 s | `signoff sim`, tt, three lock cycles |
| linearity (locked state, five records, four side by side) | 1910 s at slow | `signoff sim`, slow, eight lock cycles |
| pedestal (locked state and one record, each sample) | 508 to 523 s | CI run of f5c692d |
| power (locked state and one ten-turn record) | 696 s | CI run of f5c692d |
| model (locked state, block runs, two held records and one record) | 969 to 1130 s | CI run of f5c692d |
| early_trigger (locked state and one record) | 473 s | `signoff sim`, tt |
| trigger_phases (locked state and five phase runs) | 921 s; 734 s with the regula falsi code search and the phases at reltol 1e-3, against 1700 s in the CI run of commit a0bc707 | `signoff sim`, tt (the 734 s with the scripts as committed: 0 wrong indices, margins 680 and 1172 ps against 683 and 1180 ps in that CI run) |
| dll at a crossed corner (search, strobe run, hold run) | 1870 to 2720 s | `make dll-crossed`, commit 2cd1334's circuits |
| dll search with the strobe gates and extracted array on the taps | 2400 s at slow 85 C, 4190 s at fast -40 C | `make dll-strobe-load`, commit 2cd1334's circuits |
| trigger_phases at a crossed corner | 1230 to 2040 s | `signoff sim` at each crossed corner, commit 2cd1334's circuits |
| dll strobe run at reltol 1e-3, steps of at most 5 ps | 400 s at tt sample 1, 376 s at slow 85 C, against 511 and 460 s at reltol 1e-4 in the CI run of commit a0bc707 | its strobe decks run again alone with ngspice |
| dll hold run with steps of up to 10 ns in the hold | 329 s at slow 85 C, against 519 s with 1 ns steps in the CI run of commit a0bc707 | its hold deck run again alone with ngspice |
| one trigger phase run at reltol 1e-3 | about 84 s at slow (100 ps phase), against about 255 s at reltol 1e-4 in the CI run of commit a0bc707 (its trigger_phases cpu_s less its lock search, over five phases) | its phase deck run again alone with ngspice |
| dll search run by the trapezoidal rule | 725 to 1154 s at the six points and five samples (973 s at tt sample 1 against 1381 s by gear, run beside it) | the search decks of the CI run of commit 0ef1a3c run again alone with ngspice |
| the lock search and the mid-span flat record, shared by the benches at one corner (notes on channel records) | 0 s in every bench but the one that simulates them first; the figures are those of that run | `signoff sim` of the pedestal bench at tt twice into two folders (the second: cpu_s 0 in all five samples, every figure the same), and of the model and power benches at tt side by side (the model bench took the power bench's search, lock 0 s) |
| pedestal, one tt sample (locked state and one record) | 425 to 446 s (search 118 to 127 s, record 331 s) | `signoff sim`, tt |
| model at tt (block runs 42 s, held records 287 and 289 s, record 329 s, lock taken from the power bench) | 947 s | `signoff sim`, tt |
| dll, one corner point with the strobe and hold runs side by side | 803 s at fast 85 C (search 372 s) | `signoff sim`, fast |
| logic | 3 s | |

The earlier design's CI took 44.5 to 48.7 minutes on 8 cores. This design's CI took 5277 s on commit d416fd9 and 6464 s on commit 2cd1334, and about 118 minutes on a clean clone of commit 68de695 with an empty HOME, where the spec check alone took 5638 s and the faults 1319 s, so CI's time stands in the pending list against the specification's 30 minutes. On commit a0bc707 CI did not end within its 7200 s, and a clean clone of it with an empty HOME took about 190 minutes on this machine: the spec check 8432 s, the faults 2570 s (the model bench at its three corners, two at a time, about 1300 s each under the range fault). There the benches' own cpu_s add up to about 59,500 s: dll 23,600 (eleven points), linearity 11,100, model 7,700, pedestal 5,300, trigger_phases 4,900, early_trigger 3,400, pulse 2,000 and power 1,500; the lock search at tt took 379 to 441 s of it, where the same search took 191 s in the `signoff sim` of the pulse bench in the row above, so the speed of these machines varies about twofold from day to day. The cuts since, each checked against that run's decks (rows above): the trim code by regula falsi, the lock search's line runs, the dll strobe runs and the trigger phase runs at reltol 1e-3, the hold's quiet wait in steps of up to 10 ns, and no hold run at tt (the hold runs at slow and fast, both temperature ends, as design review R5 asks). Together they take an estimated 8,000 to 9,000 CPU s from that CI run's 59,500. Tried and not used: five closed-loop cycles before arm in place of eight for flat records (at slow the held cells moved by up to 0.7 mV and the codes by 2, so something still settles in the first 34 ns), the strobe run's step raised from 5 to 50 ps (instants moved by up to 37 ps), and the charge runs at reltol 1e-3 (0.077 fC, half a code). The rest is the rows' own simulation: about 2,000 CPU s a dll point (the logic's 98-cycle search and 30 cycles of ripple window) and about 45 whole-channel records of about 700 s each. On commit 0ef1a3c CI again did not end within its 7200 s; a clean clone took about 165 minutes here (spec check 7579 s, faults 2170 s, cpu_s about 53,600 s). Cut since: the dll search by the trapezoidal rule (rows above), the early-trigger record and the trigger phases inside the linearity bench from its locked state (six lock searches fewer, and the two benches no longer end CI's spec check alone), and `signoff run -j 9`, so that each of the three faults gets three cores and the range fault's model bench runs at its three corners at once (the Makefile says why). Tried and not used: the trapezoidal rule in the records (a tenth less CPU, codes moved by one at slow), in the strobe and hold runs (no gain), and steps of at most 50 or 100 ps in the dll search (no gain, and the code moved at tt sample 1). A profile of a record shows four fifths of its CPU in the transistor model's evaluation, and about half the record in the eight closed-loop cycles before arm; the conversion after the line is gated costs almost nothing. On commit f10e78d CI did not end within its 7200 s either: its spec check and goals ended, and the faults were cut off (a clean clone here gave the spec check in 6750 s). Cut since: the runs that benches at one corner make alike are simulated once and shared (notes on channel records, `scripts/shared_runs.py`). The lock search was made by four benches at tt (linearity, model, pulse, power) and two at slow and fast (linearity, model), and the mid-span flat record by the linearity and model benches at each corner, so five searches and three records fewer, an estimated 3,600 CPU s at the speed of commit a0bc707's run (about 300 s a search and 700 s a record there). The lock search's decks hold the line level alone, so a copy of the project with a planted fault in the channel level keys them as the project does. The dll bench now runs its strobe and hold runs side by side, which shortens the four points that hold by the hold run's time. The CI run, a clean clone of commit 95eb006 with an empty HOME on this machine, took 6172 s from start to end: the spec check 5226 s and the faults 813 s, with the benches' own cpu_s about 36,800 s (rows above), against about 190 minutes and 59,500 s for commit a0bc707. In it the model bench took the lock search and the mid-span flat record from the linearity bench at all three corners, the pulse and power benches the lock search at tt, and the range fault's model bench the project's lock search, so that it ran only its block runs, held records and planted record. CI still takes over three times the specification's 30 minutes, and ci_time stays in the pending list. The commits a0bc707, 0ef1a3c and f10e78d named in this section were submitted and did not land, as their CI did not end within its time; they are not in the history, and their changes are in the commit that follows 2cd1334.
