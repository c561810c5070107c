# Line arbiter

## Design

The arbiter tells the trim search whether tap 16 rose after the tap 0 edge that it raced (late = 1) or before it (late = 0). Its null is the grid, so its offset is the settled error of the line (the plan, section Settling on the grid).

| Port | Direction | Function |
|---|---|---|
| ref | in | tap 0 |
| fb | in | tap 16 |
| late | out | decision of the last cycle, held from the falling taps to the next falling taps |
| vdd, vss | supply | |

Each tap drives its own input buffer, and the two sides are mirror images, device for device. A buffer is an inverter followed by a request driver. The requests race in a cross-coupled NAND mutex, and a metastability filter (each PMOS sourced from the other mutex output) raises a grant only once the mutex outputs are a threshold apart.

The decision is then held in two gated SR latches:

- The hold latch is open while both taps are high. It closes two gates after the first tap falls, before the mutex can pass the loser a grant as the winner releases.
- The output latch is open while both taps are low, so late changes only after the taps fall and holds through the next rising edges.

Both enables come from symmetric NOR gates, in which each input drives one upper and one lower PMOS, so the two taps see the same load. Because the hold latch is written only by a full grant, late is always a clean level. A tie that has not resolved when the taps fall leaves the previous decision in place.

You read late on the rising edge of the reference clock, 0.3 to 0.6 ns before tap 0 rises. At that point it shows the decision of the previous cycle. At the slow corner, late settles about 0.8 ns after the taps fall, which leaves about 0.5 ns of margin before that window opens.

## Sizing

Mismatch sets every size on the path of the rising edge. Three facts about the kit drive the sizing:

- A rising tap edge is decided by the input NMOS, not by the PMOS. At slow, Vtn + |Vtp| is close to vdd, so the input PMOS is nearly off by the time the output falls. The input PMOS moves the null by less than 0.005 ps/mV. The NMOS coefficient (3.9 mV·µm) applies, not the PMOS one (2.2 mV·µm).
- The kit draws 2 nm of length and 4 nm of width mismatch for every device, whatever its area. This moves a 0.13 µm device by 1.5 % in current. In the first cut, the 0.13 µm request stage alone added 0.65 ps rms at tt.
- The tap slope limits everything. At slow, a lock-like tap rises at 5 to 6 mV/ps at most (0.3 to 0.6 V). More input area lowers the NMOS offset as 1/√area, but it also slows the tap. Between 1.2 and 2 µm² the input term stays near 1 ps at slow.

| Device (each side) | W/L (µm) | Reason |
|---|---|---|
| in_n | 4/0.3 | decides the edge; 1.2 µm² gives about 1 ps rms at slow; L 0.3 for the length term |
| in_p | 1/0.13 | restores on the falling edge only; small for the input load |
| req_p | 8/0.2 | decides the second edge; 1.6 µm², and L 0.2 for the length term |
| req_n | 1/0.2 | weak, so it hardly fights the rising request |
| win_n, cross_n | 4/0.3 | request and regenerative pair of the mutex, 1.2 µm² each; request at the output, so its source is already low |
| win_p, cross_p | 2/0.2 | mutex pull-ups |
| grant_p, grant_n | 1/0.13, 0.5/0.13 | filter |
| NOR, latch gates | 0.5/0.13 (output latch 1/0.13) | timing only |
| late_p, late_n | 4/0.13, 2/0.13 | 10 fF of wire and a bridge input |

The input load is 17 fF at tt (16 fF at slow), from charge over swing with the full arbiter behind it. A 2u/1u inverter that drives a 4u/2u inverter draws 6 fF. Tap 0 and tap 16 therefore need about 11 fF more than the phase detector's inputs give them. An input of the 2u/1u size gives about 3.5 ps rms at slow.

## Testbench

bench/arbiter.sp drives ref and fb through two identical chains. Each chain is a pulse source, a MOS driver and two delay_stage cells on a held control voltage. Each tap is loaded by 20 fF of cparasitic and drives a tap_buffer, as in the line, and each buffer output carries the arbiter's input and 17 fF for the detector's input and its wire; late carries 10 fF. The deck first searches the control voltage for 250 ps a stage at the corner, with 8 bisection steps, so that the edges are those of the locked line.

At 0.65 V the stage takes 185 ps at fast and 319 ps at slow, so 0.65 V is not lock-like at every corner.

The fb source then runs with its period 0.5 ps longer than that of ref for 50 cycles, so the taps carry -12.25 to +12.25 ps in 0.5 ps steps. A second run covers the same steps with the period 0.5 ps shorter, downward. The steps straddle zero, so no step sits on the systematic tie. Skews are measured at the taps at vdd/2, which also removes the chains' own skew under mismatch.

The deck stops with an ngspice error if late does not flip in either sweep, or if late is not 0 at -12.25 ps and 1 at +12.25 ps.

