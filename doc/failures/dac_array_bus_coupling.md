# DAC array buses coupled to the top plate

The first drawn sar_dac_array ran every bit's bus in met2 under the met3 plates, with no met3 over the gaps between rows of plates. In its extracted netlist (`signoff run signoff/sar_dac_array.toml --only drc,lvs,pex`, 32 x 32 units at a 3.25 um pitch) top coupled 0.55 fF a unit to bits 9 and 8 but 0.65 fF to bit 4 and 0.85 fF to bit 0. The coupling alone gave a midscale error of -0.88 LSB, computed from the netlist with the unit of the schematic at tt.

The same netlist held a node untied_substrate, with 137 fF from bit 9 and 172 fF from the other bits and the dummy together. signoff ties that node to ground, and the dac_mismatch bench reads any capacitance from a bottom plate to ground as part of that bit, so it would have read about -5.9 LSB more at midscale (again from the netlist, not from a bench run).

## Cause

A bus crossing a row gap sees the met4 grid with no met3 between, about 20 aF a crossing by a fit to the netlist. A bus runs from its bit's northernmost unit in the column to the south edge, so the number of crossings follows the bit's columns and not its units. The low bits, with one long bus for a few units, gained the most.

The cell had no substrate tap, so Magic kept the substrate as a node of its own instead of vss.

## Fix

The buses are now met1, and a met2 grid on vss covers every gap between plates, so a bus is under met3 or met2 along its whole length. Strips over the row gaps alone left 0.54 to 0.62 fF a unit, most on the outer buses of a column, which top still reached through the gaps between columns, so the grid covers those too. The grid steps back beside the plate contacts in the tabs, and the tab reaches 1.30 um below the unit's centre so that it overlaps the grid, which set the row pitch at 3.4 um. The columns, with up to six buses at a 0.35 um pitch under a 2.2 um plate, are 3.2 um apart. A p-tap ring under the dummy ring ties the substrate to vss through the grid's via1s. Top now couples 0.534 to 0.542 fF a unit to every bit, and the midscale error from coupling is +0.006 LSB.
