# DAC array bottom plates loaded by their buses

The checkerboard sar_dac_array passed its own sign-off, but its bottom-plate wiring was too heavy for the blocks that drive it. The block benches of the converter, which simulate the extracted array, read 10.73 ns for the input tracking time constant against 10 ns and 5.02 ns for the MSB plate time constant against 4 ns at ss_cold (make crossings on commit 6b4799c).

The extracted netlist of the checkerboard's own sign-off run held, per bit, this capacitance from the bit's net to vss and to the other bits' nets (top aside):

| bit | units | to vss (fF) | to other bits (fF) | per unit (fF) |
|---|---|---|---|---|
| b9 | 512 | 754.9 | 654.1 | 2.75 |
| b8 | 256 | 372.6 | 342.9 | 2.80 |
| b7 | 128 | 192.0 | 411.1 | 4.71 |
| b6 | 64 | 132.4 | 149.7 | 4.41 |
| b5 | 32 | 70.6 | 185.7 | 8.01 |
| b4 | 16 | 54.2 | 73.6 | 7.99 |
| b3 | 8 | 33.9 | 42.9 | 9.61 |
| b2 | 4 | 19.3 | 43.3 | 15.64 |
| b1 | 2 | 15.2 | 39.4 | 27.29 |
| b0 | 1 | 13.1 | 26.8 | 39.90 |
| bd | 1 | 19.5 | 16.3 | 35.74 |

A unit is 5.45 fF at tt, so bits 9 and 8 carried half a unit each.

## Cause

Every column held units of two to six bits, and each bit had a met1 bus in every column it appeared in, from its northernmost unit down to its bar, under a met2 shield grid on vss. Bit 9 ran such a bus the full height of all 32 columns and bit 8 of 16 columns. Each bus faced the shield above it and the buses 0.35 um away beside it over its whole length. The tracking loop runs through the fixed 1 kohm source of each input, so no sampler could have made up for the array's load.

## Fix

The array was redrawn (see the DAC array layout note). Bits 9 to 6 take whole columns, and each run of one bit in a column is one met3 sheet that runs straight down to its bar, so these bits have no bus under the plates. Only the two shared columns, which hold bits 5 to 1, bit 0 and the dummy, carry lines under their sheets. From the extracted netlist of the new drawing's full sign-off run:

| bit | b9 | b8 | b7 | b6 | b5 | b4 | b3 | b2 | b1 | b0 | bd |
|---|---|---|---|---|---|---|---|---|---|---|---|
| per unit (fF) | 0.40 | 0.34 | 0.41 | 0.73 | 1.29 | 2.18 | 3.90 | 6.88 | 14.04 | 3.17 | 17.72 |

The extracted wiring fell from 3482.9 to 1192.4 fF and the cell from 13537 to 12353 um². With the new array as their load, the same benches at ss_cold read 3.46 ns for the MSB plate and 9.39 ns for tracking (`signoff sim signoff/brasar.toml dac_settling --corner ss_cold`, and the same for sampler_tracking).
