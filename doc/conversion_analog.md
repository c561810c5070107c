# Conversion analog: bias_gen, comparator and ramp_gen

## Design

bias_gen takes the 10 uA reference from the iref pin into an NMOS diode and copies it into one branch for each block. Every NMOS of the mirror is the same 1 um by 4 um finger, so the ten-to-one ramp branch keeps its ratio at every corner. The buffer branch sources 10 uA into the diode of input_buffer through a PMOS mirror. The comparator branch sinks 10 uA from a PMOS diode whose gate is the icmp line. The ramp branch sinks 1 uA from the diode inside ramp_gen. There is no self-biased loop, so no start-up circuit is needed.

ramp_gen charges 1.73 pF of cap_cmim and about 0.25 pF of comparator inputs from ground, so 1 uA gives about 0.5 V/us. The current comes from nine equal units, each a 3 um by 15 um PMOS mirror device under a cascode that shares its gate. The cascode sits in its own n-well tied to its source and holds the mirror drain 0.16 to 0.23 V below vdd at slow, so no second bias line is needed. Four units form the master diode that bias_gen sinks, four form the eight-bit leg and one forms the ten-bit leg. The units are placed in one row as E M E M T M E M E (E eight-bit, M master, T ten-bit), which puts the three centroids on the middle unit. Each leg ends in a pair of PMOS steering switches with one gate at 0 V, which send its current either to the ramp or to vss. An NMOS stack resets the ramp to ground while rst is high.

The comparator is a PMOS pair with its n-well tied to the common source, an NMOS mirror load, an NMOS common-source stage and an output inverter. The stored sample drives one gate (cell) and the ramp drives the gate on the diode side, which swings least. The pair and its tail run in weak inversion. The tail and the gain-stage load are gated at their gates by a transmission gate from icmp, so no series switch takes headroom. While en is low, both are off, the pair drain is pulled to vss and out is held low.

## Operation

You hold rst high while the record runs and the cells are sampled. The ramp then sits within 5 mV of ground. Set range10 before the ramp starts, low for the eight-bit slope and high for the ten-bit slope. Raise en, wait for the icmp line to settle, and release rst. The ramp rises from ground and each comparator output rises once the ramp has passed its cell voltage. The outputs fall again when rst returns the ramp to ground.

| Item | Value |
|---|---|
| eight-bit slope | 0.47 V/us (slow) to 0.59 V/us (fast), 0.53 V/us at typical |
| ten-bit slope | one quarter of the eight-bit slope, 3.997 to 4.002 over the corners |
| comparator delay | 15 to 18 ns at the eight-bit slope, common to every cell |
| icmp settling after en rises | within 20 mV after 100 ns and within 3 mV after 190 ns, so en must rise at least 200 ns before rst falls |
| ramp level while reset | within 5 mV of ground |

## Ports

| Cell | Port | Meaning |
|---|---|---|
| bias_gen | iref | 10 uA from the bench into an NMOS diode |
| bias_gen | ibuf | 10 uA sourced into the diode of input_buffer (PMOS mirror output) |
| bias_gen | icmp | comparator tail bias, the gate of a PMOS diode carrying 10 uA |
| bias_gen | iramp | 1 uA sunk from the PMOS diode of ramp_gen (NMOS mirror output) |
| bias_gen | vdd, vss | supply |
| comparator | cell | stored sample, PMOS gate on the high-swing side |
| comparator | ramp | shared ramp, PMOS gate on the diode side |
| comparator | icmp | tail bias line from bias_gen |
| comparator | en | logic level, high while converting, buffered inside |
| comparator | out | logic level, rises when the ramp crosses the cell voltage, low while en is low |
| comparator | vdd, vss | supply |
| ramp_gen | ibias | PMOS diode node whose current bias_gen sinks |
| ramp_gen | rst | logic level, high holds the ramp at ground, buffered inside |
| ramp_gen | range10 | logic level, 0 selects four units (eight-bit), 1 one unit (ten-bit), buffered inside |
| ramp_gen | ramp | ramp output to the 16 comparators |
| ramp_gen | vdd, vss | supply |

A comparator tail is 20 um by 1 um and carries 5 uA, half the bias_gen diode. The gain stage carries another 5 uA after the crossing. Each comparator therefore draws 5 uA before its crossing, 10 uA after it and leakage only while en is low.

## Running the benches

