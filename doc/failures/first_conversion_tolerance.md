# First conversion one code off at the simulator's tolerance

With the comparator extracted from its layout, CI's run of the convert bench read a first code of 50 against a steady 51 at ss_cold and -90 % of full scale (first_conversion -1, at the edge of its ±1 LSB). The same bench with the schematic comparator read 51 and 51.

## Cause

The converter's benches ran at reltol 3e-4, which holds a node to about 0.45 mV at 1.5 V, or 0.15 LSB. At -90 % the input sits at 51.2 LSB on the ideal scale, 0.2 LSB above the edge of code 51, so a step-control difference between the first and the later conversions was enough to move the code. We ruled out the circuit in three runs at ss_cold (`signoff sim` on the extracted comparator):

- the offset deck at 0.70, 0.72 and 0.75 V of common mode read -0.0502, -0.0503 and -0.0504 mV, so the lower common mode of the first sample after sleep does not move the threshold;
- the convert bench at inputs of 53.2, 55.2 and 57.2 LSB read first and steady codes of 52 and 52, 55 and 55, and 57 and 56, so the first code differed in both directions;
- the convert bench at reltol 1e-4 read 51 and 51 at -90 % and 57 and 57 at 57.2 LSB, so every code was the ideal one and the first equalled the steady.

## Fix

benches/fixture.spice sets reltol to 1e-4 for every converter bench, which the agreement bench already used. A convert run took about 115 s of ngspice time at ss_cold against 67 to 96 s before.
