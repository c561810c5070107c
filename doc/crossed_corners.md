# Crossed corners

The sign-off corners put slow devices with the low supply and cold, and fast devices with the high supply and hot. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them with `make crossed-corners`, and the line's three benches (trim, arbiter, dll) with `make dll-crossed`; both use the configuration `bench/sweep/crossed_corners.toml`. These runs are outside CI, and the locked corners are unchanged.

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 85 C | wcs |
| ff_high_cold | ff | 1.32 V | -40 C | bcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ss_high_cold | ss | 1.32 V | -40 C | wcs |
| ss_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 85 C | wcs |

## Results

Every figure below was read from the run's first line, one `signoff sim bench/sweep/crossed_corners.toml BENCH --corner CORNER` run each; the blocks are their schematics, and the array is its extraction except where a run names its schematic. The bandwidth, noise, buffer_step and hold_droop figures come from runs with the input buffer's gate capacitor and the pump's stacked reset device, with the extracted array, and buffer_dc from a run with the array's schematic (it reads the switch by name). The tracking, ramp and comparator_op figures come from the earlier runs, whose blocks are unchanged (comparator_op then used the array's schematic, and ron_top_ohm was printed by the bandwidth bench while it still ran the schematic array). The pump_charge and trigger_phases figures come from runs of the design with stage 0, the trim, the arbiter and the parked pump (commit 2cd1334's circuits, each bench run once at each corner with `signoff sim`): the pump gained its parking devices, and trigger_phases runs the five trigger phases of the sign-off bench on the new line and the run latch that refuses an arm before lock. The whole trigger sweep's rows are from the design before stage 0, the trim and the arbiter, and were not run again.

