# DAC array lines crossed when spread out

When the lines under the shared columns were first spread to use the sheet's width, LVS reported b1 shorted to b2, b3, b4, b5 and bd, Magic 56 met1 spacing errors and KLayout 16 more with 40 met1 holes (`signoff run signoff/sar_dac_array.toml --only drc,lvs,pex`).

## Cause

The lines were placed from the middle outwards, east before west, afresh for each count of lines. A line added to an even count then moved lines that were already there to the other side of the middle, where they crossed others in met1.

## Fix

The order of the lines no longer depends on their count. The longest line is in the middle, the next ones alternate west and east, and a line added goes to an end, so the others only close up towards the middle before its via. The layout script places them this way in spread().
