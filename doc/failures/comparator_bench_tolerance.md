# Offset bench moved with the time step

Two mismatch samples of the comparator_offset bench gave a fine pass that did not start below the coarse pass's flip, and thresholds moved by up to 1 mV with the time step.

## Cause

No reltol is set for the project, so ngspice's 1e-3 applied, which is coarse against a 0.1 mV ramp step. A pulse whose width equalled its delay also put two breakpoints on one instant and stopped some runs with "timestep too small".

## Fix

The comparator's offset and speed benches set reltol = 1e-5, where the threshold agrees within 1 uV with runs at 1e-6 and at a 20 ps step (comparator_offset deck at tt, schematic). The clock pulse has a 37.5 ns delay and a 37.46 ns width.
