# vcm time constant over its limit on the drawn arrays

Once vcm_tracking loaded the top plates with both drawn arrays, the samplers and drivers that hold their bottom plates, and the comparator, the schematic of sar_vcm with its resistors at 1.41 x 18.07 um gave a vcm time constant of 42.33 ns at ff_rc_high and 39.75 ns at ss_cold, against 40 ns. The same schematic into two lumps of cap_mim_m3_1 had given 38.77 and 36.67 ns (`signoff sim benches/crossings.toml vcm_tracking --corner tt,ss_cold,ff_hot,ff_rc_high`, schematic of sar_vcm with its 20 fF wire estimate, the other leaves extracted, commit 8e715f8).

## Cause

The lumps tied the bottom plates straight to ground. While the converter tracks, they are held through the samplers from the inputs' 1 kohm sources, so that resistance is in series with the arrays for the charge that the divider brings to the top plates. The drawn arrays' own top-plate wiring and the comparator's inputs add to the load. At tt the time constant rose from 26.8 to 29.7 ns.

## Fix

Both resistors are 16.9 um long. In the same bench the schematic gives 39.78 ns at ff_rc_high and 37.37 ns at ss_cold, and the divider draws 170.3 uA while it is on at tt instead of 160.5 uA, or about 19.7 uA over a conversion instead of 18.5 uA (1.5 clocks of 13).

The resistors and the divider's switches are in series, so each buys about the same time for the same current. In trial runs on the drawn arrays without the comparator, switches of twice the width gained 0.9 ns at ff_rc_high for 2 % more current, and resistors of 16.5 um gained 3.4 ns for 8.5 % more. The switches were left as they were, since wider ones would also load the buffers and put more charge onto vcm. Wider top switches gained 0.1 ns and a wider short lost 0.3 ns, so neither was changed.
