# Sampling cell array layout

## Design

The array is drawn as 18 identical columns at a pitch of 13 um: a dummy column, the 16 sampling cells 0 to 15 from left to right, and a second dummy column. The block measures 234 um by 27 um (6318 um²). Every column holds the same devices in the same orientation: the switch NMOS (7 um / 0.13 um, two fingers with the drain between them), the switch PMOS (1 um / 0.13 um), a 10 um by 10 um cap_cmim, a 1 um ptap1 and a 1 um ntap1 in the PMOS well. The bus runs along the bottom edge and the gate lines leave through the top edge, so each cell sees the same bus wiring and, with the dummies at both ends, the same neighbours on either side.

![Sampling cell array](sca_array_layout.png)

From the bottom edge up, a column holds these layers.

| Height (um) | Part | Layer |
|---|---|---|
| 0 to 6 | bus, one strip along the whole array | TopMetal2 |
| 1.5 to 4.5 | bus landing, 20 vias a level up to Metal5 | Metal2 to TopMetal1 |
| 7.1 to 7.7 | vss rail, over the ptap1 of each column | Metal1 |
| 9.0 to 12.5 | switch NMOS, gates joined below and contacted beside it | |
| 10.3 to 11.7 | vdd rail, over the ntap1 and the PMOS well | Metal4 |
| 10.5 to 11.5 | switch PMOS, gate contacted below it | |
| 12.7 to 13.7 | three sources joined, lifted to the top plate | Metal1 to TopMetal1 |
| 14.4 to 25.6 | bottom plates, one vss sheet across the array | Metal5 |
| 15.0 to 25.0 | cap_cmim, top plate is the cell node | TopMetal1 |
| 8.5 to 27 | ng and pg lines, up to the top edge | Metal3 |

The drains of both switches reach the bus on Metal2 straps, the sources are joined on Metal1 above the NMOS, and the cell node rises through a via stack beside the capacitor to its TopMetal1 top plate. The bottom plates are joined into one Metal5 sheet, tied to the vss rail once in every column. In the dummy columns the NMOS gate is tied to the vss rail on Metal1 and the PMOS gate to the vdd rail through one Via3, and their capacitors are tied to their own switches as in a sampling cell.

## Ports

| Port | Layer | Place |
|---|---|---|
| bus | TopMetal2 | left end of the bus strip, where the input buffer joins it |
| ng0 to ng15 | Metal3 | top edge, left line of each column |
| pg0 to pg15 | Metal3 | top edge, right line of each column |
| cell0 to cell15 | TopMetal1 | top plate of the cell's capacitor |
| vdd | Metal4 | left end of the vdd rail |
| vss | Metal1 | left end of the vss rail |

## Bus resistance

The bus is a 6 um TopMetal2 strip, 234 um long. TopMetal2 is 15 mohm per square at the high-resistance corner of the kit's Magic extraction rules (ihp-sg13g2-extract.tech, metal7), which gives 0.585 ohm from end to end. With the four tracking capacitors lumped at the far end, 600 fF, and about 20 fF of the strip's own capacitance, R times C is 0.36 ps, well under the 1 ps that a capacitance-only extraction can leave out. The layout script prints these figures each time it runs.

## Building and checking

You build the layout with

    $PYTHON_EXE layout/sca_array.py

which writes build/layout/sca_array.gds and the picture above, and prints the pitch and the bus figures. The GDS is never committed, and it must exist before `signoff run signoff/sca_array.toml`, which fails when it is missing.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck, one thread |
| lvs | 54 devices and 51 ports match |
| pex | 271.3 fF of wiring capacitance, no resistors |
| faults | the capacitor of cell 5 drawn 10 um by 9 um is caught by lvs (area 100 in the schematic, 90 in the layout) |

The schematic lost its 60 fF bus wire estimate when the layout was drawn. Its junction areas and perimeters already agreed with the drawn devices, so they were kept.

## Tracking bench

