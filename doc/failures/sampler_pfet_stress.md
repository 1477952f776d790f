# Sampler pfets over 1.95 V while power-down is entered

The stress bench (benches/stress.sp), run on the converter with its transmission gates at tt on commit b0c5ccc, read up to 31.6 ns above 1.95 V on the sampler's pfets over its run, with a peak of 2.11 V. `make stress` on commit cbafd9c, with the same circuits, read 31.6, 8.2 and 39.0 ns at tt, ss_cold and ff_hot (peaks 2.11, 2.00 and 2.21 V), and 5.7 ns at ff, 85 C and 1.71 V (2.01 V). No nfet of the samplers went over (1.82 V at most). The run holds steady frames at +90 and -90 % of full scale, power-down entered in clocks 2 to 7, reset falling in clock 5, and the wake-ups after them. The pfets of bits 9 to 5 on side p went over (31.6 ns on bit 7, 12.9 ns on bits 9 and 8), and 5.9 ns on side n.

## Cause

While the samplers are off a pfet's gate stands at vdd. When an entry grounds the bottom plates, the top plates fall together and pull some bottom plates below vss for a few nanoseconds before their drivers hold them (entry_plate_min, -311 mV at tt in CI's run of 09c7138). A plate at -0.31 V under a gate at 1.8 V is 2.11 V from gate to drain. At ff_hot, where vdd is 1.89 V, a plate 60 mV below vss is already over the limit.

## Status

Not mended. The row entry_plate_min holds the plates above -400 mV, where a plate junction starts to conduct, but no row of the converter's configuration judges the gate stress. The bench was written for the bootstrapped switch and runs on the gates through `make stress`. The bootstrapped switch has no pfet at the input, and its nfet's gate is at vss while the plates kick, so this case does not stress it; the switch misses its own stress row for other reasons (failure note "Bootstrapped switch over the stress limit"). The figure is listed in signoff/pending as sampler_stress. Taking every plate to vref before grounding them together, as the bootstrapped switch's controller does, is one fix to try, but on the bootstrapped converter that entry read -446 and -468 mV of entry_plate_min at tt and ss_cold, so the entry's kick has to be traced first.
