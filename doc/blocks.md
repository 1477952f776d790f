# Block benches

Each block has a short bench of its own in benches/, registered in signoff/brasar.toml but used by no row, so `signoff run` leaves it out. `make blocks` runs all of them at tt, ss_cold and ff_hot. The comparator, dac_settling and sampler_tracking figures below are from one such run (`signoff sim signoff/brasar.toml` with the five benches at the three corners) on commit df0e5c3, with the comparator, both arrays, the samplers and the drivers extracted from their layouts (the samplers and drivers with their parallel fingers merged), the vcm block and the buffers then still from their schematics, and every block loaded by its next stage or an estimate of it. The vcm_tracking and clock_gate figures are from the drawn blocks, in the runs of their own configurations, signoff/sar_vcm.toml and signoff/sar_buffers.toml, in CI's run of commit 09c7138. vcm_tracking now loads the top plates with both drawn arrays, with their bottom plates held through the samplers from the 1 kohm sources as in tracking, and with the comparator's inputs.

| bench | figure | target | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_speed | decision for 1 mV at 0.68 V common mode (ns) | 20 | 6.42 | 16.93 | 3.85 |
| comparator_speed | decision for 1 mV at 0.70 V common mode (ns) | 20 | 5.22 | 12.11 | 3.31 |
| comparator_speed | decision for 1 mV at 0.80 V common mode (ns) | 20 | 2.56 | 3.80 | 1.95 |
| comparator_speed | vdd current at 13 decisions a microsecond (uA) | 9 | 5.39 | 5.04 | 5.93 |
| dac_settling | MSB plate time constant (ns) | 4 | 2.38 | 3.46 | 1.69 |
| dac_settling | MSB settling to 0.25 LSB at the top plate (ns) | 30 | 13.4 | 20.7 | 9.2 |
| sampler_tracking | tracking loop time constant (ns) | 10 | 7.56 | 9.39 | 6.22 |
| sampler_tracking | MSB gate conductance minimum over 0 to 1.5 V (mS) | 1.72 at ss_cold | 3.96 | 1.90 | 5.26 |
| sampler_tracking | off leakage, 1.5 V across every switch (nA) | | 0.086 | 0.048 | 3.5 |
| vcm_tracking | vcm time constant into both drawn arrays, their samplers and drivers, and the comparator (ns) | 40 | 27.90 | 37.33 | 20.10 |
| vcm_tracking | divider current while on (uA) | | 170 | 155 | 191 |
| vcm_tracking | power-down leakage (nA) | | 0.006 | 0.005 | 0.108 |
| clock_gate | rising edges from release to the first that passes | 1 | 1 | 1 | 1 |
| clock_gate | edges of clk_g while gated | 0 | 0 | 0 | 0 |
| clock_gate | vdd current while gated, clock running (nA) | | 0.65 | 0.59 | 7.4 |

The same run with the arrays, samplers and drivers still schematics with estimated wire loads gave 1.97, 2.74 and 1.42 ns for the MSB plate and 6.97, 8.77 and 5.63 ns for tracking. The drawn drivers are 7 % to 14 % slower for the same load, because every device wider than the minimum is built of equal 0.75 um fingers so that each bit has the same time constant, and the drawn array's wiring and its coupling to top add about a fifth to each side's capacitance. The sampler's and the drivers' rows in their own configurations run these two benches on the extracted array and drivers (the README, section Layout).

The comparator's noise estimate is a row of the specification and is run by `signoff run` (comparator_noise). Its bench holds a second copy of the comparator in the integration phase through inductors on the integration nodes and multiplies the white input-referred density by 1/(2 t_int), with t_int from a transient of the first copy. Flicker noise is not integrated.

The dac_mismatch bench reads the capacitance of every bit of both arrays. It is run with mismatch samples by `make mismatch`, and its figures are in the Mismatch note. The block benches at the crossings of the corners are in the Crossings note.

## Comparator layout

The comparator is drawn by layout/sar_comparator.py, a klayout.db script that writes build/layout/sar_comparator.gds (`make layout`), and doc/sar_comparator_layout.png is drawn from that GDS by layout/plot_layout.py (`make layout-plot`). The cell is 17.17 um by 43.99 um.

