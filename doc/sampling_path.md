# Sampling path: input_buffer and sca_array

## Design

The pin vin drives an NMOS source follower (240 um / 0.13 um, 24 fingers) onto the bus. Its sink is a 600 um / 0.5 um NMOS mirrored 200:1 from the 10 uA that bias_gen sources into ibias. The sink gate is filtered by about 10 kohm of rppd into 4 pF of cap_cmim and a 25000 um² NMOS gate capacitor (about 250 pF, W 25000 um, L 1 um, 1250 fingers), which puts the corner near 50 kHz. The gate capacitor is there for the bus, not for noise: the sink's drain overlap (about 0.23 pF) pulls the gate by a share of every bus move, and with 7 pF on the gate a full-span step left the bus 9.2 mV low for hundreds of nanoseconds. With 255 pF the share is 1/1100. L is 1 um because a longer channel cannot recharge in time: in the kit's non-quasi-static model (rfmode=1) a 2 um device keeps only half its capacitance at 1 to 3 GHz, and a 1 um device keeps 90%. The gate leaks up to about 70 nA at fast, which is why the filter resistor is 10 kohm and not 52 kohm. The gate settles with a time constant of about 4 us, so the benches of the buffer give ngspice's fallback transient operating point 200 us (optran in their control sections), where the default 10 us left the gate 19 mV off. A 200 um series switch in the sink source cuts the 2 mA while converting, and a matching 1 um switch in the diode leg keeps the mirror ratio. A 12 um holding sink of about 40 uA stays on.

While converting, a 160 um PMOS in the follower's drain is off, so a pin driven above the span cannot lift the bus under the held switches (hold_droop: a held cell moves at most 0.005 mV more with the pin at 0 V or vdd than at mid-span, at every corner). While recording it drops about 40 mV at 2 mA. An rppd divider powered through a PMOS switch sets a small clamp follower gate near 0.75 x vdd, so the bus is held near mid-span even if vin leaves the span. While recording, the divider is unpowered and the clamp gate sits at vss. The conv input passes through one inverter (recording, high while recording) before it touches any analog device.

sca_array holds 16 separate cells. Each is a 7 um / 0.13 um NMOS (two fingers, shared drain on the bus) with a boosted gate, a 1 um / 0.13 um PMOS, and 150 fF of cap_cmim to vss. A dummy cell with its switches held off sits at each end. The array is drawn (see the notes on the sampling cell array layout), and every bench simulates its extraction, in which the bus wiring carries 97 fF, more than the 60 fF that the schematic once estimated.

## Ports

| Cell | Port | Meaning |
|---|---|---|
| input_buffer | vin | signal pin, 0.75 to 1.05 V |
| input_buffer | bus | follower output, to sca_array bus |
| input_buffer | ibias | 10 uA sourced into the pin by bias_gen, drain and gate of the mirror diode |
| input_buffer | conv | logic level, high while converting |
| input_buffer | vdd, vss | supply |
| sca_array | bus | shared input of the 16 cells |
| sca_array | ng0 to ng15 | switch NMOS gate of cell k, about 1.2 x vdd tracking, 0 V holding |
| sca_array | pg0 to pg15 | switch PMOS gate of cell k, 0 V tracking, vdd holding |
| sca_array | cell0 to cell15 | storage node of cell k, read by its comparator |
| sca_array | vdd, vss | supply (PMOS n-well and NMOS bulk) |

## Running the benches

Each bench feeds vin from a 50 ohm source, biases the buffer from bias_gen fed by 10 uA, loads every cell with 5 fF of cparasitic for its comparator, and feeds the strobe gates from DC sources through 1 kohm (cells 0 to 3 tracking, the rest holding). You run them from the repository root, for example:

    signoff sim CONFIG bandwidth --corner slow

The bandwidth and noise rows add their own temperatures. The buffer_dc bench runs at the corner temperature.

