# DAC array layout

![sar_dac_array layout](sar_dac_array_layout.png)

One side of the capacitor DAC is 32 x 32 units of cap_mim_m3_1, each 1.5 x 1.5 um, inside one ring of 132 dummy units whose plates are both on vss. The units sit at a pitch of 3.2 um across and 3.4 um down, and the array with its ring is 107.8 x 114.4 um. With the bus channel on the south side and the ring's margin the cell is 109.8 x 123.3 um (13537 um², signoff's sar_dac_array.area_um2). `make layout-sar_dac_array` writes build/layout/sar_dac_array.gds, and `$PYTHON_EXE layout/plot_dac_array.py build/layout/sar_dac_array.gds doc/sar_dac_array_layout.png` redraws the picture above, which colours each unit by its bit from the placement rule of the layout script.

## Placement

Every bit from 9 down to 1 is made of pairs of units (i, j) and (31 - i, 31 - j), so its centroid is the array's centre. The rule takes, in turn, half of the units still free, each time with a test that the point reflection leaves unchanged:

| bit | units | rule, among the units still free |
|---|---|---|
| b9 | 512 | i + j even (a checkerboard) |
| b8 | 256 | i mod 4 is 1 or 2 |
| b7 | 128 | j mod 4 is 1 or 2 |
| b6 | 64 | i mod 8 is 3 or 4 |
| b5 | 32 | j mod 8 is 3 or 4 |
| b4 | 16 | i mod 16 is 7 or 8 |
| b3 | 8 | columns 0 and 31 |
| b2 | 4 | (15, 0), (16, 31), (15, 8), (16, 23) |
| b1 | 2 | (15, 24), (16, 7) |
| b0 | 1 | (15, 16), next to the centre |
| bd | 1 | (16, 15), next to the centre |

A column then holds two to six bits, six only in the middle columns 15 and 16.

## Wiring

Each unit's met3 plate has a tab on its south side, where a via2 and a via1 take it down to its bit's met1 bus. A column has one bus for each bit it holds, at a 0.35 um pitch under its plates, and the buses run south under the dummy ring to met2 bars, one a bit, below the array. The exits leave the bars in met1 at the south edge, in bit order from west to east (bd, b0, b1 up to b9), one every third column gap.

The top plates are joined by via3 to met4 strips over the rows, and the strips by met4 spines in every column gap, so that every unit has the same met4 about it. A met2 grid on vss covers every gap between plates, so a bus lies under met3 or met2 along its whole length and top reaches it only through that bus's own plates. A p-tap ring under the dummy ring ties the substrate to vss.

| port | layer | place |
|---|---|---|
| top | met4 | the grid, labelled at the north end of the middle spine |
| b0 to b9, bd | met1 | exits on the south edge |
| vss | met3 | the dummy ring, labelled at its south-west corner |

## Coupling from top to the buses

Wiring coupling between top and a bit adds to that bit's weight. We measure it with `python -m brasar.array_coupling NETLIST`, which reads an extracted netlist of the array, sums the capacitors between top and each bit (the MIM units aside), and gives the midscale error that this coupling alone makes, (p9 - p8 - ... - p0 - pd) over the unit, where the unit is the side's total over 1024 with 5.445 fF for each MIM unit (the schematic's unit at tt in the dac_mismatch bench). The figures below are from the extracted netlist of the full run of signoff/sar_dac_array.toml described under Sign-off.

| bit | units | coupling (fF) | per unit (fF) |
|---|---|---|---|
| b9 | 512 | 277.27 | 0.5415 |
| b8 | 256 | 138.75 | 0.5420 |
| b7 | 128 | 69.279 | 0.5412 |
| b6 | 64 | 34.664 | 0.5416 |
| b5 | 32 | 17.293 | 0.5404 |
| b4 | 16 | 8.654 | 0.5409 |
| b3 | 8 | 4.272 | 0.5340 |
| b2 | 4 | 2.156 | 0.5390 |
| b1 | 2 | 1.085 | 0.5423 |
| b0 | 1 | 0.542 | 0.5423 |
| bd | 1 | 0.542 | 0.5423 |

The coupling gives a unit of 5.987 fF at tt and a midscale error of +0.0056 LSB. The dac_mismatch bench on the same extracted netlist with nominal devices (`signoff sim signoff/sar_dac_array.toml dac_mismatch --samples 0`, one corner a call) reads midscale_dnl_lsb = +0.0057 at tt, +0.0047 at ss_cold and +0.0071 at ff_hot, with units of 5.987, 7.332 and 4.846 fF. Bit 3, all in the edge columns, has the least coupling a unit.

## Sign-off

`signoff run signoff/sar_dac_array.toml -v -j 2` ends on SIGNOFF PASS. DRC (KLayout and Magic), LVS and extraction pass, with 3482.9 fF of extracted wiring (sar_dac_array.wiring_fF). Of that, 1678 fF lies between the bit nets and vss, 993 fF between bit nets, 555 fF between top and the bits and 258 fF between top and vss. The row dac_midscale_dnl runs the dac_mismatch bench, both arrays from the extracted netlist, at 30 seeds at each corner:

| corner | mean (LSB) | sigma (LSB) | mean plus and minus 3 sigma (LSB) |
|---|---|---|---|
| tt | -0.013 | 0.050 | -0.162 to +0.136 |
| ss_cold | -0.013 | 0.048 | -0.157 to +0.130 |
| ff_hot | -0.012 | 0.052 | -0.167 to +0.142 |

The limit is ±0.25 LSB. Magic writes every unit as its own instance, so each unit has its own draw, where the schematic draws each bit once with mult equal to its units. The spread is a little under the schematic's in the Mismatch note (sigma 0.060 LSB at tt), because the coupling makes the unit 10 % larger and the 30 seeds draw other values.

The planted fault tests/faults/dac_array_bit0_on_dummy.patch drops the bus of bit 0 onto the dummy's bar, and LVS catches it (b0 lacks its unit). The full run took 41 s of wall time on two cores, of which DRC took 9 s, LVS 2 s, extraction 2 s, the row's 90 runs 36 s and the fault 4 s.
