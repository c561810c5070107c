# Delay-locked line

The delay-locked line turns the 250 MHz reference clock into 17 taps on a 250 ps grid. The clock passes a fixed two-inverter buffer (tap0) and then 16 delay stages (tap1 to tap16). The phase detector compares tap0 with tap16, and the charge pump moves the control voltage vctl until tap16 rises exactly one period after tap0. Only rising tap edges are used downstream.

Each delay stage is two current-starved inverters. The starving devices are 0.35 µm long for matching. A rising tap is set by the first inverter's NMOS and the second inverter's PMOS, so both starving gates (vcn, vcp) come from one bias.

The charge pump contains the loop capacitor, the reset switch and the V-to-I. The V-to-I is a long NMOS with a 5 kΩ rppd in its source, mirrored into a PMOS diode (vcp) and from there into an NMOS diode (vcn), both one eighth of a stage's output device. A weak always-on NMOS sets a floor current, so the line keeps running at maximum delay. The pump current is a copy of the same bias current (1.5 times), cascoded on both sides, and is steered either onto vctl or onto a dump node that a unity-gain follower holds at vctl. The correction per cycle is then set by the degeneration resistor and the loop capacitor rather than by the corner.

Reset (rst high) pulls vctl to vdd through a PMOS, which is the minimum-delay end. Because the line is shorter than one period at minimum delay, the loop can only lock to one period.

## Ports

| Cell | Port | Function |
|---|---|---|
| delay_stage | in, out | tap input and output, non-inverting |
| | vcn, vcp | NMOS and PMOS starving gates |
| | vdd, vss | supply |
| phase_detector | ref, fb | tap0 and tap16, each buffered by an identical inverter pair with equal load |
| | hold | high holds both flops in reset (up = dn = 0) and re-arms the blanking |
| | up, upb, dn, dnb | pump commands and their complements |
| | vdd, vss | supply |
| charge_pump | up, upb, dn, dnb | from the phase detector |
| | rst | high forces vctl to vdd (minimum delay) |
| | vctl | control voltage on the loop capacitor |
| | vcn, vcp | starving gate bias for all 16 stages |
| | vdd, vss | supply |
| dll (level) | clk, rst, hold | buffered reference, dll_rst, clock-gated hold |
| | tap0 to tap16 | taps |
| | vctl | brought out so that a testbench can set it with .ic |
| | vdd, vss | supply |

## Phase detector

The phase detector is two true single-phase flops with D tied high (up on ref, dn on fb) and a NAND reset path. Two more flops of the same kind blank the first reference edge after hold falls. The first is set by that reference edge and releases the dn flop, and the second is set on the following falling edge and releases the up flop. The first comparison is therefore reference edge 2 against feedback edge 1, and a feedback edge launched before the hold fell is never counted. In the dll level the detector's hold is hold OR rst.

Both inputs pass through identical inverter pairs, and the feedback buffer carries dummy gates equal to the blanking flop and the falling-edge inverter on the reference side, so tap0 and tap16 see the same load.

## Testbenches

You run both testbenches from the project root with `signoff sim CONFIG dll_line --corner tt` and `signoff sim CONFIG dll_lock --corner tt`, then at slow and fast.

| Testbench | What it does | Figures |
|---|---|---|
| bench/dll_line.sp | whole dll level with the detector held, vctl forced through 200 Ω and stepped from 0 V to vdd | delay_min_ns, delay_max_ns, vctl_lock_v (interpolated at 4 ns), gain_ns_per_v |
| bench/dll_lock.sp | whole dll level from reset, clock through 50 Ω and 50 ps edges into an inverter pair, rst high for 10 ns, 330 ns | lock_cycles, ripple_ps, settle_error_ps, tap_rms_ps, overshoot_ps, correction, power_mw |

Every tap carries a 12 fF cparasitic for three strobe_gate inputs. The lock testbench writes the 17 taps and vctl with wrdata and runs scripts/dll_measure.py on the file.

