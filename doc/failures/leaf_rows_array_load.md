# Sampler and driver rows met only on the array's schematic

The first configurations of sar_sampler and sar_dac_driver loaded their benches with the array's schematic, which had lost its wire-load estimates once the array was drawn. Both rows were met there: tracking 8.31 ns and MSB plate 2.98 ns at ss_cold. The converter's block benches, which simulate the extracted array, read 10.73 ns for tracking at ss_cold and 10.55 ns at ff_rc_high against 10 ns, and 5.02 ns for the MSB plate at ss_cold against 4 ns (make crossings on commit 6b4799c). The leaves' own benches gave the same misses once they were loaded with the extracted array and drivers (`signoff sim signoff/sar_sampler.toml sampler_tracking` and `signoff sim signoff/sar_dac_driver.toml dac_settling` at tt, ss_cold and ff_hot).

## Cause

The schematic left out the array's own wiring. In the first drawn array every bit reached its bar through met1 buses that ran the full height of every column under a met2 shield grid, which held 2.75 fF a unit of bits 9 and 8 to vss and to the other bits, half a unit capacitor. The tracking loop runs through the fixed 1 kohm source of each input, and at ss_cold one side then held about 9 pF, so the source alone took about 9 ns of the 10. No size of the samplers could have met the row.

## Fix

The sampler's and the drivers' own benches are loaded with the extracted array and drivers (make extracted), as the converter's are.
The array was redrawn with the big bits in whole columns, each run of one bit a single met3 sheet with no bus under it, which cut bits 9 and 8 from 2.75 to 0.40 and 0.34 fF a unit (see the note "DAC array bottom plates loaded by their buses"). On that array the leaves' own configurations end on SIGNOFF PASS with tracking at 9.39 ns and the MSB plate at 3.46 ns at ss_cold, their worst corner (`signoff run signoff/sar_sampler.toml` and `signoff run signoff/sar_dac_driver.toml`).
