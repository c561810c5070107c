# Reference trim of the phase detector

## Design

The detector's reference input now carries a 6-bit trim. Each input buffer keeps its two inverters, but the first inverter drives the node between them (refi, fbi) through an rppd resistor, and a binary-weighted bank of cap_cmim units is switched onto that node. Each added unit slows the falling refi edge, so the rising refc edge, which sets up, arrives later by one step. The feedback input has an identical bank and identical bit buffers with the code tied to 100000, so at code 32 the two paths are copies, and you can trim offsets of either sign.

| Port | Direction | Function |
|---|---|---|
| ref, fb | in | tap0 and tap16, equal loads |
| hold | in | clears both flops and re-arms the blanking, unchanged |
| trim0 to trim5 | in | trim code from the logic's bridges, buffered inside the block |
| up, upb, dn, dnb | out | pump switches, drive unchanged |
| vdd, vss | supply | |

The order in the subcircuit line is `ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 up upb dn dnb vdd vss`.

Bit k is 2^k copies of one unit: a transmission gate from refi to the unit's plate, a cap_cmim from the plate to vss, a PMOS tie that holds an idle plate at vdd, and a two-inverter buffer unit for the bit's select lines. Because every part of a bit scales with its weight, the load is linear in the code and the MSB step is one unit at every corner. An idle plate is held at vdd, so no node floats at the operating point, and a unit that is switched in while refi is high moves no charge.

## Sizing

| Part | Size | Reason |
|---|---|---|
| bank unit capacitor | cap_cmim 1.14 x 1.14 um, 2.1 fF | the kit's minimum width (1.5 fF/um2 plus 40 aF/um of edge) |
| bank unit switch | NMOS and PMOS 0.15/0.13 um | minimum width, so an idle unit adds little to refi |
| bank unit tie | PMOS 0.15/0.13 um to vdd | defines an idle plate |
| buffer unit | two inverters, NMOS 0.3 um, PMOS 0.6 um | one per bank unit, so every select line is equally firm |
| bank | 63 units, 134 fF | bit k is m = 2^k units |
| first inverter | NMOS 5 um, PMOS 3 um (was 1 um and 2 um) | strong against the resistor on the compared edge, recharges the bank within the low phase |
| series resistor | rppd w = 1 um, l = 2.2 um, 640 ohm at tt | sets most of the step, about 1.5 ps a unit at tt |
| second inverter | NMOS 2 um, PMOS 4 um | unchanged |

The step had to meet two limits that pull apart: at least 80 ps from code 0 to 63 at the fast corner and -40 C, and no step over about 2.5 ps at slow. A bank on a plain inverter output cannot meet both, since its delay per fF follows the MOS current and the MIM corner together. In exploratory runs with the MIM corners included, the slow-to-fast ratio of that step was 2.4 to 2.8, so the slow step would have reached about 3.5 ps. The rppd resistor makes the RC of refi depend mostly on the passives, whose corners move the step by about 10% each. The minimum-width switches also help at slow, where their resistance hides part of each unit during the edge. The measured ratio of the largest slow step to the smallest fast mean step is 1.30.

## Testbench

bench/trim.sp drives ref and fb from one clock through equal two-inverter drivers and one delay_stage each, at the lock level of vctl for the corner (0.74 V at slow, 0.63 V at tt, 0.57 V at fast, as in the pump hold testbench). Each input carries 20 fF of cparasitic. hold is released before the first edge, so the flops start cleared and the second edge, after a whole 2 ns low phase, is the compared one. A .control loop sets the six trim sources for each code and runs a 5.2 ns transient. For each code it takes the delay from ref to refc, less the delay from fb to fbc at the same edge, both at vdd/2. The deck writes trim_codes.txt with the relative delay at every code. A code whose edges fall outside the window leaves a sentinel of 1e6 ps and prints an error, so every figure fails.

The first edge after the operating point reads up to 1.3 ps off the second edge at slow, because refi and the plates start fully charged. The testbench therefore measures the second edge.

