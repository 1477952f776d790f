# Crossings

The specification's corners put slow devices with high passives at the low supply and cold (ss_cold), and fast devices with low passives at the high supply and hot (ff_hot). Each block's shortest bench is also run once at the crossings of those ranges, outside CI, by `make crossings`. The corners live in benches/crossings.toml, which includes signoff/brasar.toml, because a row's `at` sets temperature, supply and parameters but not res or cap, and a corner in signoff/ would run every row of the specification.

| crossing | devices | vdd (V) | temp (C) | res, cap | why it is hard |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | slow and cold, the specification's own corner |
| ff_hot_low_supply | ff | 1.71 | 85 | low | fast and hot at the low supply, so the off devices whose gate sits at vdd see only 0.21 V of reverse drive against a 1.5 V node |
| ss_rc_low | ss | 1.71 | -40 | low | the switches are at their weakest, so they take their largest share of every time constant and of the vcm divider |
| ff_rc_high | ff | 1.71 | 85 | high | the time constants that the resistors and capacitors set are longest, poly resistance rises with temperature, and fast devices are slowest and leak most hot |

## Results

The figures below are from the converter's leaves as drawn, made on commit 85e11e4 by the commands of `make crossings` with two runs at once (`signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low_supply,ss_rc_low,ff_rc_high --samples 0 -j 2` for each bench). Every bench simulates every leaf from its extracted layout (the samplers, drivers, vcm block and buffers with their parallel fingers merged). The comparator_offset bench ran on nominal devices. Its row asks for 30 mismatch samples, and `signoff sim` draws them unless `--samples 0` is given, which runs the bench once on nominal devices (MC_MM_SWITCH = 0, seed 1).

| bench | figure | target | ss_cold | ff_hot_low_supply | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| comparator_speed | decision for 1 mV at 0.68 V common mode (ns) | 20 | 16.93 | 3.83 | 15.45 | 4.18 |
| comparator_speed | decision for 1 mV at 0.70 V common mode (ns) | 20 | 12.11 | 3.32 | 11.08 | 3.61 |
| comparator_speed | decision for 1 mV at 0.80 V common mode (ns) | 20 | 3.80 | 2.04 | 3.54 | 2.18 |
| comparator_speed | vdd current at 13 decisions a microsecond (uA) | 9 | 5.04 | 5.37 | 4.66 | 5.76 |
| comparator_offset | offset on nominal devices (mV) | | -0.051 | -0.253 | -0.151 | -0.253 |
| dac_settling | MSB plate time constant (ns) | 4 | 3.46 | 1.71 | 2.37 | 2.50 |
| dac_settling | MSB settling to 0.25 LSB at the top plate (ns) | 30 | 20.7 | 9.0 | 14.6 | 12.7 |
| sampler_tracking | tracking loop time constant (ns) | 10 | 9.39 | 6.32 | 6.45 | 9.18 |
| sampler_tracking | MSB gate conductance minimum over 0 to 1.5 V (mS) | 1.72 | 1.90 | 4.23 | 1.90 | 4.23 |
| sampler_tracking | off leakage, 1.5 V across every switch (nA) | | 0.048 | 266 | 0.048 | 266 |
| vcm_tracking | vcm time constant into both drawn arrays, their samplers and drivers, and the comparator (ns) | 40 | 37.3 | 20.1 | 19.0 | 39.7 |
| vcm_tracking | vcm while tracking (V) | 0.70 to 0.80 | 0.744 | 0.754 | 0.743 | 0.753 |
| vcm_tracking | divider current while on (uA) | | 155 | 191 | 203 | 145 |
| vcm_tracking | power-down leakage (nA) | | 0.005 | 8.1 | 0.005 | 8.1 |
| clock_gate | rising edges from release to the first that passes | 1 | 1 | 1 | 1 | 1 |
| clock_gate | edges of clk_g while gated | 0 | 0 | 0 | 0 | 0 |
| clock_gate | vdd current while gated, clock running (nA) | | 0.59 | 6.6 | 0.59 | 6.6 |

Every figure meets its target at every crossing. The vcm time constant at ff_rc_high, 39.7 ns, leaves the least room of any, after its resistors were shortened for the drawn load (the failure note "vcm time constant over its limit on the drawn arrays"). The comparator, dac_settling and sampler_tracking figures are the same as on commit df0e5c3, when the vcm block and the buffers were still schematics. CPU time a run, from the user time of each `signoff sim` call over its four runs (two at a time, and the extractions counted in each call): comparator_speed 21 s, dac_settling 8 s, sampler_tracking 28 s, vcm_tracking 39 s, clock_gate 76 s, comparator_offset 22 s.

## Input common mode and input current

