# vcm layout's first DRC

The first drawn sar_vcm passed LVS apart from the resistors' length, but KLayout reported 36 mcons longer than 0.17 um (ct.1_b) with 18 mcon spacing errors (ct.2) in the resistors' heads, and both KLayout and Magic reported met1 narrower than 0.14 um (m1.1, met1.1) at the four ends of the substrate taps' straps (`signoff run signoff/sar_vcm.toml --only drc,lvs,pex`).

## Cause

The met1 of each resistor head ran from 0.035 um inside the body's end to 0.03 um inside the head's outer end, so the centre of its mcon array fell halfway between two points of the 5 nm grid, and every cut was rounded to 0.17 x 0.175 um. The met1 bars that join the two substrate taps at the sides ended on the straps' centre lines and reached only 0.05 um past their ends, which left a 0.05 um notch of met1 at each corner.

## Fix

Both ends of a head's met1 now sit 0.035 um inside the li, so the mcon centres fall on the grid. The side bars run over the whole height of both straps and cover their ends.