Both benches feed bias_gen with an ideal 10 uA bench source, load ibuf with an NMOS diode that stands in for input_buffer, and drive rst, range10 and en from 50 ohm sources with 50 ps edges. Every cell is a 150 fF cap_cmim fed from a bench source through 100 kohm. You run them from the repository root, for example:

    signoff sim CONFIG ramp --corner slow

| Bench | What it runs | What it prints |
|---|---|---|
| ramp | four copies of ramp_gen and 16 comparators, which differ only in their cell levels (cells 0 to 7 below the 0.1 to 0.3 V window and 8 to 15 above it, or all below, all in mid-window at 0.2 V, or all above), an eight-bit ramp to about 0.9 V, then a ten-bit ramp in the first copy | slope8_v_per_us, slope10_v_per_us, slope_ratio, slope_load_change_pct (largest over smallest eight-bit slope of the four copies, less one), top_code_shift_counts (cell 15 of the all-above copy against the half-and-half copy, in 2 ns counts), unit_current_change_pct, cascode_margin_v, comparators_mw, bias_ramp_mw, idle_per_comparator_na |
| comparator_op | an eight-bit ramp across 16 comparators with cells from 0.15 to 0.45 V (one of them held at 0.30 V by its capacitor alone), and one more comparator off the ramp with both inputs at 0.52 V | tail_vsd_v, tail_margin_v, pair_margin_v, delay_bottom_ns, delay_middle_ns, delay_top_ns, delay_spread_ns, enable_kick_mv |

Both slopes are measured at the comparator inputs over the same window, 0.1 to 0.3 V. unit_current_change_pct is the change in the current of one eight-bit unit between ramp levels of 0.20 and 0.65 V. cascode_margin_v is that unit's cascode Vsd less the PSP vdss at a ramp of 0.65 V. tail_margin_v and pair_margin_v are Vsd less the PSP vdss of the balanced comparator's tail and of the worse pair device. Each delay runs from the ramp crossing the cell voltage to out crossing vdd/2. comparators_mw is the supply power of the 16 comparators averaged over the eight-bit ramp, while about half of them have flipped. enable_kick_mv is the step on a cell that is held only by its capacitor when en rises.

## Results

All figures are from the schematic with junction areas and estimated wire loads. The CPU time is the user time of one signoff sim run, one ngspice thread. The table comes from the one-copy ramp bench that the four-copy bench replaced. The four-copy bench, with 100 fF of wire on each ramp, gives an eight-bit slope of 0.545, 0.475 and 0.612 V/us and a slope ratio of 3.992, 3.991 and 3.980 at tt, slow and fast.

| Figure | tt | slow | fast | slow at 85 C | fast at -40 C |
|---|---|---|---|---|---|
| slope8_v_per_us | 0.532 | 0.470 | 0.594 | 0.466 | 0.617 |
| slope10_v_per_us | 0.1329 | 0.1175 | 0.1485 | 0.1164 | 0.1542 |
| slope_ratio (3.92 to 4.08) | 4.0015 | 4.0020 | 3.9973 | 4.0009 | 4.0012 |
| unit_current_change_pct | 0.008 | 0.095 | -0.069 | 0.055 | -0.052 |
| cascode_margin_v at 0.65 V | 0.244 | 0.180 | 0.315 | 0.075 | 0.418 |
| comparators_mw | 0.168 | 0.129 | 0.208 | 0.139 | 0.201 |
| bias_ramp_mw | 0.053 | 0.046 | 0.060 | 0.046 | 0.061 |
| idle_per_comparator_na | 0.55 | 0.01 | 30.7 | 1.3 | 0.39 |
| ramp bench CPU time (s) | 36 | 38 | 36 | 37 | 38 |

| Figure | tt | slow | fast |
|---|---|---|---|
| tail_vsd_v (at least 0.10 at slow) | 0.325 | 0.119 | 0.540 |
| tail_margin_v | 0.197 | 0.016 | 0.392 |
| pair_margin_v | 0.415 | 0.468 | 0.357 |
| delay_bottom_ns | 16.84 | 18.05 | 14.97 |
| delay_middle_ns | 16.92 | 18.18 | 15.34 |
| delay_top_ns | 17.34 | 18.18 | 15.75 |
| delay_spread_ns (at most 2) | 0.51 | 0.13 | 0.79 |
| enable_kick_mv | 41.7 | 35.7 | 40.7 |
| comparator_op bench CPU time (s) | 35 | 33 | 31 |

The planted fault in tests/faults (the ten-bit leg drawn as three units) gives a slope_ratio of 1.331 at tt, 1.333 at slow and 1.329 at fast, so the slope_ratio row fails at every corner.

