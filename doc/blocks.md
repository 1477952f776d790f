# Block benches

Each block has a short bench of its own in benches/, registered in signoff/brasar.toml but used by no row, so `signoff run` leaves it out. `make blocks` runs all of them at tt, ss_cold and ff_hot. The figures below are from that run on the schematic, with every block loaded by an estimate of its next stage.

| bench | figure | target | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_speed | decision for 1 mV at 0.70 V common mode (ns) | 20 | 4.36 | 9.44 | 2.85 |
| comparator_speed | decision for 1 mV at 0.80 V common mode (ns) | 20 | 2.06 | 3.00 | 1.62 |
| comparator_speed | vdd current at 13 decisions a microsecond (uA) | 9 | 5.10 | 5.01 | 5.36 |
| dac_settling | MSB plate time constant (ns) | 4 | 1.97 | 2.74 | 1.42 |
| dac_settling | MSB settling to 0.25 LSB at the top plate (ns) | 30 | 10.2 | 15.5 | 7.0 |
| sampler_tracking | tracking loop time constant (ns) | 10 | 6.97 | 8.77 | 5.63 |
| sampler_tracking | MSB gate conductance minimum over 0 to 1.5 V (mS) | 1.72 at ss_cold | 3.96 | 1.90 | 5.26 |
| sampler_tracking | off leakage, 1.5 V across every switch (nA) | | 0.086 | 0.048 | 3.5 |
| vcm_tracking | vcm time constant into both arrays (ns) | 40 | 27.7 | 37.8 | 19.5 |
| vcm_tracking | divider current while on (uA) | | 155 | 142 | 174 |
| vcm_tracking | power-down leakage (nA) | | 0.006 | 0.005 | 0.114 |
| clock_gate | rising edges from release to the first that passes | 1 | 1 | 1 | 1 |
| clock_gate | edges of clk_g while gated | 0 | 0 | 0 | 0 |
| clock_gate | vdd current while gated, clock running (nA) | | 0.66 | 0.62 | 7.5 |

The comparator's noise estimate is a row of the specification and is run by `signoff run` (comparator_noise). Its bench holds a second copy of the comparator in the integration phase through inductors on the integration nodes and multiplies the white input-referred density by 1/(2 t_int), with t_int from a transient of the first copy. Flicker noise is not integrated.
