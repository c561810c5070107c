# Conversion analog: bias_gen, comparator and ramp_gen

## Design

bias_gen takes the 10 uA reference from the iref pin into an NMOS diode and copies it into one branch for each block. Every NMOS of the mirror is the same 1 um by 4 um finger, so the ten-to-one ramp branch keeps its ratio at every corner. The buffer branch sources 10 uA into the diode of input_buffer through a PMOS mirror. The comparator branch sinks 10 uA from a PMOS diode whose gate is the icmp line. The ramp branch sinks 1 uA from the diode inside ramp_gen. There is no self-biased loop, so no start-up circuit is needed.

ramp_gen charges a 1.94 pF cap_cmim from ground, and ramp_buffer copies its voltage to the 16 comparators (see Ramp buffer below). The capacitor node carries only the buffer's input and a short wire, so 1 uA gives about 0.54 V/us. The current comes from nine equal units, each a 3 um by 15 um PMOS mirror device under a cascode that shares its gate. The cascode sits in its own n-well tied to its source and holds the mirror drain 0.16 to 0.23 V below vdd at slow, so no second bias line is needed. Four units form the master diode that bias_gen sinks, four form the eight-bit leg and one forms the ten-bit leg. The units are placed in one row as E M E M T M E M E (E eight-bit, M master, T ten-bit), which puts the three centroids on the middle unit. Each leg ends in a pair of PMOS steering switches with one gate at 0 V, which send its current either to the ramp or to vss. An NMOS stack resets the ramp to ground while rst is high.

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
| ramp | four copies of ramp_gen, ramp_buffer and 16 comparators, which differ only in their cell levels, an eight-bit ramp to about 0.9 V, then a ten-bit ramp in one copy | slope8_v_per_us, slope10_v_per_us, slope_ratio, slope_load_change_pct, top_code_shift_counts, the buffer figures, unit_current_change_pct, cascode_margin_v, comparators_mw, bias_ramp_mw, idle_per_comparator_na |
| comparator_op | an eight-bit ramp across 16 comparators with cells from 0.15 to 0.45 V (one of them held at 0.30 V by its capacitor alone), and one more comparator off the ramp with both inputs at 0.52 V | tail_vsd_v, tail_margin_v, pair_margin_v, delay_bottom_ns, delay_middle_ns, delay_top_ns, delay_spread_ns, enable_kick_mv |

Both slopes are measured at the comparator inputs over the same window, 0.1 to 0.3 V. unit_current_change_pct is the change in the current of one eight-bit unit between ramp levels of 0.20 and 0.65 V. cascode_margin_v is that unit's cascode Vsd less the PSP vdss at a ramp of 0.65 V. tail_margin_v and pair_margin_v are Vsd less the PSP vdss of the balanced comparator's tail and of the worse pair device. Each delay runs from the ramp crossing the cell voltage to out crossing vdd/2. comparators_mw is the supply power of the 16 comparators averaged over the eight-bit ramp, while about half of them have flipped. enable_kick_mv is the step on a cell that is held only by its capacitor when en rises.

## Results

All figures are from the schematic with junction areas and estimated wire loads. The CPU time is the user time of one signoff sim run, one ngspice thread.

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

## Ramp buffer

### Design

ramp_buffer is a unity-gain two-stage Miller amplifier between the ramp_gen capacitor and the ramp inputs of the 16 comparators. Without it, each comparator's ramp-side pair device loads the capacitor with a gate charge that changes when the comparator flips, so the slope, and with it every later code, depends on how many cells have already been crossed. Behind the buffer the capacitor sees one constant gate, and the comparators are driven from a loop whose tracking lag is set by its compensation, not by its load.

The first stage is a PMOS pair with its n-well tied to the common source, an NMOS mirror load and a 5 uA tail. The second stage is an NMOS common-source device under a 40 uA PMOS load. Tail and load are copies of the bias_gen comparator diode, so the buffer takes its bias from the icmp line and bias_gen keeps its ports. Like the comparators, it is gated at the gates by a transmission gate from icmp, and it draws leakage only while en is low.

The pair is deliberately unequal. The input device is a quarter of the width of the feedback device, so out settles 47 to 72 mV above in. The output stage cannot pull out below about 25 mV, and a ramp that started under that floor reached the comparators late by an amount that followed their load. With the offset, the loop is in regulation from the ramp's start. The offset is common to all cells and moves by under 2 mV across the span, so pedestal correction and the fitted line remove it.

A 0.18 pF kick capacitor from the buffered enable to the first-stage output lifts that node close to its working level when en rises. Without it, the output rose to 0.3 V while the first stage charged the Miller capacitor, and any cell below that level flipped before the ramp started.

ramp_gen's capacitor grew from 1.73 to 1.94 pF to replace the 0.25 pF of comparator inputs that it no longer carries. The eight-bit slope stays near 0.54 V/us at typical.

