# Delay-locked line

## Design

The gated 250 MHz reference (clk_line) enters stage 0, a delay_stage on vctl like every other stage, whose output is tap0. Sixteen more stages follow, and tap k is the output of stage k. A seventeenth stage on tap16 has no load and stands in for the next stage, so every tap drives one stage input. Each stage is two inverters whose pull-downs are starved by NMOS devices (2.2 um by 0.5 um in the first inverter, twice that in the second) with their gates on vctl. The first inverter's starved pull-down sets the rising tap edge and the second's the falling edge, so the duty cycle holds along the line and no PMOS bias line is needed. The starving NMOS is the line's V-to-I, so vctl drives the starving gates directly and the loop has no bias pole.

tap0 and tap16 reach the phase detector and the line arbiter through a tap_buffer each (an inverter of 1 um by 0.26 um NMOS and 2 um by 0.26 um PMOS, then a 2 um and 4 um inverter). Taps 1 to 15 each carry an unloaded tap_buffer of the same size, so every tap sees one stage input, one tap_buffer input, its strobe gates and its wire. Because tap0 now comes out of a starved stage too, the two compared edges have one shape at every corner and control voltage.

The loop settles where its detector and pump balance, and that point moves with the pump's static offset and the detector's input paths. The line is therefore put on the grid by a trim and an arbiter, and the pump's balance no longer sets the settled point:

- phase_detector compares the buffered tap0 (reference) with the buffered tap16 (feedback). Its reference buffer drives a binary-weighted bank of 63 cap_cmim units (2.1 fF each) through an rppd resistor, and the 6-bit trim code switches 2^k units for bit k. A larger code delays the reference edge and lengthens the settled line. The feedback buffer carries an identical bank tied to code 32, so offsets of either sign are in range. While hold is high (clock gated, or dll_rst) both flops are cleared, and after hold falls the first reference edge is blanked, so the first comparison pairs reference edge 2 with feedback edge 1.
- line_arbiter decides every cycle whether tap16 rose before or after the next tap0, on matched input stages, and holds the decision for the logic from the taps' falling edge to the next one (late = 1 when tap16 came later, the line is too long).
- The logic's trim search (notes on the logic's flow) sets the code from the arbiter's decisions after dll_rst or rst_n, raises locked, and tracks by one code while idle.

charge_pump holds the loop capacitor (1.5 pF of cap_cmim, plus about 0.6 pF of starving gates). A replica of the starving NMOS, cascoded, sets the pump current through one PMOS mirror (16 um by 0.5 um), which feeds both the up source and an NMOS diode for the down source. The switches sit at the sources of the current devices. dll_rst pulls vctl to vdd, the minimum delay, so the loop can only approach one period from below. While the clock is gated (hold) or in reset, vbp is pulled to vdd and the replica is cut off, so both current sources are off behind their open switches. The replica pulls vbp back within about 3 ns of the restart, inside the blanked first reference cycle.

| Port (dll level) | Function |
|---|---|
| clk | gated reference from strobe_control |
| rst | dll_rst, holds vctl at vdd and the pump parked |
| hold | high while the clock is gated |
| trim0 to trim5 | trim code from the logic |
| tap0 to tap16 | taps, 250 ps apart at lock |
| vctl | control voltage, brought out so benches can start from a searched state |
| late | the arbiter's decision, to the logic |

## Finding the locked state open loop