| Bench | What it prints |
|---|---|
| bandwidth | bw_mhz (lowest of bw_bottom_mhz, bw_middle_mhz, bw_top_mhz), gain, bus_cap_ff, cell_cap_ff |
| noise | noise_mv and the switch, follower, sink and bias contributions, plus what is left over (noise_rest_mv) |
| buffer_dc | stored bottom and top, gain, follower Vgs and current at both ends, sink Vdsat and margin, recording and converting power, clamp_v |
| buffer_step | bus error against the settled level 1, 2 and 4 ns after full-span steps up and down (step_error_mv, the worst), and the change of the bus's lag over a 4 ns pin ramp from 0.76 to 1.04 V (ramp_lag_change_mv, ramp_lag_change_ps) |

The bandwidth is the -3 dB point of v(cell1)/v(vin), normalised to its value at 1 MHz. The capacitances come from the imaginary part of the admittance at 100 MHz, taken with a 1 A AC current into the bus or the cell. The array is simulated from its extraction, whose devices are renumbered, so the bandwidth bench no longer prints the switch overdrive and on-resistance, and the noise bench leaves the switches' share in noise_rest_mv; the figures for them in the table below come from runs with the array's schematic, and buffer_dc prints overdrive_top_v with it (`make op-benches`). noise_mv is ngspice's integrated output noise from 1 kHz to 100 GHz. Note that ngspice 45 reports the integrated noise in V rms, not V squared, so no square root is taken. The groups are root sums of squares of the per-source entries (idid and flicker for MOS, the four thermal and 1/f entries for rppd). The per-device totals that ngspice prints for OSDI devices do not agree with their own parts and are not used.

## Results

Schematic, estimated wire loads. Each figure comes from `signoff sim` of the named bench at that corner, made while the block was designed, with a PMOS mirror standing in for bias_gen; the benches now use bias_gen itself, and the sign-off figures are in the datasheet.

| Figure | slow -40 C | slow 85 C | tt -40 C | tt 85 C | fast -40 C | fast 85 C | Budget |
|---|---|---|---|---|---|---|---|
| bw_mhz | 2180 | 1766 | 2911 | 2426 | 3524 | 2983 | 1100 (limit 800 at slow) |
| bw_bottom_mhz | 2865 | 2399 | 3180 | 2751 | 3559 | 3115 | |
| bw_middle_mhz | 2689 | 2207 | 3144 | 2662 | 3598 | 3090 | |
| bus_cap_ff | 1228 | 1275 | 1154 | 1191 | 1063 | 1101 | 1000 to 1200 |
| cell_cap_ff | 206 | 202 | 205 | 198 | 197 | 189 | about 200 |
| overdrive_top_v | 0.316 | 0.291 | 0.452 | 0.424 | 0.593 | 0.564 | at least 0.20 at slow |
| ron_top_ohm | 247 | 320 | 154 | 200 | 113 | 149 | at most 350 |
| gain (small signal) | 0.825 | 0.818 | 0.819 | 0.818 | 0.823 | 0.823 | 0.85 to 0.95 |

These come from the bandwidth bench at each corner.

| Figure at 85 C | slow | tt | fast | Budget |
|---|---|---|---|---|
| noise_mv | 0.172 | 0.179 | 0.187 | 0.24 (limit 0.35) |
| noise_switch_mv | 0.159 | 0.165 | 0.171 | 0.18 |
| noise_follower_mv | 0.034 | 0.037 | 0.040 | 0.15 with the sink |
| noise_sink_mv | 0.032 | 0.036 | 0.039 | |
| noise_bias_mv | 0.037 | 0.038 | 0.038 | 0.05 |

These come from the noise bench at each corner. The rppd of the filter does make noise in .noise (about 21 uV at the cell).