| Figure | Meaning |
|---|---|
| null_ps | mean of the upward and downward nulls, each the middle of the step where late flips (fb minus ref) |
| null_up_ps, null_down_ps | each sweep alone; a difference shows history in the decision |
| late_early, late_late | decision at the most negative and most positive skew |
| settle_ps | later input's crossing to late within 10 % of its final rail, at the flip of each sweep (includes the hold to the falling edge) |
| decide_ps | later input's crossing to the grant, two steps either side of the flip; shows that the mutex resolves |
| changes | decision changes over both sweeps, 2 when each sweep flips once |
| unsettled | samples of late outside 10 % of a rail, or disagreeing, 0.6 and 0.3 ns before the next tap 0 edge |
| vctl, stage_ps, tap_rise_ps | lock control voltage found, the stage delay and the tap rise (10 to 90 %) |

## Results

The figures in the first two tables come from `signoff sim CONFIG arbiter --corner CORNER` (with `--at temp=T` or `--samples 5`), where CONFIG lists delay_stage and line_arbiter as cells, with the arbiter's inputs on the taps themselves, before the tap buffers were added to the line. With the tap buffers, the same bench gave null_ps = +0.025 ps at tt (134 ps tap rise, `signoff sim signoff/presto_strobe.toml arbiter --corner tt`).

| Corner | vctl (V) | tap rise (ps) | null_ps | settle_ps | decide_ps | unsettled | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.632 | 155 | -0.025 | 2549 | 536 | 0 | 58 |
| slow, -40 C | 0.717 | 161 | -0.025 | 2866 | 871 | 0 | 98 |
| slow, 85 C | 0.773 | 179 | -0.025 | 2910 | 920 | 0 | 79 |
| fast, 85 C | 0.576 | 157 | +0.025 | 2398 | 421 | 0 | 74 |
| fast, -40 C | 0.559 | 146 | +0.025 | 2339 | 324 | 0 | 89 |

At every corner the decision flips between the two steps next to zero in both sweeps. The upward and downward nulls agree within 0.02 ps, and late_early = 0, late_late = 1 and changes = 2. A bisection on the same chains without mismatch places the systematic null at 0.015 ps at tt and slow. CPU is ngspice's elapsed time for one single-thread run, which matched the CPU time of the process. It varied by up to 1.6x with the machine's load.

Mismatch at tt (`--samples 5`, chains and arbiter both mismatched):

| Sample | 1 | 2 | 3 | 4 | 5 | rms |
|---|---|---|---|---|---|---|
| null_ps | -1.12 | -0.91 | -2.35 | +0.91 | +0.05 | 1.30 |

Five samples are too few to judge 1.5 ps. The rms below comes from a bisection of the null on the same chains, with mismatch in the arbiter only and the lock control voltage of each corner. This run is not a project bench.

| Corner | Samples | rms (ps) |
|---|---|---|
| tt | 30 | 1.20 |
| slow, -40 C | 50 | 1.43 |
| slow, 85 C | 50 | 1.78 |
| fast, 85 C | 14 | 0.89 |

At slow and 85 C, where the tap edge is slowest, the input NMOS gives 1.15 ps rms (44 samples) and the request and mutex give 1.03 ps (44 samples).

## Offset at slow and 85 C

The arbiter misses the 1.5 ps rms limit at slow and 85 C (1.78 ps), and it is marginal at slow and -40 C (1.43 ps).

The input term cannot go lower without more tap load. The mutex term comes from slow regeneration at 1.08 V. At its metastable point both NAND outputs sit near 0.45 V, where both the NMOS and the PMOS are close to threshold. Near the null the outputs hang there for up to 0.9 ns, so small differences in current and node capacitance between the two sides decide the race. Wider, longer or shorter mutex devices lowered that term by 10 % at most.

The options, none of them taken yet, are:

- Accept about 1.8 ps. In place of 1.5 ps (0.29 × 5 ps) in the strobe budget, it moves the 8.2 ps total by about 0.1 ps. The 5 ps budget for the settled delay is then 2.8 sigma of the arbiter alone.
- Replace the NAND mutex with a core that regenerates on a tail current.
- Give the arbiter a way to swap its inputs, so that the trim search can average out the offset. This changes the interface.

## Design failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| 3.5 to 4.6 ps rms at slow with 2u/1u inputs | the input NMOS decides the edge, at 3.9 mV·µm and 2 nm of length mismatch | 4u/0.3 input NMOS |
| NOR mutex, 1.2 ps from the mutex alone | series PMOS pull-ups regenerate too slowly | NAND mutex after a request driver |
| 0.65 ps from the request stage at tt | 0.13 µm devices, 1.5 % current from length mismatch | request devices at L 0.2, weak req_n |
| history in the first bench (nulls 0.5 ps apart) | a step sat on the tie, which kept the previous decision | steps at ±0.25, ±0.75 ps and so on |