The rows are, from the bottom, the input pair in two rows, the tail and latch nmos, the SR latch nmos, then in the n-well the latch pmos with the precharge switches and the SR latch pmos. The pair is eight fingers of 2 um a device, ABAB over BABA in units of two fingers, with a shorted dummy at each end of a row. The two 3.5 um by 3.5 um MIM capacitors sit side by side at the top on one vss plate. They were 5 um by 5 um until the decision at 0.68 V common mode was held (see the failure note "Comparator too slow at 0.68 V common mode"). A p-tap ring surrounds the nmos and an n-tap ring lies inside the n-well.

Sources and drains go up to a channel of met2 tracks above their row and gates go down to the channel below. Met3 spines join a net's tracks from one channel to the next. The cell is its own mirror image once the p and n nets are exchanged, except for the one-sided reset devices of the SR latch, because an imbalance of a tenth of a femtofarad on the latch nodes moves the threshold by about half a millivolt (see the failure note "Extracted comparator failed to resolve 1 mV at ff_hot"). Every port and the probed inner nets (intp, intn, setb, resetb, pullup, tail, stackp, stackn) are labelled in the top cell.

signoff/sar_comparator.toml judges the layout on its own (DRC in KLayout and Magic, LVS, extraction and the comparator_speed row at 0.68 V). Every bench of signoff/brasar.toml simulates the extracted comparator. The figures below are from the extracted comparator on commit df0e5c3, from the make blocks run above and from `signoff sim signoff/brasar.toml comparator_offset --samples 0` at each corner (ss_cold from make crossings).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision for 1 mV at 0.68 V common mode (ns) | 6.42 | 16.93 | 3.85 |
| decision for 1 mV at 0.70 V common mode (ns) | 5.22 | 12.11 | 3.31 |
| decision for 1 mV at 0.80 V common mode (ns) | 2.56 | 3.80 | 1.95 |
| vdd current at 13 decisions a microsecond (uA) | 5.39 | 5.04 | 5.93 |
| offset with no mismatch (mV) | -0.15 | -0.05 | -0.25 |

Before the comparator was drawn, its schematic with wire-load estimates gave 4.36, 9.44 and 2.85 ns for the decision at 0.70 V, 2.06, 3.00 and 1.62 ns at 0.80 V, and 5.10, 5.01 and 5.36 uA. With the first drawn integration capacitors of 5 um by 5 um the decision at 0.70 V took 6.58, 15.71 and 4.11 ns. The extraction gives 153.8 fF of wiring in all, of which 31.3 fF is on intp and 31.4 fF on intn, and 17.3 fF on setb and 17.4 fF on resetb.

## Device stress of the samplers

The stress bench (benches/stress.sp, `make stress`) runs the whole converter through steady frames at +90 and -90 % of full scale, power-down entered in clocks 2 to 7, reset falling in clock 5 and the wake-ups after them, and reads for every device of the samplers the time its Vgs, Vgd or Vds stands above 1.95 V (gate to body counted only while the channel is off), worst device first. It was written for the bootstrapped switch, which is not the product (failure note "Bootstrapped switch over the stress limit"). On the transmission gates it was run by `make stress SWEEP_JOBS=3` on commit cbafd9c, whose circuits are those of b0c5ccc (extracted leaves, estimated top-level wiring; 1093 s of CPU for the four runs by `time`, which counts the `signoff sim` call and its children). The same four runs on commit 9bf86e6, whose reset lands in tracking, read the same figures (`signoff sim benches/crossings.toml stress --corner tt,ss_cold,ff_hot,ff_hot_low_supply -j 4`, 954 s of CPU):

| figure | tt | ss_cold | ff_hot | ff, 85 C, 1.71 V |
|---|---|---|---|---|
| worst device, time above 1.95 V (ns) | 31.6 | 8.2 | 39.0 | 5.7 |
| peak (V) | 2.11 | 2.00 | 2.21 | 2.01 |

Every device that went over at tt is a pfet of bits 9 to 5, whose gate stands at vdd while an entry pulls its plate below vss; the same gate-to-plate voltage stands on that bit's DAC driver nfet and pfet, whose gates are at vdd too, and the bench does not read the drivers (failure note "Sampler pfets over 1.95 V while power-down is entered"). It is worst at ff_hot, where vdd is 1.89 V and entry_plate_min read -324 mV on the same circuits. No row judges this, and signoff/pending lists it as sampler_stress.