| Figure | slow | tt | fast | Budget |
|---|---|---|---|---|
| bottom_v (pin 0.75 V) | 0.174 | 0.260 | 0.343 | at least 0.12 at slow |
| top_v (pin 1.05 V) | 0.423 | 0.507 | 0.591 | at most 0.47 at slow |
| gain (span) | 0.829 | 0.824 | 0.827 | 0.85 to 0.95 |
| follower_vgs_bottom_v | 0.576 | 0.491 | 0.407 | 0.55 to 0.63 at slow |
| follower_vgs_top_v | 0.621 | 0.537 | 0.453 | |
| follower current, bottom to top (mA) | 1.85 to 2.23 | 1.95 to 2.28 | 2.06 to 2.35 | about 2 |
| sink_vdsat_v | 0.119 | 0.144 | 0.167 | at most 0.10 at slow |
| sink_margin_v | 0.049 | 0.110 | 0.169 | above 0 |
| recording_mw | 2.33 | 2.66 | 3.04 | 2.4 at tt |
| converting_mw | 0.087 | 0.096 | 0.107 | 0.1 at tt |
| clamp_v (pin at 0 V, converting) | 0.213 | 0.368 | 0.522 | inside the stored span |

These come from the buffer_dc bench at each corner. The powers count the input_buffer supply only. The 10 uA into ibias comes from bias_gen and is not included.

Every run took well under a CPU minute: bandwidth 6 to 12 s for both temperatures, noise 2 to 4 s, buffer_dc 8 to 12 s.

### Steps and ramps

These come from the buffer_step bench (bias_gen and the extracted array) at each corner, with the old gate filter (52 kohm, 4 pF) and the present one. Each step starts from its own operating point, and the settled levels are operating points at the final pin level. The bench stops with an error if a transient does not start at its operating point.

| Figure | tt old | tt | slow old | slow | fast old | fast |
|---|---|---|---|---|---|---|
| step_error_mv | 9.22 | 0.230 | 9.23 | 0.240 | 9.13 | 0.212 |
| ramp_lag_change_mv | 6.45 | -0.010 | 6.39 | -0.037 | 6.43 | 0.017 |
| ramp_lag_change_ps | 109 | -0.2 | 108 | -0.6 | 109 | 0.3 |

The error stays within 0.01 mV from 1 to 4 ns after the step. It falls back over the 4 us of the filter, far longer than a record. With the old filter, buffer_dc measured the top of the span 120 ns after a step, so its gain (0.82) and recording power carried the same error. The present figures are 0.842 to 0.848 and 2.15 to 3.04 mW. The small-signal gain in the bandwidth bench rose from 0.81 to 0.82 to 0.84 to 0.85, since the sink gate no longer follows the bus above 0.4 MHz. The bandwidth figures fell by 1 to 3.5% only because that gain at 1 MHz, the reference of the -3 dB point, rose. The response itself is higher at every frequency above 100 kHz (0.596 against 0.608 at 1.6 GHz at slow, 85 C, top of the span).

## Not met

