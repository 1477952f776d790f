# Convert bench over its CPU ceiling

In the first whole CI run the convert bench took up to 215 s of CPU a run (ss_cold, with every corner running at once), against its ceiling of 3 CPU minutes.

## Cause

ngspice cuts the truncation-error tolerance trtol from 7 to 1 for the whole circuit once it holds XSPICE devices, and the controller's d_cosim instance and its bridges are XSPICE devices. The analog core then took about seven times more care over its local error than the rest of the project's runs.

## Fix

signoff/brasar.toml sets `xtrtol=7` for every run, and the benches use a 2 ns print step, which also caps the time step in quiet stretches. One convert run at ss_cold and +90 % fell from 157 s to 83 s of CPU with the same first and steady-state codes, and the power bench at tt moved from 37.575 to 37.563 uA (schematic, `signoff sim` of each bench alone).

The transistor servo resolves the midscale edge to about 0.1 LSB, where the default reltol of 1e-3 is too coarse: at xtrtol 7 and reltol 1e-3 the edge read -0.078 LSB, at trtol 1 and reltol 1e-3 it read +0.119 LSB. The agreement bench therefore runs at reltol 1e-4, where xtrtol 7 gives +0.119 LSB with the same decision in each of the six iterations (agreement bench at tt).