Every bench that starts locked (the channel records, the model bench; the linearity bench runs the trigger phases from its state) finds the locked state within its own command (`scripts/lock_search.py`). First it bisects vctl on the line alone (the dll level with each tap loaded by 20 fF, the detector held) by regula falsi on the line's rate until one edge takes 4.000 ns within 2 ps. Then, with vctl held there by a source, it runs the line, detector and pump from hold and integrates the current into vctl over the second compared cycle (positive raises vctl and shortens the line, so the code must rise). The charge falls with the code nearly on a straight line, so the code search first brackets zero (mid-code, then the quarter code on the side that the sign asks for, then the end code if still needed) and then steps to where the straight line through the bracket's ends crosses zero, on whole codes, until the bracket's ends are neighbours (regula falsi with the Illinois halving). Of those two codes, the one whose charge is nearer zero is taken. That is three or four charge runs where successive approximation took six. A search that ends outside its tolerance, that needs more than twelve charge runs, or whose charge keeps one sign from code 0 to 63, fails the bench. The line runs solve at reltol 1e-3 (the delay moved by 0.005 ps against 1e-4 at tt) and the charge runs at 1e-4 (at 1e-3 the charge moved by 0.077 fC, half a code). The logic then starts locked on that code (the wrapper reads `locked_trim.txt`), as `.ic` starts vctl, and the record runs eight closed-loop cycles before arm. At tt the search gave 0.6410 V and code 28 in 191 CPU s (pulse bench, tt, `signoff sim`), and the logic's own search from dll_rst ended on the same code (dll bench search run at tt and 27 C, below).

## Bench

The dll bench (`scripts/dll_bench.py`) runs at each corner and temperature end and in each mismatch sample:

1. The search run: the line, detector, pump and arbiter from dll_rst, with the RTL searching the trim code through d_cosim, for 132 reference cycles, each tap loaded by 20 fF of cparasitic for its strobe gates and wire. dll_rst falls at 10 ns; locked rises 98 cycles later, and the last 20 cycles give the settled delay and the ripple. It prints settle_error_ps (settled delay less one period), lock_cycles (from dll_rst until the delay stays within 2 ps of its settled value, given only when that value lies within 10 ps of one period), ripple_ps, locked_cycles and trim_code. The code is read at the trim nodes and compared with the logic's own log. This run solves at reltol 1e-3, as the records do, by the trapezoidal rule: about a third less CPU than gear (973 against 1381 s at tt sample 1), with the code unchanged at every point and sample but fast 85 C (32 against 31) and the settled error within 1.0 ps of gear's (the decks of the CI run of commit 0ef1a3c run again alone with ngspice).
2. The strobe run: from the searched vctl and code, the line drives the real strobe gates and switches with run high for ten cycles. The 16 closing edges of the switch NMOS gates in the last period give strobe_rms_ps, and the line's delay over the last three cycles gives strobe_settle_error_ps. It solves at reltol 1e-3 with steps of at most 5 ps: against reltol 1e-4 its instants moved by at most 0.06 ps (tt sample 1, strobe rms 7.257 against 7.252 ps) and 0.01 ps (slow, 85 C, 1.442 against 1.440 ps), for a fifth less CPU (each deck of the CI run of commit a0bc707 run again alone with ngspice). Steps of up to 50 ps moved the instants by up to 37 ps at slow and 85 C, so the 5 ps step stays.
3. At every corner but tt, both temperature ends (at slow and fast, the cover of design review R5; the crossed corners too), the hold run: the line locks on the searched code, the clock is gated for 8.2 us with hold high, and it restarts for 40 cycles. It prints the control-voltage change over the hold, relock_cycles (cycles until the delay stays within 2 ps of its settled value) and grid_relock_cycles (cycles until it stays within 10 ps of one period).

The lock deck loads each tap with 20 fF of cparasitic, not with the strobe gates themselves. At tt and vctl = 0.6297 V one edge through the line took 4.165 ns with the estimate and 4.158 ns with the strobe level and the array's schematic on the taps (a plain line deck of each, 11 and 51 CPU s). The whole search with the strobe gates and the extracted array on the taps, run low as while the channel searches (`make dll-strobe-load`, one `signoff sim` at each point, commit 2cd1334's circuits), ended at fast and -40 C on code 43 with vctl 0.5621 V, settle_error_ps -1.20 and lock in 69 cycles (4190 CPU s), as the estimate's search does (code 43, 0.5612 V, -1.24 ps, 69 cycles); at slow and 85 C it ended on code 9 with 0.8388 V, -2.93 ps and 93 cycles (2400 CPU s), against code 6, 0.8596 V, +1.58 ps and 84 cycles with the estimate. So at slow and 85 C the two disagree: a bench that starts locked from the estimate starts 3 codes and 21 mV from the channel's own search. The difference stands in the pending list.

