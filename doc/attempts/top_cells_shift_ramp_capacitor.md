# top_cells_shift, third attempt: the ramp capacitor doubled

With the matched comparator pair kept, the ramp capacitor was doubled to 3.74 pF at 2 uA, which halves the ramp step that each flipping comparator's gate charge (about 1.5 fC) makes.

| Run | Figure | 1.87 pF at 1 uA | 3.74 pF at 2 uA |
|---|---|---|---|
| ramp bench, slow | eight-bit slope change with the cells crossed | 3.69 % | 1.83 % |
| ramp bench, slow | top cell of a half-and-half copy, early by | 4.96 counts | 2.38 counts |
| placement bench, tt | top_shift_lsb (limit 1) | 2 LSB | 4 LSB |
| linearity bench, slow | inl_lsb (limit 3) | 2.13 LSB | 2.95 LSB |

Outcome: not used. The channel's top-cell shift did not fall, and the locked linearity row kept 0.05 LSB of margin at slow, where run-to-run changes of the solver move single codes.
