# Channel model

The model (`model/` in Python, with numpy) computes the codes of a record from the parameters that block simulations give at one corner. It serves the records that are too long for transistors: full linearity over every code, and ENOB against input frequency. It is compared with the transistors on one figure, the mid-scale 8-bit code of every cell (model_agreement, at most 2 LSB at every corner).

## Equations

Cell k of a record that starts at time t0 samples the pin at its own instant

    t_k = t0 + p_k * 250 ps + e_k

where p_k is the cell's place in the record and e_k its strobe error. Its stored sample is the follower's DC transfer F of the pin level at that instant, scaled and shifted by the cell's own gain g_k and pedestal P_k, plus noise:

    v_k = g_k * F(vin(t_k)) + P_k + n_k,   n_k Gaussian with the stored-sample rms

The stored sample is the level that the cell holds just before the ramp starts, so P_k contains the switch's charge injection and the step that the comparators' enable and the bus clamp put on a floating cell (about +30 mV at tt).

The ramp V(t) is the measured ramp of the selected range, a table of time from the count start and voltage. The comparator flips a delay d after the ramp reaches the stored sample plus an offset o, and the code is the count at that instant:

    code_k = floor((V^-1(v_k + o(v_k)) + d(v_k)) / 2 ns)

This is the count convention of the logic. The count start is the counter edge on which ramp_rst falls, after the 112 SETTLE_CYCLES, and a comparator edge after the n-th counter edge of the count latches n. A sample that the ramp never reaches reads 0, as a cell that never latched does.

The offset o and delay d are common to the 16 comparators and are tables against the cell level. Their sum also holds the pull of the rising ramp on a floating cell through its comparator (about 12 mV at 0.38 V at tt), which is why the offset grows with the level.

Pedestal correction subtracts each cell's code in a flat record, keeping the flat record's mean, as you would with the channel.

## Parameters

The model reads one JSON file. Every key name carries its unit, and a missing key, a list of the wrong length or a value that is not a number stops the model with a ParameterError.

| Key | Meaning | Where the model bench takes it |
|---|---|---|
| follower.pin_v, follower.bus_v | follower's DC transfer F | input_buffer and bias_gen alone, DC sweep of the pin from 0.60 to 1.20 V in 5 mV steps |
| cells.gain, cells.pedestal_v | g_k and P_k of each cell | held levels of two channel records without conversion, four turns at 0.78 and 1.02 V at the pin, read 5 ns before the ramp would start with the comparators enabled, fitted against F at those levels |
| cells.strobe_error_ps | e_k of each cell | closing instants of the switch gates in the 1.02 V record, from the best-fit 250 ps grid |
| ramp.range8, ramp.range10 (time_ns, voltage_v) | ramp shape from the count start, 2 ns a point | ramp_gen, bias_gen and 16 comparators on the extracted cell array at each range |
| comparator.level_v, offset_v, delay_ns | o and d against the cell level | the same two ramp runs, with the 16 cells floating at levels from 0.05 to 0.55 V; each cell's lag behind the ramp is split into offset and delay by the two slopes |
| noise_mv_rms | stored-sample noise | the noise bench's deck (.noise at a tracking cell, integrated from 1 kHz to 100 GHz) at the corner's temperature, an estimate |
| counter.period_ns, counter.bits | 2 ns, 12 bits | fixed |
| grid_ps | 250 ps | fixed |

The ramp runs replay the converted record's timing: the logic holds ramp_rst low at time zero, so the ramp starts at vdd and is reset from 0.5 ns, conv_en rises 6.5 ns after the trigger and the count starts 230.5 ns after it. The ramp keeps a memory of that start for about a microsecond and runs 10 to 15 % faster than a ramp that has sat in reset (0.22 V against 0.19 V, 375 ns after the count start at tt), so a ramp run that starts from reset disagrees with the channel record by about 40 codes at mid-scale. The model bench fails if the record's logic starts the conversion at any other time.

## Using the model from Python

