# Crossings

The specification's corners put slow devices with high passives at the low supply and cold (ss_cold), and fast devices with low passives at the high supply and hot (ff_hot). Each block's shortest bench is also run once at the crossings of those ranges, outside CI, by `make crossings`. The corners live in benches/crossings.toml, which includes signoff/brasar.toml, because a row's `at` sets temperature, supply and parameters but not res or cap, and a corner in signoff/ would run every row of the specification.

| crossing | devices | vdd (V) | temp (C) | res, cap | why it is hard |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | slow and cold, the specification's own corner |
| ff_hot_low_supply | ff | 1.71 | 85 | low | fast and hot at the low supply, so the off devices whose gate sits at vdd see only 0.21 V of reverse drive against a 1.5 V node |
| ss_rc_low | ss | 1.71 | -40 | low | the switches are at their weakest, so they take their largest share of every time constant and of the vcm divider |
| ff_rc_high | ff | 1.71 | 85 | high | the time constants that the resistors and capacitors set are longest, poly resistance rises with temperature, and fast devices are slowest and leak most hot |

## Results

The figures below are from the schematic, with the comparator extracted from its layout, made by `make crossings` (`signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low_supply,ss_rc_low,ff_rc_high --samples 0 -j 1` for each bench) after the vcm divider was mended. The comparator_offset bench ran on nominal devices. Its row asks for 30 mismatch samples, and `signoff sim` draws them unless `--samples 0` is given, which runs the bench once on nominal devices (MC_MM_SWITCH = 0, seed 1).

| bench | figure | target | ss_cold | ff_hot_low_supply | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| comparator_speed | decision for 1 mV at 0.70 V common mode (ns) | 20 | 15.71 | 4.09 | 13.87 | 4.60 |
| comparator_speed | decision for 1 mV at 0.80 V common mode (ns) | 20 | 4.74 | 2.42 | 4.25 | 2.67 |
| comparator_speed | vdd current at 13 decisions a microsecond (uA) | 9 | 6.40 | 6.42 | 5.70 | 7.12 |
| comparator_offset | offset on nominal devices (mV) | | -0.050 | -0.153 | -0.050 | -0.152 |
| dac_settling | MSB plate time constant (ns) | 4 | 2.74 | 1.45 | 1.79 | 2.22 |
| dac_settling | MSB settling to 0.25 LSB at the top plate (ns) | 30 | 15.5 | 6.7 | 10.5 | 9.9 |
| sampler_tracking | tracking loop time constant (ns) | 10 | 8.77 | 5.73 | 5.83 | 8.58 |
| sampler_tracking | MSB gate conductance minimum over 0 to 1.5 V (mS) | 1.72 | 1.90 | 4.23 | 1.90 | 4.23 |
| sampler_tracking | off leakage, 1.5 V across every switch (nA) | | 0.048 | 266 | 0.048 | 266 |
| vcm_tracking | vcm time constant into both arrays (ns) | 40 | 36.6 | 18.9 | 18.1 | 38.9 |
| vcm_tracking | vcm while tracking (V) | 0.70 to 0.80 | 0.745 | 0.753 | 0.743 | 0.753 |
| vcm_tracking | divider current while on (uA) | | 147 | 179 | 192 | 137 |
| vcm_tracking | power-down leakage (nA) | | 0.005 | 8.1 | 0.005 | 8.1 |
| clock_gate | rising edges from release to the first that passes | 1 | 1 | 1 | 1 | 1 |
| clock_gate | edges of clk_g while gated | 0 | 0 | 0 | 0 | 0 |
| clock_gate | vdd current while gated, clock running (nA) | | 0.61 | 6.6 | 0.61 | 6.6 |

Every figure meets its target at every crossing. CPU time a run, from the user time of each `signoff sim` call over its four runs (two at a time, with other work on the machine, and the comparator's extraction counted in its two benches): comparator_speed 9 s, dac_settling 3 s, sampler_tracking 11 s, vcm_tracking 1 s, clock_gate 29 s, comparator_offset 12 s. The first run of `make crossings`, before the comparator was drawn, gave 9.44, 2.82, 8.08 and 3.27 ns for the decision at 0.70 V on the schematic comparator.

## Misses and notes

- The first run, with the divider resistors at 13 um, gave a vcm time constant of 40.2 ns at ff_rc_high. The resistors are now 12.5 um, which is described with the failures (vcm time constant at a crossing). No row can hold this case, because `at` cannot set res or cap.
- At ff and 85 C the sampler's off leakage grows from 3.5 nA at 1.89 V (ff_hot) to 266 nA at 1.71 V, and the divider's power-down leakage from 0.11 nA to 8.1 nA. Both come from pfets whose gate is driven to vdd while their source sits at 1.5 V, so only vdd - vref is left to hold them off. The sampler's share flows from the input into bottom plates that the drivers hold, so it loads the source (0.27 mV across 1 kohm) and does not reach the sampled charge. No row covers it, and powerdown_current is judged at 1.8 V.
- `make crossings` does not run the converter as a whole (convert bench) at these corners.