## Hazards and limits

When en rises, the common source and n-well of the pair move from near ground to the cell voltage plus about 0.45 V, and the gate capacitance couples that step onto the cell. A cell held only by its 150 fF moves up by 36 to 42 mV (enable_kick_mv). The step changes by 2 to 3.4 mV over the stored span, so it acts as a pedestal and a gain change of about 1%, which the pedestal correction and the fitted line remove. Only its mismatch between cells adds to the pedestal spread. At slow it also lifts the stored top from 0.44 to about 0.48 V, which is still below the 0.52 V at which the tail headroom is checked. You can avoid the step by raising en while the last cells still track. A trickle device of 0.5 um by 4 um on the tail, always biased from icmp, cut the step to 13 mV at slow and 20 mV at typical, but draws about 50 nA per comparator while idle, so it was not kept.

The tail headroom is the tightest margin. At slow with both inputs at 0.52 V, the tail has 0.119 V, which meets the 0.10 V rule, but only 16 mV above the PSP vdss. In weak inversion the tail current is flat once Vsd exceeds about four thermal voltages (80 mV at -40 C), so the PSP vdss is a conservative measure there.

The ramp slope follows the MIM capacitance and the reference current, so it changes by about 25% between slow and fast. The eight-bit code span of the stored span therefore changes with the corner as well. The conversion time at fast stays under 1.3 us because the ramp reaches 0.65 V within 1.1 us.

The buffer branch delivers 9.7 uA at slow and 10.9 uA at fast into the stand-in diode, because the channel-length modulation of its PMOS mirror differs between the diode and the output.

## Design changes found in simulation

| Failing case | Cause | Fix |
|---|---|---|
| ten-bit ramp curved, slope_ratio 3.65 at tt | unused leg switched off by a header, whose floating nodes drained into the ramp for microseconds | unused leg steered to vss instead of cut off |
| eight-bit slope 0.355 V/us at slow and 0.605 V/us at fast | ramp sink 0.5 um wide against a 5 um reference, whose narrow-width error changed with the corner | every mirror NMOS built from one 1 um by 4 um finger |
| slope_ratio 4.059 at fast | single reset NMOS leaked 6 nA at 85 C, 2% of the ten-bit current but 0.5% of the eight-bit current | two-device reset stack with its middle pulled to vdd while the ramp runs (ratio 3.997) |
| tail Vsd 0.094 V at slow with the input at 0.52 V | 6 uA tail and a 12 um by 0.35 um pair left the pair Vsg at 0.47 V | 5 uA tail and a 16 um by 0.35 um pair (0.119 V) |
| comparators drew about 1 mA together, delay up to 53 ns at slow | single PMOS fingers of 20 um and 40 um need about 0.1 V more Vsg than 5 um fingers at the same density, and the 40 um bias diode overdrove the 20 um tails | PMOS fingers kept at 5 um or less (ng) |
| cascode margin -6 mV at a 0.65 V ramp at slow and 85 C | 2 um by 20 um mirror devices needed 0.31 V of Vsd | 3 um by 15 um mirror devices (margin 0.075 V) |

## Not done