| Device | Size | Reason |
|---|---|---|
| XMtail | 20 um by 1 um, 4 fingers | 5 uA, half the bias_gen diode, same finger as the comparator tail |
| XMplus (in) | 5 um by 0.5 um | weak inversion, a few fF on the ramp capacitor, sets the offset with XMminus |
| XMminus (out) | 20 um by 0.5 um, 4 fingers | low Vsg keeps the tail saturated at the top of the span |
| XMdiode, XMmirror | 4 um by 1 um | weak inversion, low Vgs leaves the pair its Vsd at the span bottom |
| XMgain | 64 um by 1 um, 16 fingers | sixteen mirror devices at 40 uA, so the first stage sits at the diode voltage |
| XMload | 160 um by 1 um, 32 fingers | 40 uA, four copies of the bias_gen diode |
| XRzero | rppd 0.5 um by 5 um, about 2.6 kohm | above 1/gm of XMgain, so the zero lies in the left half plane |
| XCmiller | cap_cmim 16 um by 16 um, 0.38 pF | unity gain near 20 MHz, well below the output pole |
| XCkick | cap_cmim 11 um by 11 um, 0.18 pF | start-up without an output excursion |

| Port | Meaning |
|---|---|
| in | ramp_gen capacitor node |
| out | ramp to the 16 comparators |
| icmp | comparator tail bias line from bias_gen |
| en | conv_en, logic level, high while converting, buffered inside |
| vdd, vss | supply |

In the channel, the capacitor node gets its own net and the comparators keep the net ramp:

    Xramp iramp ramp_rst range10 ramp_hold vdd vss ramp_gen
    Xrampbuffer ramp_hold ramp icmp conv_en vdd vss ramp_buffer

### Benches

The ramp bench runs four copies of bias_gen, ramp_gen, ramp_buffer and 16 comparators, each with a 100 fF wire on the ramp and cells fed through 100 kohm. The copies differ only in their cells. In the first, cells 0 to 7 sit at 0 V, below the 0.1 to 0.3 V window, and cells 8 to 15 at 0.45 V, above it. In the others every cell sits at 0 V, at 0.2 V (crossed in mid-window) or at 0.45 V. The first copy also runs the ten-bit ramp and supplies the power figures.

| Figure | Meaning |
|---|---|
| slope_load_change_pct | largest over smallest eight-bit slope of the four copies, less one, in percent |
| top_code_shift_counts | time of cell 15's output edge in the all-above copy less that in the half-and-half copy, in 2 ns counts |
| enable_peak_mv | highest buffer output between en rising and the ramp start |
| reset_out_mv | buffer output just before the ramp starts |
| offset_bottom_mv, offset_middle_mv, offset_top_mv | out less in at a capacitor voltage of 0.1 V, 0.3 V and the stored top plus 50 mV |
| offset_span_mv | largest change of that offset across the span |
| buffer_ua, buffer_idle_na | buffer supply current while converting and while en is low |

ramp_buffer_stability holds en high and drives the buffer input from a DC level with an AC unit and a 10 mV step. The output carries 16 comparators and 100 fF of wire. It runs four cases, near the span bottom (0.15 V) and at the stored top plus 50 mV, each with all cells 0.15 V below the ramp (flipped) and 0.15 V above it (not flipped). The output drives the feedback gate directly, so the loop gain is found from the closed-loop response as out/(in − out). It prints phase_margin_deg (the worst case), unity_gain_min_mhz and unity_gain_max_mhz, overshoot_pct and settle_ns (to 0.1 mV, the worst case) together with each case's figures.

### Results

All figures are from the schematic with junction areas and estimated wire loads. The CPU time is the user time of one signoff sim run on the working configuration bench/sweep/ramp_buffer.toml, one ngspice thread. The ramp figures in the Results section above were made before the buffer was added, and these replace them.

| Figure | tt | slow | fast |
|---|---|---|---|
| slope8_v_per_us | 0.543 | 0.470 | 0.628 |
| slope10_v_per_us | 0.1353 | 0.1167 | 0.1566 |
| slope_ratio (3.92 to 4.08) | 4.011 | 4.023 | 4.008 |
| slope_load_change_pct, without the buffer | 5.05 | 3.69 | 6.67 |
| slope_load_change_pct, with the buffer | 0.036 | 0.49 | 0.086 |
| top_code_shift_counts, without the buffer | 8.05 | 4.96 | 10.75 |
| top_code_shift_counts, with the buffer | -0.92 | -0.39 | -1.36 |
| enable_peak_mv | 74.5 | 106.7 | 85.7 |
| reset_out_mv | 73.7 | 58.9 | 85.1 |
| offset_bottom_mv | 62.4 | 50.0 | 71.8 |
| offset_middle_mv | 60.6 | 48.2 | 70.0 |
| offset_top_mv | 58.9 | 47.1 | 68.2 |
| offset_span_mv | 1.86 | 1.80 | 1.87 |
| buffer_ua | 48.8 | 43.1 | 51.3 |
| buffer_idle_na | 0.67 | 0.03 | 35.3 |
| comparators_mw | 0.175 | 0.134 | 0.215 |
| bias_ramp_mw | 0.053 | 0.046 | 0.060 |
| cascode_margin_v at 0.65 V | 0.244 | 0.180 | 0.315 |
| ramp bench CPU time (s) | 170 | 130 | 139 |

