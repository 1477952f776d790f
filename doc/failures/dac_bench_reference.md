# Sampler bench error from driver leakage

The first run of the sampler_tracking bench at ff_hot (schematic) showed a fixed error of 0.12 LSB.

## Cause

The bench tied the drivers' reference port to vdd. With their gates at vdd, the off pfets then had no gate overdrive to hold them off and leaked about 360 nA into the low input through its 1 kohm source.

## Fix

The bench feeds the drivers from vref through 10 ohm, as the core does, so each off pfet has its gate 0.21 to 0.39 V above its source. The driver's source and n-well must stay on vref and never on vdd.