The line delay of a cycle is the tap16 rising crossing at vdd/2 less the tap0 crossing of the same edge. The script pairs edges by count, which holds because the line starts from rest. Lock is the first reference cycle after reset from which the line delay stays within 2 ps of its settled value (the mean of the last 20 cycles). When the settled value is more than 10 ps from one period, the script prints no lock figure and exits non-zero. tap_rms_ps fits taps 1 to 16 of the last complete turn to a grid of one sixteenth of the period plus one common offset. correction is the median of 1 − e(n+1)/e(n) over cycles with an error over 20 ps.

The script's tests (`python3 -m pytest tests/test_dll_measure.py -q`) build synthetic waveforms from the cases in tests/cases/dll_case_*.json.

## Results

The figures below are schematic simulations of the first cut. Only the typical corner was run in full. Power covers the whole supply of the lock testbench (line, phase detector, charge pump and the clock inverters) over the last 20 cycles.

| Figure | tt | Budget |
|---|---|---|
| delay_min_ns | 2.70 | ≤ 3.2 at slow |
| delay_max_ns | 5.64 | ≥ 5.0 at fast |
| vctl_lock_v | 0.51 | |
| gain_ns_per_v at lock | −5.1 | |
| lock_cycles | none (settled 65 ps short of one period) | ≤ 40 |
| settle_error_ps | −65 | within ±10, ≤ 1 static offset |
| ripple_ps | 2.6 | ≤ 5 |
| tap_rms_ps | 15.3 | 6 for stage mismatch |
| overshoot_ps | 457 | none |
| correction | 0.13 | 0.20 to 0.50 |
| power_mw | 0.68 | about 0.8 |

The line testbench took about 4 minutes of CPU and the lock testbench about 4 minutes at tt.

## Known problems

The loop is not yet locked to one period, and the following faults were found in simulation.

1. The first line testbench ran for over 10 minutes without ending. The .control loop used a vector that did not exist (vdd), every measure failed and the loop index never advanced. The loop now steps a fixed list with foreach and takes vdd/2 from the saved supply node.
2. The delay stage was too slow at full current. With minimum switches the stage saturated at 270 ps at tt and 248 ps at slow, so the line could never reach one period. The switches and starving devices were widened (second inverter 4 µm and 8 µm switches) until the slow stage reached 169 ps at −40 C and 184 ps at 85 C with a forced bias.
3. The first lock run settled 105 ps short of one period. The control voltage at lock was near 0.49 V, which leaves the cascoded NMOS sink and the follower's NMOS pair without headroom, so down and up currents differ. A longer V-to-I NMOS raised it only to 0.51 V, and the offset fell to 65 ps. The fix still to make is a V-to-I that places vctl near mid-supply at lock at every corner, or a PMOS-input follower and a lower sink cascode bias.
4. A quarter-ratio bias with an 8 kΩ resistor moved vctl up but pushed the minimum delay to 3.84 ns at tt, so it was withdrawn.
5. The loop overshoots by about 0.4 ns and rings for 100 ns. The bias nodes vcn and vcp drive the gates of all 32 starving pairs from diodes one eighth of a stage's output device, so the line delay follows vctl several cycles late and the loop behaves as second order. Larger bias diodes (lower impedance on vcn and vcp) or a smaller pump current are needed.
6. The tap spacing error of 15 ps rms at tt comes from the tap0 buffer, whose delay is shorter than a stage's, and from the slow loop. It was not analysed further.

7. At slow (−40 C) the line testbench gives 3.96 ns at vctl = 0.9 V, and its step at vctl = vdd stopped with 'timestep too small' in the operating point. The minimum delay at slow is therefore about 3.9 ns, over the 3.2 ns budget, and the loop cannot be sure of reaching one period there. The V-to-I limits the current at slow, since a forced vcn of 1.08 V gave 169 ps a stage. A wider or shorter V-to-I NMOS with a smaller degeneration resistor is needed, together with the fix of item 3.

## Not done

The fast corner, the lock testbench at slow and the other ends of the temperature range were not completed within the time box. The hold of 8.2 µs with the clock gated, the up and down current sweep over the control range, and a mismatch run were not simulated. The pump's stability of the dump follower was not checked by an AC run.
