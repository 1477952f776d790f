# Convert bench over its CPU ceiling

In the first whole CI run the convert bench took up to 215 s of CPU a run (ss_cold, with every corner running at once), against its ceiling of 3 CPU minutes.

## Cause

ngspice cuts the truncation-error tolerance trtol from 7 to 1 for the whole circuit once it holds XSPICE devices, and the controller's d_cosim instance and its bridges are XSPICE devices. The analog core then took about seven times more care over its local error than an analog-only run.

## Fix

signoff/brasar.toml sets `xtrtol=7` for every run, and the converter's benches use a 2 ns print step with a 10 ns largest step. Restoring trtol alone was not enough, because the codes then depend on reltol (schematic, convert bench at ss_cold, each run alone or two at a time):

| trtol | reltol | code at -30 % | code at +30 % | CPU a run (s) |
|---|---|---|---|---|
| 1 | 1e-3 | 358 | 665 | about 160 |
| 7 | 1e-3 | 360 | 663 | 83 |
| 3 | 1e-3 | 357 | 666 | 104 |
| 7 | 3e-4 | 358 | 665 | 149 |
| 7 | 1e-4 | 358 | 665 | 161 |

The converter's benches therefore ran at trtol 7 and reltol 3e-4, and the agreement bench, which resolves the midscale edge to about 0.1 LSB, at reltol 1e-4. Since the comparator was drawn every converter bench runs at 1e-4 (see the note on the first conversion at the simulator's tolerance). There the edge read +0.119 LSB at tt, the same as at trtol 1 and reltol 1e-3, with the same decision in each of the six iterations. The whole CI runs the benches on six cores to keep the runs from slowing each other.
