# top_cells_shift, first attempt: a ramp buffer

A unity-gain two-stage Miller buffer was placed between the ramp capacitor and the 16 comparators, so that a flipping comparator no longer changes the load on the capacitor. It had a PMOS pair with a 1:4 input to feedback device ratio, a 40 uA NMOS output stage, rppd and cap_cmim compensation and its bias from icmp. The ramp capacitor was raised to 1.94 pF and then 2.1 pF to keep the eight-bit slope.

| Run | Figure | Without the buffer | With the buffer |
|---|---|---|---|
| ramp bench, tt, slow, fast | eight-bit slope change with the cells crossed | 5.05, 3.69, 6.67 % | 0.04, 0.49, 0.09 % |
| ramp bench, tt, slow, fast | top cell of a half-and-half copy, early by | 8.1, 5.0, 10.7 counts | 0.9, 0.4, 1.4 counts |
| phase margin, buffer alone, every corner | | | 75 to 84 degrees |
| linearity bench, slow | inl_lsb (limit 3) | 1.94 LSB | 3.04 LSB |

Outcome: not used. Every comparator flip kicks icmp, which sets the buffer's output load, and at slow its offset recovered over about 300 ns, so the conversion bowed by up to 1.3 codes across the record and the locked linearity row failed at slow. A bias line of its own for the buffer made the channel's operating point fail at slow. The notes on the conversion analog give the whole account.