The trim bench (`bench/trim.sp`) drives the detector's two inputs from one clock through a delay_stage each, at the corner's lock level of vctl, steps the code from 0 to 63, and prints the reference path's delay against the feedback path's at codes 0, 32 and 63, and the largest, smallest and mean step. The arbiter bench (`bench/arbiter.sp`) steps the skew of tap16 against tap0 in 0.5 ps steps and prints the skew at which late changes (null_ps).

The pump bench (`bench/pump_charge.sp`) drives both detector inputs from one clock through equal drivers, holds vctl with a source at 0.5 to 0.9 V, and integrates the current into vctl over one compared cycle. The hold bench (`bench/pump_hold.sp`) runs the pump and detector for four cycles at zero phase error from the corner's lock level, gates the clock, and holds vctl on its capacitor with the stages on it for 8.2 us, printing each current into vctl.

## Results

The tt rows come from `signoff sim signoff/presto_strobe.toml dll --corner tt` (commit 4523c87's design, extracted array in the strobe run; the hold run at -40 C was stopped before it ended). The slow and fast rows come from `scripts/dll_bench.py` run alone in a folder of its own with signoff's header of that corner and the array's schematic in place of its extraction; at slow and -40 C the strobe and hold runs were run again from the searched state after the strobe run's measure window was widened (it had missed one closing edge that fell on the window's end). The CI run of the committed design repeats all of them.

| Point | settle_error_ps | lock_cycles | ripple_ps | trim code | vctl (V) | strobe_rms_ps | strobe_settle_error_ps | hold change (mV) | relock, grid relock (cycles) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | -0.75 | 92 | 1.21 | 33 | 0.632 | 0.93 | 1.27 | not run | not run | |
| tt, 85 C | -0.79 | 98 | 1.56 | 24 | 0.654 | 0.86 | 2.33 | -3.13 | 7, 4 | 1190 |
| slow, -40 C | -3.31 | 98 | 0.73 | 28 | 0.764 | 0.58 | 0.22 | -1.18 | 7, 2 | 615 search, 551 strobe and hold |
| slow, 85 C | +1.58 | 84 | 0.58 | 6 | 0.860 | 1.08 | -3.62 | -3.98 | 17, 9 | 1010 |
| fast, -40 C | -1.24 | 69 | 1.48 | 43 | 0.561 | 0.86 | 0.93 | -4.68 | 5, 3 | 1540 |
| fast, 85 C | -1.35 | 85 | 1.06 | 31 | 0.579 | 0.60 | 0.40 | -4.37 | 6, 4 | 1350 |
| tt, samples 1 to 5 | +0.57, -0.25, +0.74, -1.45, -4.06 | 96, 90, 92, 92, 99 | 1.04 to 1.67 | 24, 25, 31, 27, 32 | 0.641 | 7.25, 6.58, 4.96, 5.68, 5.98 | -10.5, -7.9, +1.7, -1.9, -2.6 | | | 911 to 923 |

The dll bench also ran once at each crossed corner (notes on the crossed corners): every row of the line held there, with the settled error within 2.3 ps and codes 6 to 43. Every point settles within 5 ps of one period, so the lock row has a figure everywhere: 69 to 99 cycles from dll_rst, against 200. The hold's drift fell from 29 mV at fast and 85 C (earlier design) to at most 4.7 mV once both current sources are parked while held. The code sits at 6 of 63 at slow and 85 C, where the pump's up source has the least headroom (vctl 0.86 V on 1.08 V), so that corner has the least trim range left (about 10 ps). In the mismatch samples the strobe run, which has the real strobe gates on the taps and runs ten cycles, ends up to 10.5 ps away from the search run's settled delay; why the samples differ there while the corners agree within 4 ps has not been examined. The strobe rms stays at 5.0 to 7.3 ps.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first line bench ran for over 10 minutes without ending. | Its `.control` loop used a vector `vdd` that did not exist, so every measure failed and the loop never advanced. | The bench was replaced by the command bench above. |
| The first loop overshot by 457 ps and rang for about 100 ns. | Both starving gates were driven through bias mirrors from small diodes, which lagged vctl by several cycles and made the loop second order. | NMOS-only starving with vctl on the gates directly. |
| The first line reached only 3.9 ns minimum delay at slow. | The V-to-I limited the current at slow. | The starving NMOS is the V-to-I. |
| The first loop settled 65 ps short of one period. | At lock vctl sat near 0.5 V, where the pump's cascodes and dump follower had no headroom. | New pump; lock now sits at 0.57 to 0.74 V. |
| A steered pump with 1 um switches gave 2.4 fC per cycle of net up charge, a 33 ps offset. | The switches dropped 0.3 to 0.4 V and the dump follower could not hold the dump node. | Switching moved to the sources of the current devices. |
| The source-switched pump was 26 % stronger down than up at slow, about 50 ps of offset. | The down source was a diode on vctl while the up source mirrored a replica whose drain fell into triode at high current. | Both currents come from one mirror of a cascoded replica. |
| Widening the up mirror to 24 um raised the offset to 65 ps. | The tail charge of the PMOS source node grew with its gate area. | Back to 8 um, with a capacitor on the NMOS source node so both tail charges match. |
| With the source-switched pump the settled delay was 14 to 34 ps off one period at fast, at tt -40 C, at slow 85 C and in two of five mismatch samples (dll, sign-off run of the earlier design). | The detector saw tap16's starved 91 ps edge against tap0's 32 ps buffered edge, about 18 ps at fast and -40 C, and the pump's tail charges cancel only at typical, about 18 ps more. Five more pumps (steered, replica-matched, stacked switches) did not remove the second cause at every corner. | Stage 0 forms tap0, and the trim and the arbiter set the settled point, so the pump's balance no longer does. |
| With stage 0 and the arbiter on the taps, the strobe rms was 14.6 ps at tt and 85 C (dll bench, tt, `signoff sim`), against 2.4 ps before. | The detector's trimmed inputs (11 to 13 fF) and the arbiter's matched inputs together slowed tap0 and tap16 to 150 ps edges against 93 ps on the other taps, so tap15 to tap16 took 284 ps and the cell that closes on tap0 closed 58 ps off the grid. | tap_buffer on the two compared taps, and an unloaded tap_buffer on every other tap. The same point then gave 0.90 ps. |
| Parking the up source's gate alone, through a transmission gate from vbp, moved the net charge per cycle at the lock point at tt from -0.30 to -6.8 fC (2 um gates) and -2.3 fC (8 um gates) (charge deck of the lock search, tt). | The source's gate then sits behind the switch's resistance, so the source node's step at each pulse can move it; the gate itself was not probed. | Both sources are parked from vbp and the replica instead; the same deck gave -0.43 fC. |
| Stacking the up and down source switches (each with its middle node parked at the far rail while off) cut the fast hold drift to -11 mV (pump_hold, fast), but moved the net charge per cycle at zero phase error at tt by up to 3 fC (pump_charge, tt). | The added gates load upb and dn and the parked middle node shares charge with the source node at each pulse. | Not used. |
| The hold deck's control voltage fell about 90 mV as the clock was gated (fast, 85 C), so its hold figures started from an unlocked line. | The deck raised hold 7 ns after the last reference edge, after the line's last edge had reached the detector with no partner. | hold rises in the low phase after the last reference edge, as in strobe_control. |
| The search with the real strobe load (`make dll-strobe-load`) stopped while ngspice read its netlist, with "device already exists" on vrun. | Its deck drove the strobe gates' run high from a source of its own, while the logic's idle inputs already held run low; and with run high the logic would not have changed the code. | The gates share the logic's run, held low as it is while the channel searches. |
