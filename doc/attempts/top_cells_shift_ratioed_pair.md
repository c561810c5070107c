# top_cells_shift, second attempt: a 16 to 1 ratioed comparator pair

The comparator's ramp device was made 16 times the cell device (cell device 3.4 um by 0.6 um, ramp device 32 um by 0.35 um, 16 diode fingers against one mirror finger, gain device 1.6 um), so that it keeps almost its whole share of the tail after a flip and its gate charge hardly moves. The ramp capacitor was doubled to 3.74 pF at 2 uA to keep the slope with the larger ramp device.

| Run | Figure | Matched pair | Ratioed pair |
|---|---|---|---|
| ramp bench, tt, slow, fast | eight-bit slope change with the cells crossed | 5.05, 3.69, 6.67 % | 0.37, 0.26, 0.44 % |
| ramp bench, tt, slow, fast | top cell of a half-and-half copy, early by | 8.1, 5.0, 10.7 counts | -0.16, 0.00, -0.37 counts |
| comparator_op, tt, slow, fast | delay spread | | 1.13, 1.85, 0.87 ns |
| placement bench, tt | top_shift_lsb (limit 1) | 2 LSB | 1 LSB |
| linearity bench, slow | inl_lsb (limit 3) | 2.13 LSB | 3.63 LSB (3.90 LSB with three lock cycles before arm) |

Outcome: not used. At slow the top cells of the ramp record took 18 counts a step against 16 to 17 below them, and comparator_op's delays (4.2 ns at the bottom, 6.0 ns at the top) point to a trip point that moves with the level, so the locked linearity row failed at slow.
