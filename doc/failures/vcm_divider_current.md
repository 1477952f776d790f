# Common-mode divider above its current budget

The divider of sar_vcm draws 155 uA while it is on at tt (schematic, vcm_tracking bench), against about 100 uA in the current budget.

## Cause

The time constant into both arrays must stay under 40 ns at ss_cold, where the resistors are at their high corner, the capacitors at theirs and the switches are slow. With resistors of 14 um the time constant was 40.6 ns at ss_cold.

## Fix

The resistors are 13 um long and tau is 37.8 ns at ss_cold in the same bench. The divider is on for 1.5 clocks of 13, so it costs about 18 uA on average instead of 12. The whole converter draws 37.6 uA at tt in the power bench (schematic), well under the specification's 150 uA.

The crossings later shortened the resistors to 12.5 um (see the note on the vcm time constant at the crossings), and the divider now draws 160 uA while on at tt.
