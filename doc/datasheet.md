# presto-strobe datasheet

presto-strobe records 16 samples of a 0.30 V input span on a 250 ps grid and converts them in parallel to 8 or 10 bits. This page gives its figures as the benches of `signoff/presto_strobe.toml` print them. Every block is the schematic of sg13_lv devices, cap_cmim and rppd with junction areas and estimated wire loads (cparasitic), except the cell array, which is drawn and which every bench simulates from its capacitance extraction. The model that would give the stretch row is not built. A run is named by its bench and corner, and you repeat it with `signoff sim signoff/presto_strobe.toml BENCH --corner CORNER`.

## Operating conditions

| Item | Value |
|---|---|
| supply | 1.08 to 1.32 V, one supply |
| temperature | -40 to 85 C |
| input span | 0.75 to 1.05 V at vin |
| reference clock | 250 MHz at clk_ref |
| counter clock | 500 MHz at clk_cnt |
| reference current | 10 uA into iref |
| corners | typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, wcs), fast (ff, 1.32 V, 85 C, bcs) |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | analog in | signal, 0.75 to 1.05 V |
| iref | analog in | 10 uA reference current |
| clk_ref | in | 250 MHz reference of the line |
| clk_cnt | in | 500 MHz counter clock, used only by the logic |
| dll_rst | in | high holds the line at minimum delay |
| rst_n | in | low resets the logic and clears run |
| arm | in | rising edge starts a record |
| trigger | in | rising edge stops the record |
| range10 | in | 0 selects the 8-bit slope, 1 the 10-bit slope |
| rd_addr[3:0] | in | cell to read |
| rd_code[11:0] | out | binary code of that cell |
| trig_cell[3:0] | out | newest cell of the record |
| valid | out | every cell was written since arm |
| done | out | conversion finished |

## Specification rows

The rows below come from the sign-off run of this configuration (`signoff run signoff/presto_strobe.toml`, run once by CI on a clean clone), bench by bench. The cell array is extracted in every run, and the rest is schematic. The rows that are not met, or not yet built, are also in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| pulse, width error | at most 25 ps | 0.86 ps | (tt only) | (tt only) | pulse |
| linearity, INL after pedestal subtraction | at most 3 LSB | 2.35 LSB | 1.94 LSB | 2.03 LSB | linearity |
| converted cells | 16 | 16 | 16 | 16 | linearity |
| bandwidth | at least 800 MHz | (slow only) | 2101 MHz at -40 C, 1705 MHz at 85 C | (slow only) | bandwidth |
| pedestal spread, 5 mismatch samples | at most 6 mV | 1.04 to 1.68 mV | | | pedestal |
| strobe rms from the grid | at most 12 ps | 5.2 ps at -40 C, 2.4 ps at 85 C | 4.1 ps at -40 C, 2.1 ps at 85 C | 10.2 ps at -40 C, 4.8 ps at 85 C | dll |
| strobe rms, 5 mismatch samples | at most 12 ps | 5.0 to 6.8 ps | | | dll |
| lock from reset | at most 200 cycles | 18 at 85 C; none at -40 C (settles 15.6 ps short) | 20 at -40 C; none at 85 C (28.2 ps long) | none (34.4 and 14.6 ps short) | dll |
| lock, 5 mismatch samples | at most 200 cycles | 15 or 16 in four samples; none in one (16.8 ps short) | | | dll |
| line ripple | at most 5 ps | 0.8 to 1.1 ps | 1.4 to 2.3 ps | 0.5 to 0.6 ps | dll |
| slope ratio | 3.92 to 4.08 | 3.992 | 3.990 | 3.980 | ramp |
| stored-sample noise at 85 C | at most 0.35 mV | 0.176 mV | 0.169 mV | 0.183 mV | noise |
| average power, one record and one 8-bit conversion | at most 3.5 mW | 0.581 mW | (tt only) | (tt only) | power |
| logic bench | 0 failures of at least 1000 checks | 0 of 1732 | | | logic |
| logic reset | 0 unknown outputs | 0 | | | logic |

The lock row is not met. A lock figure needs the settled line delay within 10 ps of one period, and the pump's static offset, which moves with the corner and temperature, leaves it 15 to 34 ps off at fast, at tt and -40 C, at slow and 85 C and in one mismatch sample. Where the figure is given the loop locks in 15 to 20 cycles. The strobe rows still hold, because the offset only shifts the four cells that close on the next period's taps. Six pump designs have been tried (see the notes on the delay-locked line).

The power row covers every transistor of the channel; the logic's own power comes from the flow, which is not built yet. While recording the channel draws 3.94 mW and while converting 0.43 mW at typical (power bench, recording_mw and converting_mw). A longer wait before the trigger moves the average toward the recording figure.

## Rows of the project's own

Each guards a repair found at the review of the first landing. They are not locked.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| trigger_index, wrong indices over the five phases that once failed | 0 | 0 | 0 | 0 | trigger_phases |
| capture margin after the last transparent enable, before the newest release | | 736 ps, 1137 ps | 701 ps, 1134 ps | 744 ps, 1108 ps | trigger_phases |
| hold_vin_extremes, extra change of a held cell with the pin at a rail | at most 0.29 mV | 0.000 mV | 0.000 mV | 0.005 mV | hold_droop |
| early_trigger_valid, valid after a trigger 2 ns after arm | 0 | 0 | 0 | 0 | early_trigger |
| early_trigger_converted | 16 cells | 16 | 16 | 16 | early_trigger |
| instants_at_pin, each cell's instant at the pin from the grid | at most 12 ps | 76.4 ps | 70.2 ps | 83.0 ps | placement |
| top_cells_shift, settled top cells after a step against a flat record | at most 1 code | 8 codes | 12 codes | 5 codes | placement |

