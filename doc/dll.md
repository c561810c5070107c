# Delay-locked line

## Design

The gated 250 MHz reference enters a fixed two-inverter buffer whose output is tap0. Sixteen delay_stage cells follow, and tap k is the output of stage k. Each stage is two inverters whose pull-downs are starved by NMOS devices (2.2 um by 0.5 um in the first inverter, twice that in the second) with their gates on the control voltage vctl. The first inverter's starved pull-down sets the rising tap edge and the second's sets the falling edge, so the duty cycle holds along the line and no PMOS bias line is needed. The starving NMOS is the line's V-to-I, so vctl drives the 32 starving gates directly and the loop has no bias pole.

phase_detector compares tap0 (reference) with tap16 (feedback) through matched input buffers. While hold is high (clock gated, or dll_rst) both flops are cleared, and after hold falls the first reference edge is blanked, so the first comparison pairs reference edge 2 with feedback edge 1.

charge_pump holds the loop capacitor (1.5 pF of cap_cmim, plus about 0.5 pF of starving gates). A replica of the starving NMOS, cascoded, sets the pump current through one PMOS mirror (16 um by 0.5 um), which feeds both the up source and an NMOS diode for the down source, so the two currents come from the same reference and follow the line's current over the corners. The switches sit at the sources of the current devices, which keeps gate feedthrough off vctl. The charge that each source node gives up after a pulse is matched by a 26 fF capacitor on the NMOS side, about the PMOS source's extra gate area. dll_rst pulls vctl to vdd, the minimum delay, so the loop can only approach one period from below.

| Port (dll level) | Function |
|---|---|
| clk | gated reference from strobe_control |
| rst | dll_rst, holds vctl at vdd |
| hold | high while the clock is gated |
| tap0 to tap16 | taps, 250 ps apart at lock |
| vctl | control voltage, brought out so benches can start from a searched value |

## Line delay

Per-stage rising delay of a four-stage line with 23 fF tap loads and the control voltage forced, from a sizing deck that is not kept in the project:

