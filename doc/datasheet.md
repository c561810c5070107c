# presto-strobe datasheet

presto-strobe records 16 samples of a 0.30 V input span on a 250 ps grid and converts them in parallel to 8 or 10 bits. This page gives its figures as the benches of `signoff/presto_strobe.toml` print them. Every figure is from the schematic of sg13_lv devices, cap_cmim and rppd with junction areas and estimated wire loads (cparasitic); nothing is extracted yet, because the cell array is not drawn, and the model that would give the stretch row is not built. A run is named by its bench and corner, and you repeat it with `signoff sim signoff/presto_strobe.toml BENCH --corner CORNER`.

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

The rows below come from the sign-off run of this configuration (`signoff run signoff/presto_strobe.toml`), bench by bench; where a figure comes from an earlier `signoff sim` run of the same bench and corner, it says so. The rows that are not met, or not yet built, are also in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| pulse, width error | at most 25 ps | 1.48 ps | (tt only) | (tt only) | pulse |
| linearity, INL after pedestal subtraction | at most 3 LSB | 1.16 LSB | 1.86 LSB | 1.61 LSB | linearity |
| converted cells | 16 | 16 | 16 | 16 | linearity |
| bandwidth | at least 800 MHz | (slow only) | 2158 MHz at -40 C, 1753 MHz at 85 C | (slow only) | bandwidth |
| pedestal spread, 5 mismatch samples | at most 6 mV | 1.09 to 2.25 mV | 0.81 to 2.38 mV (earlier runs, 8 of 10 slow and fast samples) | | pedestal |
| strobe rms from the grid | at most 12 ps | 5.2 ps at -40 C, 2.4 ps at 85 C | 3.7 ps at -40 C, 1.7 ps at 85 C | 10.2 ps at -40 C, 4.8 ps at 85 C | dll |
| strobe rms, 5 mismatch samples | at most 12 ps | 5.7 to 10.4 ps | | | dll |
| lock from reset | at most 200 cycles | 18 at 85 C; none at -40 C (settles 16 ps short) | 20 at -40 C; none at 85 C (28 ps long) | none (15 and 34 ps short) | dll |
| line ripple | at most 5 ps | 0.8 to 1.3 ps | 1.4 to 2.3 ps | 0.3 to 1.1 ps | dll |
| slope ratio | 3.92 to 4.08 | 4.0015 | 4.0020 | 3.9973 | ramp |
| stored-sample noise at 85 C | at most 0.35 mV | 0.178 mV | 0.171 mV | 0.186 mV | noise |
| average power, one record and one 8-bit conversion | at most 3.5 mW | 0.589 mW | (tt only) | (tt only) | power |
| logic bench | 0 failures of at least 1000 checks | 0 of 1683 | | | logic |
| logic reset | 0 unknown outputs | 0 | | | logic |

The lock row is not met. A lock figure needs the settled line delay within 10 ps of one period, and the pump's static offset, which moves with the corner and temperature, leaves it 12 to 34 ps off at fast, at tt and -40 C and at slow and 85 C. Where the figure is given the loop locks in 15 to 21 cycles. The strobe rows still hold, because the offset only shifts the four cells that close on the next period's taps.

The power row covers every transistor of the channel; the logic's own power comes from the flow, which is not built yet. While recording the channel draws 3.92 mW and while converting 0.44 mW at typical (power bench, recording_mw and converting_mw). A longer wait before the trigger moves the average toward the recording figure.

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
| 8-bit ramp slope | 0.532 V/us | 0.470 V/us | 0.594 V/us | ramp |
| held cell droop over 8.2 us with vin at 0 V, top and bottom cell | | | 0.0 mV, +4.7 mV | hold_droop |
| held cell droop over 8.2 us with vin at 1.32 V, top and bottom cell | | | +0.03 mV, +7.5 mV | hold_droop |
| conversion time, flat record at mid-span | 1095 ns | | | power |
| boosted switch gate (7 um switch) | 1.44 V | 1.35 V | 1.52 to 1.53 V | dll |
| control-voltage change over an 8.2 us gated hold | -2.8 mV at -40 C, 5.7 mV at 85 C | -3.4 mV at -40 C, -4.1 mV at 85 C | -3.5 mV at -40 C, 68 mV at 85 C | dll |
| settled line delay from one period | -15.6 ps at -40 C, 3.0 ps at 85 C | 1.6 ps at -40 C, 28.2 ps at 85 C | -34.4 ps at -40 C, -14.6 ps at 85 C | dll |

## Operating-point benches

The comparator_op, buffer_dc and hold_droop benches carry no row, so the sign-off run does not run them; `make op-benches` runs them at every corner with `signoff sim`, and the figures above come from such runs.

## CPU time

One ngspice thread a run, as ngspice and the scripts report it.

| Bench | CPU at tt |
|---|---|
| pulse (lock search and two records) | 742 s |
| linearity (lock search and two records) | 946 s (838 s at slow, 974 s at fast) |
| pedestal (lock search and one record, each sample) | 503 to 541 s |
| power (lock search and one ten-turn record) | 569 s |
| dll (lock from reset, strobe at lock, gated hold) | 406 to 549 s in all, each corner and sample |
| bandwidth, noise, ramp, comparator_op, buffer_dc, hold_droop | 5 to 40 s each |
| logic | 3 s |

A whole-channel record costs about 6 to 9 CPU minutes, over the 6 minutes that the plan allows, because 1300 PSP devices are evaluated at every time point of the 50 ns record; the pulse and linearity benches take two records each. The sign-off run took 33 minutes on 8 cores (32 of them in the spec check), just over the 30 minutes that the plan aims at.