You run one corner with `signoff sim signoff/presto_strobe.toml trim --corner tt`.

## Results

Figures in ps, from `signoff sim CONFIG trim --corner C [--at temp=T]`, where CONFIG listed delay_stage and phase_detector as cells, with the CPU time of one run (two runs shared the machine at a time).

| Corner | trim_low | trim_mid | trim_high | trim_step | step max | step min | trim_range | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | -49.6 | -0.90 | +47.6 | 1.544 | 1.574 | 1.464 | 97.3 | 164 s |
| slow | -57.8 | -1.30 | +47.9 | 1.678 | 1.797 | 1.424 | 105.7 | 165 s |
| slow, 85 C | -57.9 | -1.27 | +49.1 | 1.699 | 1.789 | 1.448 | 107.0 | 184 s |
| fast | -47.7 | -0.53 | +45.8 | 1.484 | 1.545 | 1.349 | 93.5 | 174 s |
| fast, -40 C | -44.5 | -0.59 | +42.8 | 1.386 | 1.430 | 1.275 | 87.3 | 194 s |

The MSB step (31 to 32) is 1.56 ps at tt, 1.71 ps at slow and 1.42 ps at fast and -40 C.

trim_mid is not zero because the detector's own refc and fbc loads differ. The unmodified detector reads -0.53 ps at tt and -0.67 ps at slow in the same testbench. The search removes this offset with the others.

Net pump charge per cycle at zero phase error at tt (`signoff sim CONFIG pump_charge --corner tt`), with the trim at mid-code:

| vctl | before (fC) | after (fC) |
|---|---|---|
| 0.5 V | -0.058 | -0.072 |
| 0.6 V | -0.316 | -0.344 |
| 0.7 V | -0.332 | -0.376 |
| 0.8 V | -0.265 | -0.326 |
| 0.9 V | -2.524 | -2.594 |

Both columns use the current charge pump, which now has a hold input. With the earlier pump the unmodified detector gave -0.076, -0.318, -0.288, -0.174 and -2.604 fC. The up and down pulses at zero error are 204.9 and 199.9 ps, against 205.7 and 200.3 ps before. The compared edges reach the flops about 64 ps later than before at mid-code, equally on both inputs.

## Effects on the line

- Each detector input now loads its tap with 11 to 13 fF at the rails (small-signal, tt), against 4 to 4.5 fF before. ref and fb stay equal.
- The ref crossing moves by at most 0.5 ps over the whole code range (the input's Miller charge depends on the code).
- The logic changes the code on the rising clk_line edge, while ref is low and about 190 ps before tap0 rises, so no plate charge moves. Gate feedthrough of the select lines still lifts refi by up to 30 mV. At the worst transition (31 to 32, all six bits, 50 ps edges ending 190 ps before the ref crossing) the cycle in which the code changes reads 1.7 ps late at tt and 3.3 ps late at slow, against the new code's settled value. With the change 70 ps earlier it is 1.9 and 1.5 ps. Later cycles are unaffected.
- The detector now has 152 MOS, 12 cap_cmim and 2 rppd (68 MOS before). pump_charge took 146 to 170 s of CPU at tt, against 59 s before, so the line and channel testbenches will take longer.

## Design failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| slow step near 3.5 ps with the fast range met | the step of a bank on an inverter output follows MOS current and MIM corner together | rppd between the first inverter and refi, first inverter widened to 5 um |
| MSB step 0.17 ps at tt, bit 4 short by 0.6 ps | one select buffer size for all bits, so the refi edge kicked the wide bits' select lines and hid part of their units | one buffer unit per bank unit (m = 2^k) |
| operating point gave NaN at slow (-40 C) with the default solver | the added nodes at -40 C, with idle plates floating at first | tie idle plates to vdd in the block; the testbench sets rshunt = 1e12 as most house decks do (KLU also converges) |
| steps fell off at high codes at slow in early runs | a 2 ns period left refi and the plates short of vdd before the next edge | testbench at the line's 4 ns period |
