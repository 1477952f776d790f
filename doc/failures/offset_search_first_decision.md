# Offset search read low from the operating point

The first cut of the comparator_offset_search deck read -0.127 mV at tt on nominal devices (extracted comparator), where the ramp bench comparator_offset brackets the threshold between -0.102 and -0.002 mV.

## Cause

Each step of the search was one transient from the operating point with a single decision. The latch and integration nodes start that decision from their DC solution, not from the state a previous decision leaves, and the comparator's threshold moved by about 0.06 mV between the two.

## Fix

Each step makes two decisions at its input and reads the second. The search then read -0.068 mV, inside the ramp bench's bracket, at 3.1 s of CPU a search against 2.3 s before.