You load a parameter file written by a model bench run (`make model-records` keeps a copy of each corner's in build/model/CORNER, because signoff clears the bench's run folders) and record any waveform. The pin waveform is a function of time in ns that returns volts and accepts numpy arrays.

```python
import numpy as np
from model import Channel, vin_sine
from model.channel import corrected

channel = Channel("build/model/tt/model_parameters.json")
random = np.random.default_rng(1)
flat = channel.record(lambda t: np.full_like(t, 0.90), range10=True, random=random)
codes = channel.record(vin_sine(20.0), range10=True, start_ns=3.0, random=random)
print(corrected(codes, flat))
```

`record` returns the codes by cell, with cell `first_cell` sampled first. `records` records many start times at once, and `flat_codes` many flat levels. Leave out `random` for a record without noise. `model.analysis` holds the sine fit, the ENOB and the code density that `make model-records` uses.

## Model bench

`signoff sim signoff/presto_strobe.toml model --corner CORNER` runs `scripts/model_bench.py`. It finds the locked control voltage like the channel benches, then runs three jobs side by side: the converted mid-scale flat record (0.90 V at the 8-bit range, as in the pedestal bench), the two held records, and the block runs. It writes `model_parameters.json` and `model_codes.txt` (each cell's model and transistor code) into its run folder and prints:

| Figure | Meaning |
|---|---|
| agreement_lsb | worst cell's distance between the model's and the transistors' mid-scale 8-bit codes, in codes of the 8-bit range; a cell that never latched on either side counts as 4095 |
| enob_10bit | ENOB of a full-span 20 MHz sine (0.75 to 1.05 V) at the 10-bit range, 256 records at random instants with noise, corrected by one flat record, fitted on the grid instants, seed 1 |
| transistor_done, transistor_converted_cells, transistor_slope8_v_per_us | the transistor record's state and its ramp between 0.1 and 0.3 V |
| model_mean_code, transistor_mean_code, noise_mv, cpu_s | for the log |

A transistor record whose conversion does not end before readout does not stop the bench: its unlatched cells read 0 and the agreement comes out at 4095. A failed simulation or a code read at the analog node that differs from the logic's own log stops it.

## Results

Each row is the model bench of the sign-off run (`signoff run signoff/presto_strobe.toml`, made before the last commit), with the cell array extracted and the other blocks schematic. CPU is the sum over the bench's ngspice runs, on a machine whose 8 cores ran the whole sign-off at once.

| Corner | agreement_lsb (at most 2) | enob_10bit (at least 7.5, stretch) | Model mean code | Transistor mean code | Noise (mV rms) | CPU (s): lock, blocks, held, record, total |
|---|---|---|---|---|---|---|
| tt | 1 | 6.75, not met | 426.1 | 425.2 | 0.160 | 28, 65, 463, 303, 861 |
| slow | 2 | 8.40 | 376.9 | 378.0 | 0.135 | 33, 61, 410, 259, 763 |
| fast | 1 | 4.88, not met | 450.8 | 450.2 | 0.182 | 23, 65, 477, 312, 877 |

doc/model_codes.png plots both records of each run by cell (`make datasheet-plots`). The model follows the cell-to-cell pattern of the transistor codes within one or two codes at every corner. The mean codes agree within 1.1 codes.

An earlier version of the channel, with a comparator pair ratioed 16 to 1 and a larger ramp capacitor that were not kept (see the notes on the conversion analog), gave 2, 1 and 3 LSB of agreement and 7.94, 8.30 and 6.83 bits of ENOB from `signoff sim` runs of the same bench; the model then sat 0.6 to 1.7 codes above the transistors on average, and the cause was not found.

The planted fault `tests/faults/range_pin_inverted.patch`, applied to a copy of that earlier version, gave agreement_lsb = 4095 at tt: the transistor ramp ran at the 10-bit slope, no cell latched before the readout, and the bench finished and printed the figure (fault run at tt, CPU 833 s, with two-turn held records). The fault entry of the configuration reruns it at every corner in each sign-off run.

## Limits

- The bench takes 760 to 1000 CPU seconds a corner, above the 600 s that was aimed at. The two held records cost 200 to 280 s each, because they record four turns and run on to 5 ns before the ramp would start. Held records of two turns cost as much and left the cells 7 mV lower (six codes at mid-span at tt), so four turns are kept.
- The strobe error is each switch gate's closing instant against the grid. The follower's lag and the bus memory after a step (linearity bench, instants at the pin) are not in the model, and neither is the follower's bandwidth, so ENOB above about 100 MHz is optimistic.
- The follower transfer is DC. The held levels carry the dynamic part only at the two pin levels, through each cell's gain and pedestal.
- The offset and delay are those of unmatched comparators, and the noise is the stored sample's alone, without the comparators' or the ramp's. No mismatch sample was run.
- The ramp table is the first conversion after the record's start, which starts the ramp at vdd. A conversion after a long reset runs 10 to 15 % slower over its first microsecond, and you need a ramp table taken that way to model it.
- At fast the long records give an INL of 6.4 LSB at the 8-bit range and 25 LSB at the 10-bit range within a cell, and an ENOB under 4.9 bits (long records below), against about 2 LSB from the transistors' own slow-ramp record at fast (linearity bench). The bus reaches 0.59 V at the top of the span at fast, above the 0.55 V to which the comparator table reaches, which is one suspect; the ramp and comparator tables at fast have not been examined.
- The 8-bit ENOB (6.4 to 6.8 bits at tt and slow) lies well below the 7.9 bits that 238 codes would give. Each cell's bow (INL 1.0 to 2.9 LSB) and the rounding of the one flat record are the likely causes, and they have not been separated.

## Long records

<!-- model-records begin -->

Each corner's figures come from the parameters that one run of the model bench wrote (a `signoff sim` or `signoff run` of signoff/presto_strobe.toml, kept in build/model), named by its file and time below, and `make model-records` wrote this section. Noise is on, with a fixed seed, and each cell is corrected by one flat record at mid-span.

| Corner | Parameters | Written |
|---|---|---|
| tt | build/model/tt/model_parameters.json | 2026-12-20 12:51 |
| slow | build/model/slow/model_parameters.json | 2026-12-20 12:51 |
| fast | build/model/fast/model_parameters.json | 2026-12-20 12:51 |

Full linearity, by code density over the full span (0.75 to 1.05 V) at 64 hits a code, worst cell. INL is taken from the line through each cell's end transitions.

| Corner | Range | Codes in the span | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|---|---|
| tt | 8-bit | 238 | 0.32 | 2.15 | 0 |
| tt | 10-bit | 951 | 0.98 | 9.04 | 0 |
| slow | 8-bit | 269 | 0.28 | 1.88 | 0 |
| slow | 10-bit | 1087 | 0.97 | 2.39 | 0 |
| fast | 8-bit | 204 | 0.29 | 6.36 | 0 |
| fast | 10-bit | 810 | 0.83 | 25.43 | 0 |

ENOB of a full-span sine, 256 records of 16 samples at random instants, fitted on the grid instants.

| Corner | Range | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz | 500 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8-bit | 6.45 | 6.44 | 6.45 | 6.47 | 6.46 | 6.43 | 6.40 | 6.24 | 5.63 |
| tt | 10-bit | 6.70 | 6.70 | 6.71 | 6.73 | 6.75 | 6.73 | 6.68 | 6.46 | 5.72 |
| slow | 8-bit | 6.79 | 6.78 | 6.79 | 6.78 | 6.78 | 6.77 | 6.72 | 6.56 | 5.92 |
| slow | 10-bit | 8.43 | 8.43 | 8.41 | 8.41 | 8.40 | 8.27 | 7.95 | 7.30 | 6.13 |
| fast | 8-bit | 4.87 | 4.88 | 4.88 | 4.88 | 4.89 | 4.89 | 4.86 | 4.83 | 4.55 |
| fast | 10-bit | 4.86 | 4.86 | 4.87 | 4.87 | 4.87 | 4.88 | 4.85 | 4.81 | 4.54 |

Failures of this run: none.


<!-- model-records end -->
