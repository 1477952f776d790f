# Poly notch under the widest buffer pfets

The first drawn sar_buffers failed the poly spacing rule in both KLayout and Magic (poly.2, 0.21 um) at two places, under the pfets of top_en_drive and clk_drive (`signoff run signoff/sar_buffers.toml --only drc,lvs,pex`).

## Cause

Each gate line of the row is 0.15 um wide over the nfet and widens to 0.2 um for the pfet, starting 0.13 um below the pfet's diffusion. Those two pfets are 3 um wide, the widest in the row, so the step came 0.1 um above the poly pad of the gate contact. The pad reaches to the left of its line, and the step and the pad left a notch narrower than 0.21 um in the same poly shape.

## Fix

The wide part of every line now starts at the centre of its contact pad, so no step lies outside the pad. Both checks then passed on the whole cell.