With complementary switching the comparator decides at a top-plate common mode of about vref less the input common mode, so the input's common-mode range of 0.70 to 0.80 V reaches the comparator from about 0.68 to 0.80 V. `make common-mode` runs the whole converter (convert bench) at input common modes of 0.70 and 0.80 V and at -90 and +90 % of full scale, at ss_cold, ff_hot and ff_hot_low_supply, the last being the crossing where the samplers leak most. The figures below are from that target run on commit df0e5c3 (`signoff sim benches/crossings.toml convert --corner ss_cold,ff_hot,ff_hot_low_supply --at vin_cm=0.7,0.8 --at vin_frac=-0.9,0.9 -j 5`), with the comparator, both arrays, the samplers and the drivers extracted and the vcm block and the buffers still from their schematics.

| corner | common mode (V) | -90 %: steady code, first minus steady | +90 %: steady code, first minus steady | input current asleep, worst input (nA) | input current converting, worst input (uA) |
|---|---|---|---|---|---|
| ss_cold | 0.70 | 50, 0 | 973, 0 | 0.061 | 0.21 |
| ss_cold | 0.80 | 51, 0 | 972, 0 | 0.054 | 0.28 |
| ff_hot | 0.70 | 50, 0 | 973, 0 | 1.06 | 0.23 |
| ff_hot | 0.80 | 51, 0 | 973, 0 | 2.25 | 0.33 |
| ff_hot_low_supply | 0.70 | 51, 0 | 973, 0 | 10.9 | 0.25 |
| ff_hot_low_supply | 0.80 | 51, 0 | 972, 0 | 140 | 0.37 |

The ideal codes are 51 and 972, so every steady code is within one LSB of them, and the first code after power-down equals the steady one in all twelve runs. In an earlier run of the same case on the converter with the arrays, samplers and drivers still schematics, ss_cold at 0.80 V and +90 % read a first code of 973 against a steady 972, an input 0.2 LSB from the edge. The input current is the average into the worse of the two inputs, asleep from 0.3 us after power-down to the release, and converting over four whole frames, where it includes the charge of the arrays at each tracking phase. A run took 101 s of CPU (1212 s of user time for the twelve runs, five at a time).

The same target then runs the reset_release bench at the same corners and inputs: rst_n held low for 2 us from the operating point with pd low, then three conversions. The figures below are from that part of the target run on commit 9bf86e6 (`signoff sim benches/crossings.toml reset_release --corner ss_cold,ff_hot,ff_hot_low_supply --at vin_cm=0.7,0.8 --at vin_frac=-0.9,0.9 -j 6`), with every leaf extracted and estimated top-level wiring.

| corner | common mode (V) | -90 %: first code, first minus third | +90 %: first code, first minus third | current from vref while reset is held (uA) |
|---|---|---|---|---|
| ss_cold | 0.70 | 50, 0 | 973, 0 | 155.4 |
| ss_cold | 0.80 | 51, 0 | 972, 0 | 155.4 |
| ff_hot | 0.70 | 50, 0 | 973, 0 | 191.3 |
| ff_hot | 0.80 | 51, 0 | 973, 0 | 191.3 |
| ff_hot_low_supply | 0.70 | 51, 0 | 973, 0 | 191.0 |
| ff_hot_low_supply | 0.80 | 51, 0 | 972, 0 | 191.0 |

Every first code after reset equals the third and lies within one LSB of the ideal codes 51 and 972. While reset is held the converter tracks with the divider on, which sets the current from vref (2.7 to 3.1 uA more come from vdd). A run took 141 s of CPU (1694 s of user time for the twelve runs, six at a time).

## Misses and notes

- The first run, with the divider resistors at 13 um, gave a vcm time constant of 40.2 ns at ff_rc_high. The resistors are now 12.5 um, which is described with the failures (vcm time constant at a crossing). No row can hold this case, because `at` cannot set res or cap.
- With the first drawn array, a checkerboard whose bit buses held 2.75 fF a unit of bits 9 and 8, the tracking time constant read 10.73 ns at ss_cold and 10.55 ns at ff_rc_high, and the MSB plate 5.02 ns at ss_cold (make crossings on commit 6b4799c). The array was redrawn, which gave the table above (see the failure note "Sampler and driver rows met only on the array's schematic").
- Before the comparator's integration capacitors were made smaller, the decision at 0.70 V took 15.71 ns at ss_cold and 13.87 ns at ss_rc_low, and a decision at 0.68 V, not yet in the bench, took 22.1 ns at ss_cold (see the failure note "Comparator too slow at 0.68 V common mode").
- At ff and 85 C the sampler's off leakage grows from 3.5 nA at 1.89 V (ff_hot) to 266 nA at 1.71 V with 1.5 V across every switch, and the divider's power-down leakage from 0.11 nA to 8.1 nA. Both come from pfets whose gate is driven to vdd while their source sits at 1.5 V, so only vdd - vref is left to hold them off. In the whole converter asleep it reaches 140 nA into the input at 0.80 V common mode and ±90 % (table above), which is stated in the datasheet. It flows from the input into bottom plates that the drivers hold, so it loads the source and does not reach the sampled charge. No row covers it, and powerdown_current is judged at 1.8 V.