| Bench, figure | Limit or budget | ss_low_hot | ff_high_cold | ff_low_hot | ss_high_cold | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| bandwidth, bw_mhz (lowest of bottom, middle, top) | at least 800 MHz | 1684 | 3401 | 2085 | 2944 | 2399 | 2506 |
| bandwidth, ron_top_ohm | 350 ohm | 318 | 112 | 311 | 107 | 246 | 147 |
| tracking, bw_mhz (drawn array, buffer's own source impedance) | at least 800 MHz | 1802 | 4147 | 2280 | 3485 | 2688 | 2849 |
| pump_charge, q_net_fc from 0.5 to 0.8 V | none; the trim takes it up | -1.0 to -3.3 | +1.2 to +2.5 | +0.1 to -1.7 | +0.4 to -1.3 | +0.5 to +0.8 | -1.3 to -2.0 |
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
| trigger_phases, least capture margins after the last transparent enable and before the newest release (ps) | | 644, 1313 | 704, 1206 | 683, 1169 | 692, 1185 | 650, 1313 | 684, 1219 |
| trigger_phases, newest enable lowest before the capture (V) | | 1.07 | 1.31 | 1.07 | 1.31 | 1.07 | 1.31 |
| trigger_phases, highest refused gate (mV) | | 0.4 | 0.6 | 0.5 | 0.5 | 0.4 | 0.5 |
| trigger_sweep, wrong indices of 25 (the whole sweep, design before stage 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| trigger_sweep, least capture margins after the last transparent enable and before the newest release (ps) | | 683, 1148 | 730, 973 | 720, 1048 | 715, 1043 | 689, 1117 | 742, 1010 |
| trigger_sweep, newest enable lowest before the capture (V, at phase) | | 0.68 (190 ps) | 0.92 (100 ps) | 0.63 (40 ps) | 1.02 (60 ps) | 0.70 (200 ps) | 0.55 (90 ps) |

The whole trigger sweep (0 to 240 ps in 10 ps steps) ran once at each crossed corner with `make trigger-sweep-crossed`, from the configuration's trigger_sweep bench with the drawn array's extraction, and each sweep is in `doc/trigger_sweep_CORNER.txt`. It ran on the design before stage 0, the trim and the arbiter (the commit before the line was gated one count after the stop), and was not run again on today's line; the five phases above were.

## The line

`make dll-crossed` ran the trim bench, the arbiter bench and the dll bench (the search from dll_rst through the logic, the strobe run with the real gates and the extracted array, and the 8.2 us hold with its restart) once at each crossed corner, on commit 2cd1334's circuits: the line's blocks as schematics, the array as its extraction. ss_low_hot and ff_high_cold are the slow corner at 85 C and the fast corner at -40 C, so their search runs repeat the dll bench's own points there (same figures as the notes on the line give for those points); their strobe runs here use the array's extraction. Rows named in the second column are the specification's or the project's own, with their limits.

| Bench, figure | Row, limit | ss_low_hot | ff_high_cold | ff_low_hot | ss_high_cold | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| trim, delay at code 0 (ps) | trim_low, at most -40 | -57.9 | -44.5 | -47.3 | -55.9 | -48.4 | -60.6 |
| trim, delay at code 63 (ps) | trim_high, at least 40 | +49.1 | +42.8 | +47.0 | +49.0 | +40.6 | +59.3 |
| trim, smallest and largest step (ps) | trim_monotonic at least 0.2, trim_step at most 2.5 | 1.45, 1.79 | 1.28, 1.43 | 1.33, 1.55 | 1.55, 1.81 | 1.27, 1.51 | 1.63, 2.01 |
| arbiter, null_ps | arbiter_null, within 1.5 | -0.025 | +0.025 | -0.025 | -0.025 | 0.000 | +0.025 |
| dll, settle_error_ps | settle_error, within 5 | +1.58 | -1.24 | -1.03 | -1.51 | -2.21 | -1.60 |
| dll, lock_cycles | lock, at most 200 | 84 | 69 | 94 | 92 | 92 | 91 |
| dll, ripple_ps | dll_ripple, at most 5 | 0.58 | 1.48 | 1.35 | 2.58 | 1.33 | 0.97 |
| dll, searched trim code of 63 | | 6 | 43 | 32 | 25 | 35 | 21 |
| dll, vctl at lock (V) | | 0.860 | 0.561 | 0.578 | 0.699 | 0.746 | 0.584 |
| dll, strobe_rms_ps | strobe, at most 12 | 1.44 | 0.86 | 0.92 | 0.74 | 1.61 | 0.57 |
| dll, strobe_settle_error_ps | | -4.89 | +0.86 | +2.13 | +0.81 | +4.25 | +0.21 |
| dll, boost_max_v | | 1.31 | 1.50 | 1.24 | 1.59 | 1.26 | 1.56 |
| dll, hold_vctl_change_mv (8.2 us) | | -3.98 | -4.68 | -4.73 | -0.75 | -1.20 | -3.93 |
| dll, relock and grid relock (cycles) | | 17, 9 | 5, 3 | 7, 5 | 4, 2 | 6, 2 | 6, 5 |
| dll, CPU (s, search, strobe and hold runs) | | 1870 | 2720 | 2100 | 2530 | 2120 | 2320 |

Every row holds at every crossed corner. The line settles within 2.3 ps of one period in its search and within 4.9 ps in its strobe run, so the pump's net charge above no longer sets where it settles: the searched code takes it up.

## What failed

Nothing failed. No block stopped working at a crossed corner, no row of a block bench or of the line was missed there, and neither the five trigger phases (today's line) nor the whole sweep (the design before stage 0) gave a wrong index. Nine figures deserve a note:

- The pump's net charge per cycle at zero phase error still reaches -3.3 fC at ss_low_hot and +2.5 fC at ff_high_cold over the control range, as in the design before stage 0, where it set the settled point 12 to 34 ps off one period. Now the trim, searched on the arbiter's decisions, takes it up: the searched codes run from 6 to 43 of 63 over the crossed corners.
- At ss_low_hot, the slow corner at 85 C, the code sits at 6 of 63, so about 10 ps of trim is left below it; the control voltage is 0.86 V on a 1.08 V supply there.
- At ss_passives_bcs the trim reaches +40.6 ps at code 63, 0.6 ps above the trim_high row; the searched code there is 35, near the middle.
- The strobe run, with the real gates and the extracted array on the taps, settles up to 4.9 ps away from one period (ss_low_hot, -4.89 ps; ss_passives_bcs, +4.25 ps) where the search run settles within 2.3 ps. The strobe run has the gates switching on the taps with run high, the search an estimate of their load; the search with the gates themselves on the taps was run at two points only (notes on the line), and lock_deck_tap_load in the pending list keeps the difference it showed.
- At ff_high_cold the eight-bit slope is 0.632 V/us, so the stored span covers about 190 counts instead of the 256 aimed at for typical, and the linearity bench's ramp record would span under the 200 codes that it needs for a figure. The linearity bench was not run at the crossed corners. The slope load change of 4 to 6.5 % is the comparators' own load on the ramp, open as in the sign-off corners.
- The comparator tail keeps only 16 mV of saturation margin at ss_passives_bcs, as it does at the locked slow corner (15 mV). The tail is a current source in weak inversion, so the margin is small but the current holds, and the delay spread there is 0.19 ns.
- At the phase where the newest cell changes, the newest enable dips for about 10 ps as run falls while its latch closes (see the notes on the strobe). In the whole sweep of the design before stage 0 the dip reached 0.55 V at ff_passives_wcs, under half the 1.32 V supply, and it recovered before the capture and before that cell's window opened, so the index was right. In the five phases of today's line the newest enable stayed at or above 1.07 V; the whole sweep, which steps through the phase of the deepest dip, was not run on today's line, nor was a finer phase step.
- The follower's gain is 0.83 to 0.85, at or under the lower end of the plan's 0.85 to 0.95 budget, at every crossed corner as at the locked ones. Every cell sees the same gain.
- With fast devices at 85 C, a held cell at the bottom of the span rises about 6 mV over 8.2 us even with the pin at mid-span, because the clamped bus sits above it and the held switches leak. The ten-bit conversion at fast lasts at most 5.2 us, and the rise is common to every cell at one level, so it shows as a gain and pedestal change. The locked fast corner shows the same (7.2 mV).