| vctl (V) | tt (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| 0.45 | 702 | none | 452 |
| 0.55 | 360 | 617 | 274 |
| 0.65 | 234 | 331 | 192 |
| 0.75 | 179 | 240 | 151 |
| 1.08 | 131 | 181 | 107 |

At full control voltage the slow line is 2.9 ns, inside the 3.2 ns budget, and at 0.45 V the fast line is 7.2 ns, over the 5.0 ns minimum. Lock sits near 0.63 V at tt, 0.74 V at slow and 0.57 V at fast, which leaves the pump current devices in saturation.

## Bench

The dll bench (`scripts/dll_bench.py`) runs three decks at each corner and mismatch sample:

1. The line, detector and pump from reset, 60 reference cycles, with each tap loaded by 20 fF of cparasitic for the three strobe_gate inputs and their wire. It prints lock_cycles, settle_error_ps, ripple_ps, overshoot_ps and the correction per cycle.
2. From the settled control voltage, the line drives the real strobe gates and switches with run high, and strobe_control gates the clock. The 16 closing edges of the switch NMOS gates in one period give strobe_rms_ps, the rms distance from the best-fit 250 ps grid plus one offset. It also prints the boosted gate level.
3. At the corners only, the line locks, the clock is gated for 8.2 us with hold high, and it restarts for 40 cycles. hold rises in the low phase after the last reference edge, as strobe_control raises it, so the line's last edge reaches a detector already in reset. The control-voltage change over the hold is printed, and the restart is measured by pairing the n-th tap16 edge after the restart with the n-th tap0 edge, since the line holds no edge while the clock is gated: restart_delay_error_ps is the first cycle's error and relock_cycles the cycles until the line delay stays within 2 ps of its settled value. A line still moving at the end of the run gives no relock figure, and the log says so.

The lock deck loads each tap with 20 fF of cparasitic, not with the strobe gates themselves. With the strobe level and the array on the taps, one lock run took 1374 CPU s at tt (against about 200 s), because their 600 devices switch every cycle, so that load stays an estimate and is listed in the pending list.

The pump bench (`bench/pump_charge.sp`) drives both detector inputs from one clock through equal drivers, holds vctl with a source at 0.5 to 0.9 V, and integrates the current into vctl over one compared cycle. It prints the charge during the reset overlap (q_overlap_fc), the charge after the switches open (q_after_fc) and their sum (q_net_fc), which is the pump's static offset in charge. About 13 ps of settled line delay go with each fC. At tt the sum stays within -0.32 to -0.08 fC from 0.5 to 0.8 V, from overlap and tail charges of 3.6 to 8.9 fC that nearly cancel, and it reaches -2.6 fC at 0.9 V (pump_charge, tt).

The hold bench (`bench/pump_hold.sp`) runs the pump and detector for four cycles at zero phase error from the corner's lock level (0.74, 0.63 and 0.57 V at slow, tt and fast), gates the clock, and holds vctl on its capacitor with the 16 stages on it for 8.2 us. It prints the change of vctl and each current into vctl averaged over the hold: the reset device, the up and down sources, and the gate leakage of the replica and the 32 starving devices. At fast the up source carries 13.6 nA (its open 8 um switch), the down source -2.9 nA and the starving gates -3.4 nA of gate tunnelling, so vctl rises 28 mV; at tt and slow it falls 4.2 and 2.9 mV, mostly from the down source node settling toward vctl and the gate leakage. The reset device is a stack of two with its middle node held at vss out of reset, which cut its 8.6 nA at fast to 0.13 nA (pump_hold, fast).

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first line bench ran for over 10 minutes without ending. | Its `.control` loop used a vector `vdd` that did not exist, so every measure failed and the loop never advanced. | The bench was replaced by the command bench above. |
| The first loop overshot by 457 ps and rang for about 100 ns. | Both starving gates were driven through bias mirrors from small diodes, which lagged vctl by several cycles and made the loop second order. | NMOS-only starving with vctl on the gates directly. |
| The first line reached only 3.9 ns minimum delay at slow. | The V-to-I limited the current at slow. | The starving NMOS is the V-to-I; the slow minimum is now 2.9 ns. |
| The first loop settled 65 ps short of one period. | At lock vctl sat near 0.5 V, where the pump's cascodes and dump follower had no headroom. | New pump; lock now sits at 0.57 to 0.74 V. |
| A steered pump with 1 um switches gave 2.4 fC per cycle of net up charge, a 33 ps offset. | The switches dropped 0.3 to 0.4 V and the dump follower could not hold the dump node. | Switching moved to the sources of the current devices. |
| The source-switched pump was 26 % stronger down than up at slow, about 50 ps of offset. | The down source was a diode on vctl while the up source mirrored a replica whose drain fell into triode at high current. | Both currents now come from one mirror of a cascoded replica. |
| Widening the up mirror to 24 um raised the offset to 65 ps. | The tail charge of the PMOS source node grew with its gate area. | Back to 8 um, with a 15 fF capacitor on the NMOS source node so both tail charges match. |
| With 8 um and 15 fF the settled delay was 7 to 15 ps long at slow and 55 ps long at slow and 85 C, and 10 to 18 ps short at fast. | At slow and 85 C the loop locks at 0.78 V, where the up source and its 4 um switch run out of headroom on 1.08 V; at fast the tail charges no longer cancel. | 16 um mirror, 8 um up switch and 26 fF on the NMOS source node. Slow at -40 C now settles within 2 ps, but fast settles 12 to 34 ps short and slow at 85 C 28 ps long, so the lock row stays open (see the pending list). |
| A fifth pump, built on current steering, settled 14.9 ps short at tt and 85 C and corrected only 0.087 of the error per cycle, with 6.3 ps of ripple (dll, tt 85 C); its net charge per cycle at zero phase error was +0.4 fC at tt, -0.66 to -7.0 fC at slow and -2.8 fC at fast (pump_charge). Each current was steered by transmission gates to vctl or to an idle node held by a unity-gain buffer, and the up current was matched to the down current at the actual vctl by a replica branch and an amplifier. | The matching amplifier slewed its 2 pF gate node on 12 uA tails, so the up current lagged every move of vctl for tens of cycles; the idle buffer's offset moved by 28 mV over the control range, and each switch moved about 0.1 fC per mV; above 0.8 V at slow the up source ran out of headroom; the detector's reset pulse stayed at 150 to 330 ps. | Not used. The channel keeps the source-switched pump, and the lock row stays open. |
| A sixth pump kept the steering and fed its up source from a second copy of the down sink, trimmed by the replica amplifier, with a two-stage idle buffer (offset under 3.5 mV) and a clear taken from the set nodes (reset pulse 98 to 224 ps). It settled -34.7 and -20.7 ps at tt (-40 and 85 C), -9.4 and +12.6 ps at slow, +16.4 and +18.3 ps at fast (dll, each point, no mismatch samples), within 10 ps at one point only, and each dll run took 750 to 909 CPU s. | The steering transmission gates conduct only in the slow tails of their gate swings, and the up and down source nodes sit 50 to 70 mV either side of vctl, so the two currents switch at different instants; the net charge at zero phase error stays at -3.7 to +2.2 fC over the control range at tt (pump_charge, tt). | Not used. Steering whose switching instant is set by complementary gates crossing, not by thresholds near the rails, is the next step. |
| Stacking the up and down source switches (each with its middle node parked at the far rail while off) cut the fast hold drift to -11 mV (pump_hold, fast), but moved the net charge per cycle at zero phase error at tt, -0.08 to -2.6 fC over 0.5 to 0.9 V, to +0.95 to -3.5 fC, and to +2.6 to +5.5 fC or -0.2 to -7.3 fC with the added devices driven by local inverters or widened (pump_charge, tt). | The added gates load upb and dn, which moves the detector's clear and the pulse widths by 8 to 22 ps, the parked middle node shares charge with the source node at each pulse, and the extra drop takes the up source's headroom at high vctl. | Not used; only the reset device is stacked. The up switch's leakage and the gate tunnelling of the starving devices remain. |
| The hold deck's control voltage fell about 90 mV as the clock was gated (fast, 85 C, a plain ngspice run of the dll bench's hold deck), so its hold figures (68 mV at fast, 85 C) and relock counts started from an unlocked line. | The deck raised hold 7 ns after the last reference edge, after the line's last edge had reached the detector with no partner, and the down pulse ran for 3 ns. | hold now rises in the low phase after the last reference edge, as in strobe_control; the same run then held 0.564 V at the gate against 0.568 V at lock and drifted 29 mV over the hold. |
