# DAC array layout

![sar_dac_array layout](sar_dac_array_layout.png)

One side of the capacitor DAC is 32 x 32 units of cap_mim_m3_1, each 1.5 x 1.5 um, inside one ring of 132 dummy units whose plates are both on vss. The units sit at a pitch of 3.0 um across and 3.25 um down, and the array with its ring is 102.3 x 110.55 um. With the bars and exits on the south side the cell is 102.3 x 120.75 um (12353 um², signoff's sar_dac_array.area_um2). `make layout-sar_dac_array` writes build/layout/sar_dac_array.gds, and `$PYTHON_EXE layout/plot_dac_array.py build/layout/sar_dac_array.gds doc/sar_dac_array_layout.png` redraws the picture above, which colours each unit by its bit from the placement of the layout script and shows met3, met2 and met1 beneath.

## Placement

Bits 9 to 6 take whole columns. The west half of the columns is mirrored onto the east half, so every bit is made of pairs of units (i, j) and (31 - i, 31 - j) and its centroid is the array's centre. The columns come in adjacent pairs of one bit, so most sheets have a sheet of their own bit beside them:

| columns | bit |
|---|---|
| 0, 1, 6, 7, 10, 11, 12, 13 and 18, 19, 20, 21, 24, 25, 30, 31 | b9 |
| 2, 3, 14, 15 and 16, 17, 28, 29 | b8 |
| 4, 5 and 26, 27 | b7 |
| 8 and 23 | b6 |
| 9 and 22 | b5 to b1, b0 and the dummy, in runs |

The pairs are chosen so that bits 9 and 8 have the same mean squared distance from the centre as all columns together (85.25 columns²), so a bowl-shaped gradient across the columns scales them alike. Every whole column spans every row, so gradients down the array do the same.

Bits 5 to 1, bit 0 and the dummy share columns 9 and 22 in runs of one bit, column 22 being the point image of column 9:

| column 9, from the south | rows | column 22, from the south | rows |
|---|---|---|---|
| b1 | 0 | b0 | 0 |
| b4 | 1 to 8 | b5 | 1 to 16 |
| b3 | 9 to 12 | b2 | 17 to 18 |
| b2 | 13 to 14 | b3 | 19 to 22 |
| b5 | 15 to 30 | b4 | 23 to 30 |
| bd | 31 | b1 | 31 |

Bit 0 sits at the south end of column 22, where its sheet leaves with no line under other sheets, and the dummy at the north end of column 9. The order of the runs keeps the longest lines few. The layout script checks every count and the point symmetry.

## Wiring

Every run of one bit in a column is one met3 sheet, 1.78 um wide (the capm and 0.14 um on each side), which ends 0.41 um past the capm at both ends. Within a run the units share the sheet, so only the capm spacing applies between them. Between two runs in a column the ends are 0.93 um apart, which keeps each capm 1.34 um from the other sheet (capm.11). A sheet is taken down at its south end through via2 0.14 um from the capm, which Magic needs for capm.8.

- A whole column is one run. It leaves through three via2 and via1 onto a 0.3 um met1 riser, which runs under the ring to its bar.
- In a shared column each run has a met1 line of its own, and the lines of the upper runs pass under the lower sheets. The longest lines run in the middle, and the lines spread to at most 0.6 um apart within 0.75 um of the column's centre. Just above each run's via the lines passing it step aside for its line. Below the array they fan out to 0.5 um apart.
- Columns 10 and 21 are bit-9 copies of the shared columns beside them. Each breaks its sheet at the same rows and draws the same lines, which join below the array onto one riser (see Coupling from top to the bits).
- Met2 on vss shields every line where it is not under a sheet: a strip across the gap between the end rows and the ring on each side, tied to the ring by via2 and to the tap by via1, a patch over each run boundary clear of the next run's via, and a tie in a column gap from the patches to the nearer strip. A shared column and its copy keep their ties on the sides away from each other.
- The bars are met2, 0.3 um wide at a 1.0 um pitch below the ring, b1 nearest the array and b9 furthest. Bit 0 and the dummy, each one line, leave straight down. The other bits leave their bars in met1 one every column gap, east of bit 0, so the exits run in bit order from west to east.

The top plates are joined by via3 to met4 strips over the rows, and the strips by met4 spines in every column gap, so every unit has the same met4 about it. The strips reach over the edge of the side ring, and the patches over the side dummies are kept narrow for it. The spines stop at the capm of the north and south dummies. A p-tap ring under the ring's sides and below the bars ties the substrate to vss, with met1 on its west and east sides.

| port | layer | place, from the cell's south-west corner |
|---|---|---|
| top | met4 | the grid, labelled at the north end of the middle spine (51.15, 118.15 um) |
| bd, b0 | met1 | exits on the south edge at x = 31.90 and 69.40 um |
| b1 to b9 | met1 | exits on the south edge from x = 75.15 um, one every 3.0 um |
| vss | met3 | the ring, labelled at its south-west corner |

## Coupling from top to the bits

Wiring coupling between top and a bit adds to that bit's weight. We measure it with `python -m brasar.array_coupling NETLIST`, which sums the capacitors between top and each bit (the MIM units aside) and gives the midscale error that this coupling alone makes, (p9 - p8 - ... - p0 - pd) over the unit, where the unit is the side's total over 1024 with 5.445 fF for each MIM unit. Every figure below is from the extracted netlist of the full run described under Sign-off.

| bit | units | coupling (fF) | per unit (fF) |
|---|---|---|---|
| b9 | 512 | 332.67 | 0.6498 |
| b8 | 256 | 166.62 | 0.6509 |
| b7 | 128 | 83.309 | 0.6509 |
| b6 | 64 | 41.660 | 0.6509 |
| b5 | 32 | 20.753 | 0.6485 |
| b4 | 16 | 10.247 | 0.6405 |
| b3 | 8 | 5.212 | 0.6515 |
| b2 | 4 | 2.546 | 0.6366 |
| b1 | 2 | 1.163 | 0.5817 |
| b0 | 1 | 0.494 | 0.4941 |
| bd | 1 | 0.746 | 0.7456 |

The coupling gives a unit of 6.095 fF at tt and a midscale error of -0.013 LSB. The dac_mismatch bench on the same netlist with nominal devices (`signoff sim signoff/sar_dac_array.toml dac_mismatch --samples 0`, one corner a call) reads midscale_dnl_lsb = +0.0024 at tt, +0.0020 at ss_cold and +0.0029 at ff_hot, with units of 6.095, 7.440 and 4.954 fF.

While designing we also extracted drafts of the drawing with the bars left out, so that every column was a net of its own (signoff's pex on them, figures not from the full run). Every whole column held 20.83 fF to top, within 0.003 fF of the others, so the error comes only from what does not scale with the units:

- Each run boundary cost top about 0.15 fF of coupling, and a line under the sheets gained some, because Magic lets a met1 line fringe up to the top grid over the column gaps even from the middle of its sheet. The bit-9 copies carry the same boundaries and lines as the shared columns, so bit 9 loses and gains what the rest does.
- A strip stopping at the first spine cost each edge column 0.23 fF, so the strips reach over the ring's edge as they reach over the next sheet across a column gap.

Bit 0, a single unit at a column end with a boundary above it, has the least coupling a unit, and the dummy, whose line runs the whole column, the most. Their share of the midscale figure is under 0.03 LSB each.

## Bottom-plate load

Each bit's plates and wiring load its driver and its sampler. The table gives, per bit, the extracted capacitance from the bit's net to vss and to the other bits' nets (top aside), summed over the C elements of the same netlist:

| bit | units | to vss (fF) | to other bits (fF) | per unit (fF) |
|---|---|---|---|---|
| b9 | 512 | 142.1 | 65.2 | 0.40 |
| b8 | 256 | 46.4 | 41.4 | 0.34 |
| b7 | 128 | 23.8 | 29.1 | 0.41 |
| b6 | 64 | 17.9 | 28.7 | 0.73 |
| b5 | 32 | 11.3 | 29.9 | 1.29 |
| b4 | 16 | 7.7 | 27.1 | 2.18 |
| b3 | 8 | 9.8 | 21.4 | 3.90 |
| b2 | 4 | 6.1 | 21.5 | 6.88 |
| b1 | 2 | 9.5 | 18.6 | 14.04 |
| b0 | 1 | 1.3 | 1.8 | 3.17 |
| bd | 1 | 6.2 | 11.5 | 17.72 |

In the drafts without bars a whole column's sheet held about 5.6 fF to vss and 4.9 fF to each sheet of another bit beside it, so bits 9 and 8, which mostly neighbour their own bit, stay near 0.4 fF a unit. Bit 9 also carries the lines of its two copies. The low bits are loaded mostly by their lines, which run beside each other under the shared columns. Top holds 96.7 fF to vss.

With this array as the load, the block benches of the converter (`signoff sim signoff/brasar.toml dac_settling` and `sampler_tracking`, one corner a call, the array extracted from build/layout and the samplers and drivers from their merged extractions of make extracted) read:

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dac_settling.msb_tau_ns | 4 | 2.38 | 3.46 | 1.69 |
| sampler_tracking.track_tau_ns | 10 | 7.56 | 9.39 | 6.22 |

## Sign-off

`signoff run signoff/sar_dac_array.toml -v -j 2` ends on SIGNOFF PASS. DRC (KLayout and Magic), LVS and extraction pass, with 1192.4 fF of extracted wiring (sar_dac_array.wiring_fF). The row dac_midscale_dnl runs the dac_mismatch bench, both arrays from the extracted netlist, at 30 seeds at each corner:

| corner | mean (LSB) | sigma (LSB) | mean plus and minus 3 sigma (LSB) |
|---|---|---|---|
| tt | +0.019 | 0.069 | -0.189 to +0.227 |
| ss_cold | +0.018 | 0.067 | -0.183 to +0.219 |
| ff_hot | +0.020 | 0.072 | -0.195 to +0.234 |

The limit is ±0.25 LSB. Magic writes every unit as its own instance, so each unit has its own draw. The kit's model gives one unit a sigma of about 0.285 % at tt, which makes 0.064 LSB for this figure, and 30 seeds estimate a sigma with a spread of about 13 %. The draws follow the units' places and not their wiring, since two drawings with the same placement and different wiring gave the same sigmas. The means stand about 0.016 LSB above the nominal figures, which is the mean of these 30 draws.

The planted fault tests/faults/dac_array_bit0_on_dummy.patch joins the exit of bit 0 to the dummy's with a met1 strap along the south edge, and LVS catches it (the ports b0 and bd are shorted). The full run took 28 s of wall time on two cores, of which DRC took 6 s, LVS 1 s, extraction 1 s, the row's 90 runs 25 s and the fault 2 s.

## Open points

- The capacitor-only midscale DNL misses the 0.20 LSB at 3 sigma that the midscale DNL budget gives the capacitors: the recorded `make mismatch` of commit df0e5c3 reads +0.234 LSB at ff_hot (mean plus 3 sigma of 30 seeds, both arrays extracted), with a sigma of 0.069 LSB against the 0.064 LSB that the kit's unit mismatch gives 1.5 um units. The budget equals that expected 3 sigma and leaves nothing for the drawing's systematic part or for the spread of a 3 sigma estimated from 30 seeds (about 13 %). The row stays at 0.20 LSB and is listed in signoff/pending with this figure. Larger units lower the sigma as the square root of their area, but the 1 kohm source already sets most of the tracking time constant (5.6 of 9.4 ns at ss_cold with the transmission gates), so a larger unit is worth trying only with a faster switch.
- The copies in bit 9 balance the coupling from top at the midscale carry only. Top couples 0.651 fF a unit to bits 3 and 6 to 9, but 0.649 to bit 5, 0.641 to bit 4, 0.637 to bit 2, 0.582 to bit 1 and 0.494 to bit 0 (the coupling table above). Each lower major carry therefore gets about 0.6 fF too much weight on its upper side, about +0.1 LSB of DNL at codes 127, 255, 767 and 895 with nominal devices, worked out from the table and not yet measured by a servo. The next redraw of the array is to even out the low bits' coupling (for example a line under the grid for bits 0, 1 and 4); until then the servo over every code is to state the systematic carry DNL.