The rows without the buffer come from the same four-copy bench with the comparators on the capacitor node and the 1.73 pF capacitor, before the buffer was added (CPU time 149, 114 and 117 s). Without the buffer, the copy whose cells are crossed in mid-window is the slowest, and the top cells of a half-and-half record read 5 to 11 counts below those of a flat record at the top. With the buffer, the four slopes agree within 0.04% at typical and 0.5% at slow.

| Figure (ramp_buffer_stability) | tt | slow | fast |
|---|---|---|---|
| phase_margin_deg, worst of four cases | 79.1 | 84.0 | 75.6 |
| unity_gain_min_mhz | 18.1 | 18.8 | 17.8 |
| unity_gain_max_mhz | 18.8 | 19.1 | 19.0 |
| overshoot_pct, 10 mV step | 0 | 0 | 0 |
| settle_ns, to 0.1 mV | 35.6 | 64.2 | 33.3 |
| buffer_ua, operating point | 50.8 | 47.9 | 52.7 |
| CPU time (s) | 52 | 53 | 41 |

The flipped and unflipped loads move the unity-gain frequency by under 0.4 MHz and the phase margin by under 2 degrees. At 47 to 68 uW over the corners (59 uW at typical) the buffer adds about a third to the converting power of the comparators, and the comparators, ramp and buffer together stay under 0.29 mW at typical against their 0.45 mW budget.

### Hazards and limits

Comparators that flip together still move each other's edges. When all 16 cells are crossed at once, the top cell's edge comes 0.4 to 1.4 counts earlier than when eight are crossed together. The flips kick both the ramp line and the icmp line, and the icmp kick reaches the buffer's 40 uA output load, whose current surges until the loop corrects it. With an ideal buffer the shift is 0.16 counts at typical, and with a separate bias for the buffer it is 0.50 counts, so about half of the residue enters through icmp. A 2 pF capacitor on out (0.72 counts) and an rppd filter on the load gate (0.70 counts) helped little and were not kept.

At slow the offset settles with a slow tail. After 16 cells are crossed at once it moves by about 1.5 mV and recovers over about 300 ns, which gives the 0.49% slope change at slow, and the step response takes 64 ns to settle to 0.1 mV against 35 ns at typical.

Before the ramp starts, the buffer output sits at 59 to 85 mV, and during the enable it reaches 107 mV at slow. That stays below the 0.17 V stored bottom that the input buffer gives at slow, but leaves only 13 mV against the 0.12 V budget.

The loop gain is taken from the closed-loop response, so it includes the pair's common-mode gain. Its low-frequency value is 39 to 43 dB at typical, which gives the ramp a gain error near 1%, the same for both ranges and for every cell.

## Design changes found in simulation, ramp buffer

| Failing case | Cause | Fix |
|---|---|---|
| top cells of a half-and-half record 8 counts below a flat record at tt, slope 5% lower with cells crossed in mid-window | comparator ramp inputs on the ramp capacitor, whose gate charge changes when a comparator flips | ramp_buffer between the capacitor and the comparators, capacitor enlarged to 1.94 pF |
| buffer output at 0.3 V after en rose, cells below that flipped before the ramp started | the 10 uA output load came up while the first stage was still charging the Miller capacitor from 0 V | 0.18 pF kick capacitor from the buffered enable to the first-stage output |
| slope_ratio 5.98 at tt in the bench | the slope measures caught the enable excursion instead of the ramp | every crossing measured after rst falls |
| slope change 0.2 to 0.4% between cells all below and all above the window | output stage floor near 25 mV, so the buffer was still catching up with the ramp at 0.1 V at a rate set by its load | input device a quarter of the feedback device, output held 47 to 72 mV above the input (0.036%) |
| top cells 0.95 counts early with a 10 uA output stage | the icmp kick and the ramp line kick of simultaneous flips | output stage raised to 40 uA for phase margin, shift still 0.92 counts (see Hazards and limits) |

## Not done, ramp buffer

- spice/channel.sp does not yet instantiate ramp_buffer, and the configuration does not list it, so the channel benches (linearity, pedestal, pulse, power) have not run with it.
- No mismatch run was made. The buffer's offset is common to every cell, but its spread over samples is not known.
- The buffer's noise on the ramp was not simulated.
- The ramp bench was run only at the corner temperatures.
