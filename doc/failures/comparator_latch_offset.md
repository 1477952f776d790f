# Comparator offset above its budget

The first cut of sar_comparator had an offset sigma of 1.61 mV over 30 samples at tt (schematic, comparator_offset bench), against the 1.5 mV of the converter's error budget.

## Cause

The cross-coupled latch devices were 2 um by 0.15 um, and their threshold mismatch added about 0.9 mV to the 1.2 mV of the input pair.

## Fix

The latch devices are 3 um by 0.4 um. Sigma fell to 1.40 mV in the same bench, and the 1 mV decision at ss_cold and 0.70 V common mode grew by about 0.9 ns to 9.4 ns (comparator_speed bench), well inside 20 ns.