The tracking bench (scripts/tracking_bench.py, a command bench) simulates the input buffer and the extracted array in one deck at the corner. For each pin level (0.75, 0.9 and 1.05 V, the bottom, middle and top of the span) it first takes the buffer's output admittance at 100 MHz, with the buffer biased from bias_gen as in the bandwidth bench. The real part gives the source resistance and the imaginary part the source capacitance. A voltage source that carries the buffer's output level then drives the left end of the bus through that resistance, with that capacitance on the bus. Cells 12 to 15, the farthest from the buffer, track with their NMOS gates at 1.2 x vdd and PMOS gates at 0. The other cells hold. Every cell carries 5 fF for its comparator input. The figure tracking.bw_mhz is the lowest of the three -3 dB frequencies from the source to cell 15. The bus node itself is never the reference, since the bus capacitance would divide out.

You run it while working with

    signoff sim signoff/sca_array.toml tracking --corner slow

| Figure | slow -40 C | slow 85 C | tt -40 C | tt 85 C | fast -40 C | fast 85 C |
|---|---|---|---|---|---|---|
| bw_mhz (signed off at slow) | 2274 | 1802 | 3230 | 2586 | 4147 | 3320 |
| bw_bottom_mhz | 3131 | 2526 | 3625 | 2998 | 4239 | 3511 |
| bw_middle_mhz | 2895 | 2295 | 3559 | 2879 | 4280 | 3469 |
| bw_top_mhz | 2274 | 1802 | 3230 | 2586 | 4147 | 3320 |
| source_r_top_ohm | 26.5 | 31.3 | 25.8 | 30.2 | 24.5 | 28.6 |
| source_c_top_ff | 199 | 273 | 204 | 265 | 187 | 248 |
| group delay, cells 12 and 15, top (ps) | 75.5 | 96.3 | 53.6 | 67.6 | 41.6 | 52.6 |
| group delay, cells 13 and 14, top (ps) | 75.4 | 96.1 | 53.5 | 67.5 | 41.5 | 52.5 |
| bus_cap_ff, every cell holding | 197 | 195 | 195 | 194 | 193 | 192 |
| CPU time (s) | 4.6 | 1.6 | 1.8 | 1.5 | 1.6 | 1.6 |

The table is from an earlier run of the bench at each corner; the clean-clone CI run of commit 95eb006 gave bw_mhz 2231 MHz at slow and -40 C and 1773 MHz at 85 C, and the bench was not run again at tt and fast. The limit is 800 MHz at slow, at both temperatures. The top of the span is the lowest at every corner, since the switch NMOS has the least overdrive there. The four tracking cells differ in group delay by 0.16 ps at most, and only the cells at the ends of the group, whose neighbours hold, differ from the two in the middle. The group delay is taken at 100 MHz.

The extracted wiring on the bus is 97.4 fF (bus_wire_ff), against the schematic's estimate of 60 fF (bus_wire_estimate_ff). About 20 fF of it is the TopMetal2 strip, by the layout script's estimate, and the rest lies in the drain straps and landing stacks of the 18 columns and their coupling to the cells and gate lines. With the junctions of the 36 switches, the bus carries about 195 fF while every cell holds.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| lvs refused the schematic: "the schematic holds ideal elements, which can't be drawn: XCw_bus". | The 60 fF cparasitic wire estimate stayed in the schematic. | XCw_bus was removed, and the wire now comes from the extraction. |
| A plain deck that took bias_gen.sp and input_buffer.sp through the configuration's include list stopped with "mal formed B source instance: bias generator". | The title line of bias_gen.sp was read as an element once the file was included. | The bench is a command bench that drops the title line of each block it reads. |
| At tt and 85 C the operating point failed gmin and source stepping and fell back to a transient one. | With 1 Tohm shunts the held cell nodes were left to leakage alone. | The shunt is 10 Gohm, each held cell is kept near 0.30 V through 1 Gohm, and the bench now fails on a transient operating point. |

## Open items

The channel configuration still simulates the schematic of sca_array, now without any bus wire load, until it names this layout for the cell. The extraction gives capacitance only, so the bus resistance is covered by the estimate above and not by the bench. Each cell couples 1.15 fF to the bus in the extraction. While a cell holds, that passes 0.7% of any later bus step onto its 155 fF, the same in every cell.
