# Crossed corners

The sign-off corners put slow devices with the low supply and cold, and fast devices with the high supply and hot. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them with `make crossed-corners`, which uses the configuration `bench/sweep/crossed_corners.toml`. These runs are outside CI, and the locked corners are unchanged.

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 85 C | wcs |
| ff_high_cold | ff | 1.32 V | -40 C | bcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ss_high_cold | ss | 1.32 V | -40 C | wcs |
| ss_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 85 C | wcs |

## Results

Every figure below is from the schematic and was read from the run's first line, one `signoff sim bench/sweep/crossed_corners.toml BENCH --corner CORNER` run each. The bandwidth, noise, buffer_step, hold_droop and pump_charge figures come from runs with the input buffer's gate capacitor and the pump's stacked reset device, with the extracted array, and buffer_dc from a run with the array's schematic (it reads the switch by name). The tracking, ramp and comparator_op figures come from the earlier runs, whose blocks are unchanged (comparator_op then used the array's schematic, and ron_top_ohm was printed by the bandwidth bench while it still ran the schematic array). trigger_phases runs the five trigger phases of the sign-off bench; it was run before the input buffer and pump changes, which it does not simulate.

| Bench, figure | Limit or budget | ss_low_hot | ff_high_cold | ff_low_hot | ss_high_cold | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| bandwidth, bw_mhz (lowest of bottom, middle, top) | at least 800 MHz | 1684 | 3401 | 2085 | 2944 | 2399 | 2506 |
| bandwidth, ron_top_ohm | 350 ohm | 318 | 112 | 311 | 107 | 246 | 147 |
| tracking, bw_mhz (drawn array, buffer's own source impedance) | at least 800 MHz | 1802 | 4147 | 2280 | 3485 | 2688 | 2849 |
| pump_charge, q_net_fc from 0.5 to 0.8 V | 0, about 13 ps of line delay a fC | -1.0 to -3.3 | +1.2 to +2.8 | +0.4 to -1.7 | +0.4 to -1.2 | +0.6 to +0.8 | -1.4 to -1.8 |
| ramp, slope_ratio | 3.92 to 4.08 | 3.985 | 3.992 | 3.978 | 3.995 | 3.985 | 3.985 |
| ramp, slope8_v_per_us | about 0.5 V/us | 0.475 | 0.632 | 0.590 | 0.503 | 0.572 | 0.510 |
| ramp, cascode_margin_v at 0.65 V | positive | 0.075 | 0.418 | 0.079 | 0.414 | 0.180 | 0.315 |
| ramp, slope_load_change_pct | | 4.69 | 5.26 | 6.48 | 4.08 | 4.34 | 5.62 |
| noise, noise_mv | at most 0.35 mV | 0.167 | 0.147 | 0.183 | 0.134 | 0.147 | 0.167 |
| comparator_op, tail_margin_v | positive | 0.059 | 0.342 | 0.155 | 0.251 | 0.016 | 0.391 |
| comparator_op, delay_spread_ns | at most 2 ns | 1.28 | 0.66 | 0.75 | 0.37 | 0.19 | 0.93 |
| buffer_dc, sink_margin_v | positive | 0.065 | 0.141 | 0.155 | 0.056 | 0.051 | 0.164 |
| buffer_dc, gain | 0.85 to 0.95 | 0.835 | 0.850 | 0.830 | 0.854 | 0.848 | 0.844 |
| hold_droop, extra_mv (pin at a rail against mid-span) | at most 0.29 mV | 0.000 | 0.000 | 0.005 | 0.000 | 0.000 | 0.004 |
| hold_droop, change_mid_mv (worst cell, 8.2 us) | | 0.25 | 0.04 | 5.57 | 0.04 | 0.05 | 6.12 |
| buffer_step, step_error_mv (1 to 4 ns after a full-span step) | 0.3 mV aimed at | 0.204 | 0.275 | 0.203 | 0.251 | 0.241 | 0.211 |
| buffer_step, ramp_lag_change_ps (4 ns pin ramp) | | -1.3 | 0.4 | -0.7 | 0.0 | -0.3 | 0.1 |
| trigger_phases, wrong indices of 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| trigger_phases, capture margins after the last transparent enable and before the newest release (ps) | | 683, 1148 | 748, 1099 | 734, 1120 | 743, 1139 | 699, 1126 | 751, 1134 |
| trigger_sweep, wrong indices of 25 (the whole sweep) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| trigger_sweep, least capture margins after the last transparent enable and before the newest release (ps) | | 683, 1148 | 730, 973 | 720, 1048 | 715, 1043 | 689, 1117 | 742, 1010 |
| trigger_sweep, newest enable lowest before the capture (V, at phase) | | 0.68 (190 ps) | 0.92 (100 ps) | 0.63 (40 ps) | 1.02 (60 ps) | 0.70 (200 ps) | 0.55 (90 ps) |

The whole trigger sweep (0 to 240 ps in 10 ps steps) ran once at each crossed corner with `make trigger-sweep-crossed`, from the configuration's trigger_sweep bench with the drawn array's extraction, and each sweep is in `doc/trigger_sweep_CORNER.txt`. It ran from the commit before the line was gated one count after the stop, a change of the logic only, which the sweep does not simulate.

No block stopped working at a crossed corner, no row of a block bench was missed there, and neither the five trigger phases nor the whole sweep gave a wrong index. Six figures deserve a note:

- The pump's net charge per cycle at zero phase error reaches -3.3 fC at ss_low_hot and +2.8 fC at ff_high_cold over the control range, as much as at the locked points where the line settles 12 to 34 ps off one period. The dll bench was not run at the crossed corners, but the line would settle as far off there, and the lock row is open for the same cause.

- At ff_high_cold the eight-bit slope is 0.632 V/us, so the stored span covers about 190 counts instead of the 256 aimed at for typical, and the linearity bench's ramp record would span under the 200 codes that it needs for a figure. The linearity bench was not run at the crossed corners. The slope load change of 4 to 6.5 % is the comparators' own load on the ramp, open as in the sign-off corners.
- The comparator tail keeps only 16 mV of saturation margin at ss_passives_bcs, as it does at the locked slow corner (15 mV). The tail is a current source in weak inversion, so the margin is small but the current holds, and the delay spread there is 0.19 ns.
- At the phase where the newest cell changes, the newest enable dips for about 10 ps as run falls while its latch closes (see the notes on the strobe). At ff_passives_wcs the dip reaches 0.55 V, under half the 1.32 V supply, and it recovers before the capture and before that cell's window opens, so the index is right. A finer phase step was not run.
- The follower's gain is 0.83 to 0.85, at or under the lower end of the plan's 0.85 to 0.95 budget, at every crossed corner as at the locked ones. Every cell sees the same gain.
- With fast devices at 85 C, a held cell at the bottom of the span rises about 6 mV over 8.2 us even with the pin at mid-span, because the clamped bus sits above it and the held switches leak. The ten-bit conversion at fast lasts at most 5.2 us, and the rise is common to every cell at one level, so it shows as a gain and pedestal change. The locked fast corner shows the same (7.2 mV).

