# Block benches

Each block has a short bench of its own in benches/, registered in signoff/brasar.toml but used by no row, so `signoff run` leaves it out. `make blocks` runs all of them at tt, ss_cold and ff_hot. The figures below are from one such run (`signoff sim signoff/brasar.toml` with the five benches at the three corners) on the schematic, with the comparator extracted from its layout and every block loaded by an estimate of its next stage.

| bench | figure | target | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_speed | decision for 1 mV at 0.70 V common mode (ns) | 20 | 6.58 | 15.71 | 4.11 |
| comparator_speed | decision for 1 mV at 0.80 V common mode (ns) | 20 | 3.11 | 4.74 | 2.35 |
| comparator_speed | vdd current at 13 decisions a microsecond (uA) | 9 | 6.64 | 6.40 | 7.08 |
| dac_settling | MSB plate time constant (ns) | 4 | 1.97 | 2.74 | 1.42 |
| dac_settling | MSB settling to 0.25 LSB at the top plate (ns) | 30 | 10.2 | 15.5 | 7.0 |
| sampler_tracking | tracking loop time constant (ns) | 10 | 6.97 | 8.77 | 5.63 |
| sampler_tracking | MSB gate conductance minimum over 0 to 1.5 V (mS) | 1.72 at ss_cold | 3.96 | 1.90 | 5.26 |
| sampler_tracking | off leakage, 1.5 V across every switch (nA) | | 0.086 | 0.048 | 3.5 |
| vcm_tracking | vcm time constant into both arrays (ns) | 40 | 26.8 | 36.6 | 18.9 |
| vcm_tracking | divider current while on (uA) | | 160 | 147 | 180 |
| vcm_tracking | power-down leakage (nA) | | 0.006 | 0.005 | 0.114 |
| clock_gate | rising edges from release to the first that passes | 1 | 1 | 1 | 1 |
| clock_gate | edges of clk_g while gated | 0 | 0 | 0 | 0 |
| clock_gate | vdd current while gated, clock running (nA) | | 0.66 | 0.62 | 7.5 |

The comparator's noise estimate is a row of the specification and is run by `signoff run` (comparator_noise). Its bench holds a second copy of the comparator in the integration phase through inductors on the integration nodes and multiplies the white input-referred density by 1/(2 t_int), with t_int from a transient of the first copy. Flicker noise is not integrated.

The dac_mismatch bench reads the capacitance of every bit of both arrays. It is run with mismatch samples by `make mismatch`, and its figures are in the Mismatch note. The block benches at the crossings of the corners are in the Crossings note.

## Comparator layout

The comparator is drawn by layout/sar_comparator.py, a klayout.db script that writes build/layout/sar_comparator.gds (`make layout`), and doc/sar_comparator_layout.png is drawn from that GDS by layout/plot_layout.py (`make layout-plot`). The cell is 17.17 um by 45.49 um.

The rows are, from the bottom, the input pair in two rows, the tail and latch nmos, the SR latch nmos, then in the n-well the latch pmos with the precharge switches and the SR latch pmos. The pair is eight fingers of 2 um a device, ABAB over BABA in units of two fingers, with a shorted dummy at each end of a row. The two 5 um by 5 um MIM capacitors sit side by side at the top on one vss plate. A p-tap ring surrounds the nmos and an n-tap ring lies inside the n-well.

Sources and drains go up to a channel of met2 tracks above their row and gates go down to the channel below. Met3 spines join a net's tracks from one channel to the next. The cell is its own mirror image once the p and n nets are exchanged, except for the one-sided reset devices of the SR latch, because an imbalance of a tenth of a femtofarad on the latch nodes moves the threshold by about half a millivolt (see the failure note "Extracted comparator failed to resolve 1 mV at ff_hot"). Every port and the probed inner nets (intp, intn, setb, resetb, pullup, tail, stackp, stackn) are labelled in the top cell.

signoff/sar_comparator.toml judges the layout on its own (DRC in KLayout and Magic, LVS, extraction and the comparator_speed row). Every bench of signoff/brasar.toml simulates the extracted comparator inside the schematic converter. The figures below are from the extracted comparator, from `signoff run signoff/sar_comparator.toml` and from `signoff sim signoff/brasar.toml comparator_offset --samples 0` at each corner.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision for 1 mV at 0.70 V common mode (ns) | 6.58 | 15.71 | 4.11 |
| decision for 1 mV at 0.80 V common mode (ns) | 3.11 | 4.74 | 2.35 |
| vdd current at 13 decisions a microsecond (uA) | 6.64 | 6.40 | 7.08 |
| offset with no mismatch (mV) | -0.05 | -0.05 | -0.15 |

Before the comparator was drawn, its schematic with wire-load estimates gave 4.36, 9.44 and 2.85 ns for the decision at 0.70 V, 2.06, 3.00 and 1.62 ns at 0.80 V, and 5.10, 5.01 and 5.36 uA. The extraction gives 155.8 fF of wiring in all, of which 32.4 fF is on intp and 32.5 fF on intn, and 17.3 fF on setb and 17.4 fF on resetb.
