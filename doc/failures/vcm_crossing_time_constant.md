# vcm time constant at a crossing

At the crossing of fast devices with high resistors and capacitors (ff, 85 C, 1.71 V, ff_rc_high in benches/crossings.toml) the vcm time constant into both arrays was 40.2 ns (schematic, vcm_tracking bench, `make crossings`), against its 40 ns target. Every corner of the specification met it, with 37.8 ns at ss_cold.

## Cause

The time constant is set mostly by the res_high_po divider and the two arrays, and both are at their high corner here. The capacitors are about 25 % above typical, and the poly resistance rises with temperature, so 85 C is worse than -40 C although the switches are fast. ss_cold gains on the resistors by being cold and loses on the switches.

## Fix

Both divider resistors are 12.5 um long instead of 13 um. In the same bench the time constant is 38.9 ns at ff_rc_high and 36.6 ns at ss_cold, and the divider draws 160 uA while on at tt instead of 155 uA. The power bench at tt (schematic, `signoff sim signoff/brasar.toml power --corner tt`) reads 38.2 uA instead of 37.6 uA.

The crossing cannot be a row of signoff/brasar.toml, because a row's `at` sets neither res nor cap, so it stays in `make crossings`.
