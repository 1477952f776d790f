# Buffer leakage at ff_hot

The first cut of sar_buffers drew 1.57 uA (schematic, clock_gate bench at ff_hot) from vdd in power-down at ff_hot with the clock running, against the 1 uA limit of the power-down row (which is judged at tt and 85 C, but the design should not depend on that).

## Cause

The pfet_01v8 model leaks about 44 nA per um at L = 0.15 um in the ff corner at 85 C, against 0.12 nA per um at L = 0.2 um. Every buffer pfet with its input high leaks with 1.8 V across it.

## Fix

Every pfet of sar_buffers is 0.2 um long. Power-down current in the same bench fell to 7.5 nA at ff_hot, for about 25 % less drive, and every edge still meets its target in the clock_gate bench.