- No mismatch run was made. The comparator offset (pair 1.3 mV sigma from the kit's PMOS figure) and the unit matching of ramp_gen are estimates only, and the share of the NMOS mirror load in the offset is not known.
- comparator_op has no row in the specification. Its limits (tail Vsd of at least 0.10 V at slow, delay spread of at most 2 ns) are checked by reading the figures above.
- The comparators draw about 0.17 mW together at typical (0.21 mW at fast), below their 0.35 mW budget and the 15 to 20 uA each that was planned, because the tail current was lowered to 5 uA for headroom.
- The benches use a stand-in NMOS diode for input_buffer and ideal DC sources behind 100 kohm for the cells. No bench runs these blocks inside the channel.
- The comparator bench was run only at the corner temperatures.

## Ramp buffer, tried and not used

The comparators' ramp inputs load the ramp capacitor with a gate charge that changes when a comparator flips, so the slope, and with it every later code, depends on how many cells have already been crossed. The ramp bench shows it with four copies of ramp_gen and 16 comparators that differ only in their cell levels: the eight-bit slope changes by 5.05 % at tt, 3.69 % at slow and 6.67 % at fast, and the top cell of a half-and-half copy flips 8.1, 5.0 and 10.7 counts earlier than in a copy with every cell at the top (ramp bench, each corner).

A unity-gain two-stage Miller buffer between the capacitor and the comparators was designed to cure this. It had a PMOS pair whose input device was a quarter of the feedback device (so its output sat 47 to 72 mV above its input, clear of its 25 mV floor), a 40 uA NMOS output stage, rppd and cap_cmim compensation (75 to 84 degrees of phase margin, 18 to 19 MHz unity gain, no overshoot over the corners and load states), a 0.18 pF kick capacitor that kept its output quiet when en rose, and its bias from icmp. On the block bench it cut the slope change to 0.04 % at tt, 0.49 % at slow and 0.09 % at fast, and the top-cell shift to 0.9, 0.4 and 1.4 counts. In the channel it did not hold up, and the channel keeps the unbuffered ramp:

| Failing case | Cause | Fix |
|---|---|---|
| The linearity record at slow reached 3.04 LSB against the 3 LSB limit (linearity, slow), from 1.94 LSB without the buffer. | The conversion alone bowed by up to 1.3 codes across the record. Every comparator flip kicks icmp, which sets the buffer's 40 uA output load, and at slow its offset recovers over about 300 ns. | Not fixed; the buffer was taken out. |
| With a bias line of its own for the buffer, the channel's operating point failed at slow ("Transient op failed", linearity, slow), and the block bench's top-cell shift did not improve (1.48 counts at fast). | Not found. | The separate line was taken out. |
| With the buffer the capacitor was enlarged to 1.94 pF to keep 0.54 V/us at tt, but at fast the slope rose to 0.628 V/us and the linearity ramp spanned only 192 codes, under the 200 that give a figure (linearity, fast). | The comparator gates, now gone from the capacitor, had slowed the fast corner most. | 2.1 pF gave 0.50 V/us at tt and 0.58 V/us at fast (ramp bench), before the buffer was taken out. |

With the sink gate of the input buffer now held by its gate capacitor, the held voltages of the half-and-half record are right (see the notes on the sampling path), so the conversion's share, up to 10.7 counts at fast on the block bench, is what is left of the top-cell shift, and it stays open with that row.

## Ratioed pair and larger ramp capacitor, tried and not used

The ramp bench showed where the load change comes from. The ramp device never turns off after a flip: the cell device drops into triode and the 1:1 mirror leaves the ramp device about half the tail (5.5 to 2.6 uA at tt). Its source-to-gate voltage therefore falls by 37 to 63 mV through the crossing, and about 20 fF of gate-to-channel and n-well capacitance give up about 1.5 fC a comparator (16 of them move a 2.2 pF ramp by about 10 mV). Below 0.1 V the ramp device also sits in triode, and the comparators that have not flipped load the ramp with 37 fF. The diode node falls only 65 mV, so the gate-to-drain kick is minor.

| Attempt | Block benches | Channel | Outcome |
|---|---|---|---|
| Pair ratioed 16 to 1 (cell device 3.4 um by 0.6 um, ramp device 32 um by 0.35 um, 16 diode fingers against one mirror finger, gain device 1.6 um), with the ramp capacitor doubled to 3.74 pF at 2 uA | ramp: slope load change 0.37, 0.26 and 0.44 %, top-cell shift -0.16, 0.00 and -0.37 counts at tt, slow and fast; comparator_op: delay spread 1.13, 1.85 and 0.87 ns, pair margin 0.049 V at slow | placement at tt: top_cells_shift 1 LSB; linearity at slow: 3.63 LSB (3.90 LSB with three lock cycles before arm), over the 3 LSB limit, against 2.13 LSB with the matched pair (linearity, slow, each with the gate capacitor in the buffer) | Not used. At slow the top cells of the ramp record took 18 counts a step against 16 to 17 below them, and comparator_op's delays (4.2 ns at the bottom, 6.0 ns at the top) point to a trip point that moves with the level; the cause was not pinned down further. |
| The matched pair with the ramp capacitor doubled to 3.74 pF at 2 uA | ramp at slow: slope load change 1.83 %, top-cell shift 2.38 counts (from 3.69 % and 4.96 counts) | linearity at slow: 2.95 LSB; placement at tt: top_cells_shift 4 LSB | Not used: the linearity row kept only 0.05 LSB of margin at slow, where run-to-run changes of the solver move single codes. |

Both runs of the linearity bench at slow show the same larger error: the last three cells of a ramp record hold about 2 mV more than the others, against the bus at their closing instant. That belongs to the sampling path and is noted there.
