# Logic bench waits missed frames

The first run of the self-checking bench (on a stand-in of the model with ideal parameters) passed with no failure, but it counted 2187 conversions where the stimulus asks for 1088, in 2.21 ms of simulated time against 1.12 ms now.

## Cause

The stimulus waited for a clock of the frame by reading the reference frame counter at the rising edge, in the same time step as the reference process that updates it. Icarus ran the two in a different order from one edge to the next, so a wait for clock 12 sometimes read clock 11 and let the whole next frame pass. The checks themselves follow the reference, so they stayed right, but the stimulus no longer fell where it was meant to (a power-down or reset in clock k could land a frame later than planned).

## Fix

The waits read the counter 0.5 ns after the edge, and pd and rst_n are changed from there. The bench now asks for 1088 conversions and runs 1091, the extra three being the frames that reach their valid in clock 12 just as pd or reset arrives.