The last two rows are not met. A full-span step at the pin couples through the sink's drain overlap into the follower's filtered sink gate and leaves the bus several mV low for about 200 ns, so cells after a step read low, and on a one-turn ramp the instants run off the grid by a slope (see the notes on the sampling path). The comparators' own load on the ramp adds the conversion's share of the shift (ramp bench: the eight-bit slope changes by 3.7 to 6.7 % with the comparators' states).

## The drawn cell array

`signoff run signoff/sca_array.toml` judges the array alone and ends SIGNOFF PASS: zero DRC errors in the kit's deck, LVS matched (54 devices), and the tracking bandwidth from a source with the input buffer's own output impedance at the bus end to the farthest of four tracking cells, 2274 MHz at slow and -40 C and 1802 MHz at 85 C (limit 800 MHz, tracking bench). The extracted bus wiring carries 97 fF against the 60 fF that the schematic once estimated, and the bus's R times C, from the layout script's geometry, is 0.36 ps. The layout fault (one capacitor drawn 10 um by 9 um) is caught by LVS. The layout is 234 um by 27 um.

![Sampling cell array](sca_array_layout.png)

## Figures behind the rows

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| bus capacitance, four cells tracking | 1149 fF (-40 C) | 1233 fF (-40 C) | 1051 fF (-40 C) | bandwidth |
| tracking cell capacitance | 204 fF | 207 fF | 194 fF | bandwidth |
| switch overdrive at the top of the span | 0.45 V | 0.31 V at -40 C, 0.29 V at 85 C | 0.60 V | bandwidth |
| switch on-resistance at the top | 153 ohm | 248 ohm at -40 C, 322 ohm at 85 C | 112 ohm | bandwidth |
| follower gain (small signal) | 0.820 | 0.825 | 0.823 | bandwidth |
| rise and fall lag from pin to bus, full-span pulse | 31.9 ps, 33.0 ps | | | pulse |
| noise by source at 85 C: switch, follower, sink, filter, bias_gen | 0.165, 0.037, 0.036, 0.029, 0.017 mV | | | noise |
| 8-bit ramp slope | 0.545 V/us | 0.475 V/us | 0.612 V/us | ramp |
| largest change of a held cell over 8.2 us, pin at mid-span | 0.06 mV | 0.04 mV | 7.2 mV (bottom cell, held switches leak at 85 C) | hold_droop |
| conversion time, flat record at mid-span | 1095 ns | | | power |
| boosted switch gate (7 um switch) | 1.44 V | 1.35 V | 1.52 to 1.53 V | dll |
| control-voltage change over an 8.2 us gated hold | -2.8 mV at -40 C, 5.7 mV at 85 C | -3.4 mV at -40 C, -4.1 mV at 85 C | -3.5 mV at -40 C, 68 mV at 85 C | dll |
| reference cycles to relock after the hold | 7 at -40 C, 12 at 85 C | 26 at -40 C, 24 at 85 C | 8 at -40 C, 7 at 85 C | dll |
| settled line delay from one period | -15.6 ps at -40 C, 3.0 ps at 85 C | 1.6 ps at -40 C, 28.2 ps at 85 C | -34.4 ps at -40 C, -14.6 ps at 85 C | dll |
| settled line delay, 5 mismatch samples | -16.8 to -4.2 ps | | | dll |
| pump charge per cycle at zero phase error, 0.5 to 0.8 V | -0.32 to -0.08 fC | | | pump_charge |

The bus and cell capacitance, switch overdrive and on-resistance, follower gain, pulse lags, noise split and boosted gate above come from the earlier sign-off run with the schematic array and are not refreshed here; the rest comes from this sign-off run, except pump_charge, which carries no row and was run with `signoff sim` at tt.

## Operating-point benches

The comparator_op and buffer_dc benches carry no row, so the sign-off run does not run them; `make op-benches` runs them at every corner with `signoff sim`. `make crossed-corners` runs the block benches at the crossed corners, and its results are in the notes on crossed corners.

## CPU time

One ngspice thread a run, as the benches report it (cpu_s) in the sign-off run.

| Bench | CPU |
|---|---|
| pulse (lock search and two records) | 1090 s |
| linearity (lock search and two records) | 1060 s at tt, 941 s at slow, 1140 s at fast |
| pedestal (lock search and one record, each sample) | 602 to 632 s |
| power (lock search and one ten-turn record) | 785 s |
| placement (lock search, two records and three short records, four of them side by side) | 1530 to 1960 s |
| early_trigger (lock search and one record) | 399 to 446 s |
| trigger_phases (lock search and five phase runs, side by side) | 956 to 1120 s |
| dll (lock from reset, strobe at lock, gated hold and 40-cycle restart) | 488 to 737 s, each corner and sample |
| pump_charge | 140 s at tt |
| bandwidth, noise, ramp, hold_droop | 5 to 170 s each |
| logic | 3 s |

A whole-channel record costs 6 to 10 CPU minutes, over the 6 minutes that the plan allows, because about 1400 PSP devices are evaluated at every time point. The sign-off run took 56 minutes on 8 cores (its spec check 3364 s), over the 30 minutes that the plan aims at; the placement bench alone runs about 25 minutes at each corner.
