# DAC array sheets coupled to the top plate out of proportion

The first drawing with one met3 sheet a run gave a midscale error from coupling of -0.014 LSB (`python -m brasar.array_coupling` on the netlist of `signoff run signoff/sar_dac_array.toml --only drc,lvs,pex`), but only by chance. We extracted the same drawing with the bars left out, so that every column was a net of its own. Every inner whole column held 20.827 fF to top, the two edge columns 0.234 fF less, each run boundary in the shared columns cost about 0.15 fF, and the dummy's line, which ran the whole column in an outer lane, gained about 0.45 fF. The losses and gains happened to cancel.

Breaking ten bit-9 sheets once, to match the ten boundaries of the shared columns, left the lines' gain and gave -0.21 LSB. Met2 eaves on vss beside the sheets took off less than a third of that gain and added about 8 fF to vss on every column that had them. A later draft balanced the boundaries and lines but left a nominal midscale figure of +0.018 LSB in the dac_mismatch bench, and dac_midscale_dnl missed at ff_hot with +0.254 LSB over 30 seeds (`signoff sim signoff/sar_dac_array.toml dac_mismatch --corner ff_hot --samples 30`).

## Cause

Magic's extraction is local, so whatever differs from a plain column shows up in full. A run boundary takes away the met3 under the fringe of the top strips. A met1 line under a sheet fringes up to the top grid over the column gaps, even from the middle of its sheet. The row strips stopped at the first spine beside the edge columns, where inner columns see a strip across the whole gap. The bit-9 copies at first had their ties on the side next to the shared columns, so a shared column had a vss tie on both sides and its copy on one. The spines ran on over the ring, closer to the bars of the low bits.

## Fix

- The strips reach over the ring's edge, and the patches over the side dummies are narrower for it. An edge column now holds the coupling of an inner one to 0.01 fF.
- The bit-9 column beside each shared column breaks its sheet at the same rows and draws the same lines, so bit 9 carries the boundaries and lines that the rest carries.
- A shared column and its copy keep their ties on the sides away from each other, which brought each pair to within 0.012 fF.
- The spines stop at the capm of the north and south dummies, which moved the error by 0.005 LSB and took 26 fF off top's load to vss.

The full run now gives -0.013 LSB from coupling, +0.002 to +0.003 LSB for the nominal midscale figure at the three corners, and dac_midscale_dnl at +0.234 LSB at ff_hot (the DAC array layout note).