- Follower gain is 0.82 to 0.83 against the 0.85 budget at every corner. Body effect alone costs about 10% (the ideal-sink gain was 0.88), and the sink output conductance (1.1 to 1.5 mS at 2 mA, much the same at L from 0.25 to 1 um) costs the rest. A cascoded sink has no headroom above the 0.17 V stored bottom at slow. The gain is the same for every cell, since the follower is shared.
- Sink Vdsat is 0.12 V at slow, -40 C against the 0.10 V budget. The sink stays saturated with 49 mV of margin at the bottom of the span. A wider sink would add bus capacitance and, at L = 0.5 um, more output conductance.
- Bus capacitance at slow is 1.23 to 1.28 pF, a little above the 1.0 to 1.2 pF estimate, mostly the sink drain. The bandwidth bench still gives more than 2x margin on the 800 MHz limit; the channel's own bandwidth lies below the bench's (datasheet, specification rows, where the bench's conditions are given).
- Recording power at tt is 2.66 mW against 2.4 mW, because the follower current rises from 1.95 to 2.28 mA over the span with the sink's output conductance.
- One operating point still falls back to a transient operating point in the bandwidth and noise benches at slow, 85 C, and in buffer_dc at tt. The figures agree with those of the earlier runs whose operating point converged directly.
- Pedestal and channel charge, slewing on a 300 ps edge, hold droop while converting and mismatch were not simulated here.
- The gate capacitor is about 25000 um² of gate, several times the drawn array, and it is not drawn. At power-up the sink gate settles over about 100 us.
- A held cell follows the bus by 0.7 % of every move after its close. The extraction of the drawn array carries 1.15 fF from the bus to each cell node (the switch's source and drain wiring side by side), and a held cell rose 2.1 mV when the bus moved 0.30 V (the extracted array alone, cells held, tt; the schematic array gives under 1 uV). On a ramp across the record the oldest cell therefore reads about 1.6 mV high, a gain change that the fitted line of the linearity row removes but that the instants figure of the linearity bench reads as instants that drift over the record, by about 26 ps as estimated from that ratio and the ramp. A switch with less side-by-side wiring or a series switch with a grounded middle would cut it; neither is drawn yet.
- The last three cells of a record close with no window opening beside them, and they hold about 2 mV more than the others on a ramp (see the notes on the strobe).
- The cells' sampling instants at the pin lie 20.6 ps rms off the 250 ps grid at tt, and 9.3 ps with the spacing fitted (linearity, tt, sign-off run). The fitted spacing is 246 ps, 1.6 % short, so the oldest cells read late and the newest early. Half of it comes from the drawn array: with the array's schematic the same bench gives 11.0 ps, a spacing of 248.1 ps and inl_lsb of 0.88 LSB against 1.96 (linearity, tt, `signoff sim --schematic`), which fits the bus pull above. The rest was not traced. A 14 um switch (schematic array) gave 15.2 ps and a spacing of 247.1 ps, so the switch's on-resistance is not the cause. A follower of twice the width and current (480 um and 4 mA, sink and switches scaled with it, extracted array) left the spacing at 245.3 ps and the figure at 22.0 ps, took out the last cells' step (fitted rms 4.8 ps) and moved inl_lsb from 1.66 to 2.16 LSB (linearity, tt), so it is not used. A switch layout with less bus wiring beside the cell node, or a shield between them, has not been drawn.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Tracking cells sat 22 mV off the bus at DC | the array was placed on a net named bus_array in the first bench | array bus joined to the buffer bus |
| Sink current 2.8 to 3.3 mA instead of 2 mA | a 1.2 um diode against 10 um sink fingers has a lower threshold (narrow-width effect) | diode widened to 1/143 of the sink width, which gives about 200:1 |
| Follower Vgs 0.645 V at slow with 160 um / 0.13 um | threshold too high at that width | widened to 240 um at 0.13 um, Vgs 0.58 to 0.62 V (a 0.18 um follower lowers the threshold in this kit and put Vgs under 0.55 V at the bottom) |
| R_on 399 ohm at slow, 85 C with a 6 um switch | mobility at 85 C | switch widened to 7 um, 320 ohm |
| Operating point fell back to a transient one at slow | held cells and the dummy nodes float at DC | 1 Tohm rshunt, itl1 = 500 and nodesets near mid-span, which cure most runs but not all (see Not met) |
| A full-span step left the bus 8.6 to 9.2 mV low for 200 ns | the step couples through the sink's drain overlap into its gate, which the 52 kohm and 4 pF filter held only at low frequency | NMOS gate capacitor of 25000 um² on the sink gate |
| A 16 pF filter capacitor still left 2.9 mV | the gate needs about 30 times its old capacitance for 0.3 mV | MOS capacitor, about 6 times denser than cap_cmim |
| With a 200 pF gate capacitor buffer_step first read 0.72 mV at tt | every operating point fell back to a transient one after 500 Newton iterations, which left the slow gate unsettled | 10000 iterations in buffer_step, and the bench stops if a transient does not start at its operating point |
| The 200 pF gate capacitor left 0.285, 0.298 and 0.263 mV at tt, slow and fast | 1% margin at slow | 250 pF |
| The bandwidth bench at tt, 85 C read the middle level from a gate 19 mV off | its operating point fell back to ngspice's transient one, which runs 10 us | optran of 200 us in the control section of every bench of the buffer |
| Figures lost between analyses in the bandwidth bench | vectors made by let belong to the plot of their own analysis | figures printed after each analysis, the lowest taken from plot-qualified names, with lt and ge in place of < and >, which ngspice read as redirection |
