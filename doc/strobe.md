# Strobe

## Design

Every cell has one strobe_gate. Its window is the AND of tap k, the inverse of tap k+4 and the cell's enable, so the window opens on the rising edge of tap k and closes on the rising edge of tap k+4, exactly 1 ns later. The closing edge is the sampling instant, taken where the switch NMOS gate falls through vdd/2. Cells 12 to 15 close on taps 0 to 3, which at lock stand one period after tap 16.

The enable of cell k is a latch with run as its data, transparent while tap k-2 is low and holding while it is high. It therefore settles 500 ps before tap k opens the window and holds until 500 ps after tap k+4 has closed it, so a stop at any instant either lets the whole window through or none of it.

The switch NMOS gate is driven from a bootstrapped node. While the window is closed, boost is precharged to vdd and ng is held at ground. When the window opens, pg (the NAND output, which is also the PMOS switch gate) falls, boost drives ng through a PMOS whose n-well sits on boost, and two gate delays later a 19 fF kick capacitor lifts boost and ng to 1.20 to 1.26 vdd. At the close, pg rises and turns the PMOS switch off, and one stage later the NMOS gate falls; the kick is released after ng is low, so the precharge device is already on when boost is pulled down.

strobe_control holds the run latch (set by an arm pulse only while the logic's arm_ready is high, cleared by a trigger pulse, rst_n or dll_rst), drives the run line to the 16 enable latches, gates the reference clock on its low phase with a latch and an AND, and holds the phase detector while the clock is gated. The 16 enable-latch outputs are captured when stop_late rises, three locked stage delays after run falls. The strobe level inverts run at the far end of the run line and passes the stop through three delay_stage cells on vctl as a rising edge, the edge that the line locks, and each of those stages carries a dummy strobe_gate and 8 fF of wire, as a tap does. The capture therefore follows the line, not the corner: it comes about 0.9 ns after the stop at every corner, once every transparent enable has fallen (about 0.15 ns) and well before the newest enable is released (1.75 ns at the earliest). The logic encodes the captured word: the newest cell is the one whose enable is high while the next cell's is low.

| Port (strobe_gate) | Function |
|---|---|
| tap_open | tap k, opens the window |
| tap_close | tap k+4, closes the window and sets the sampling instant |
| tap_latch | tap k-2, clocks the enable latch |
| run | data of the enable latch |
| en | enable, also read by the capture latch in strobe_control |
| ng, pg | switch gates, ng boosted while tracking |

| Port (strobe_control) | Function |
|---|---|
| arm, trigger | rising edges set and clear run |
| arm_ready | from the logic; arm sets run only while it is high, so an arm before lock, during the stop or during a conversion is ignored |
| rst_n, dll_rst | clear run |
| clk_ref, line_en | reference clock and the logic's gate enable |
| en0 to en15 | enable-latch outputs |
| run | run line to the enable latches and the logic |
| clk_line | gated clock to the line and the logic |
| hold | high while the clock is gated |
| captured0 to captured15 | enable word captured about 0.9 ns after the stop |
| stop_late | the stop after three locked stage delays, from the strobe level |

Each tap drives three strobe_gate inputs (open, close, latch), and tap 16 drives those of a dummy strobe_gate, so every tap of the line carries the same load. Inside the line every tap also drives one stage input and one tap_buffer input (notes on the delay-locked line).

## Boosted gate

| Corner | ng while tracking | Gate to bulk |
|---|---|---|
| tt | 1.48 V (1.23 vdd) | 1.48 V |
| slow | 1.36 V (1.26 vdd) | 1.36 V |
| fast | 1.58 V (1.20 vdd) | 1.58 V, under the kit's 1.65 V |

These come from a scratch bench of one strobe_gate driving a 4 um switch; the dll bench prints the level on the real 7 um switch as boost_max_v (1.44 V at tt and 85 C).

## Trigger sweep

`make trigger-sweep` steps the trigger across one tap interval in 10 ps steps (25 phases) at tt, slow and fast and writes `doc/trigger_sweep_CORNER.txt`: the index, the newest written cell, the peak gate of the first refused cell, the capture's margin after the last transparent enable fell and before the newest enable is released, the lowest level of the newest enable between the stop and the capture, and the captured word. Each margin is taken at the enable's last fall, because at the phase where the newest cell changes the newest enable can dip for a few ps as run falls and recover. The trigger_phases bench of the sign-off runs the five phases at which the old capture failed (100 to 180 ps) at every corner, and the row trigger_index counts the phases whose index names another cell than the newest written one.

| Corner | Wrong indices | Margin after the last transparent enable | Margin before the newest release | Newest enable, lowest before the capture | Run |
|---|---|---|---|---|---|
| tt | 0 of 25 | 728 ps | 1062 ps | 0.60 V (at 40 ps) | make trigger-sweep, tt |
| slow | 0 of 25 | 701 ps | 1134 ps | 0.64 V (at 190 ps) | make trigger-sweep, slow |
| fast | 0 of 25 | 734 ps | 991 ps | 0.64 V (at 90 ps) | make trigger-sweep, fast |

At the one phase of each corner where the newest cell changes, run falls while that cell's enable latch is closing, and its output dips to about vdd/2 for about 10 ps before it recovers; at the next phase the dip is already shallower (0.92 V at 50 ps at tt). The latch resolves long before the capture 0.7 ns later and before its window opens, so the index and the written cells agree, but a phase step finer than 10 ps was not run. The whole sweep was also run at the six crossed corners with `make trigger-sweep-crossed` (see the notes on crossed corners), with no wrong index, capture margins of at least 683 ps and 973 ps, and the newest enable's dip at its lowest, 0.55 V, at ff_passives_wcs.

| Failure | Cause | Fix |
|---|---|---|
| With a 10 fF kick capacitor ng reached only 1.01 V at tt. | The kick rose together with ng, so the charge shared with the switch gate took back more than the kick added. | The kick trails pg by two gate delays, and the capacitor was resized. |
| With 30 fF ng reached 1.67 V at tt, over the gate-to-bulk limit at fast. | The capacitor was sized against the gate alone, without the n-well and drains on boost. | 19 fF, which gives 1.20 to 1.26 vdd. |
| The enable latched on the cell's own tap could let a short pulse through the window when run fell just before tap k. | The latch output needs a latch delay to fall, while tap k reaches the window gate at once. | The enable is latched on tap k-2 (second review S4). |
| The trigger index was captured from the taps, so the capture and the enable decided the same race apart. | Two latches with opposite roles see one edge. | The enable word itself is captured (second review S2). |
| At slow, for half the trigger phases, the captured enable word was all zeros. | The capture delay of five long-L inverters grew at slow until the newest enable had been released before the capture latches closed. An unlocked chain races a locked grid. | The capture is timed by three delay_stage cells on vctl, about 0.9 ns at every corner. |
| The last three cells of a ramp record held about 2 mV more than the others against the bus at their closing instant (four linearity runs at slow, with the present or the earlier input buffer and comparator; the earlier buffer with the earlier comparator was not rerun), and at tt they sampled 16 ps later than the trend at the pin (placement, tt). | The window of cell k+4 opens on the edge of tap k+4 that closes cell k, one inverter sooner than the close, so every closing cell but the last three sees the opening cell's gate kick and charge sharing on the bus (a bump of about 5 mV before the close and a dip of about 6 mV after it, linearity at slow). | Two inverters on the opening tap, so the window opens after the close, were tried: the switch-gate instants of a held record then lost their even spacing (a 24 ps step, gate rms 10.3 ps against 4.2 ps, placement at tt), so the change was taken out. A window opened one tap earlier (on tap k-1), so that the opening cell shares its charge 250 ps before its neighbour closes, moved the step to the last four cells, gave 18.7 ps at the pin against 20.6 ps and raised inl_lsb from 1.66 to 1.97 LSB (linearity, tt), so it was taken out too. Not fixed. |
