# Mismatch

Random mismatch is run with the kit's mismatch models and fixed seeds by `make mismatch`, outside CI. It runs two benches: the two capacitor arrays alone, and the whole converter at its four DC inputs. Both use benches/mismatch.toml, which includes signoff/brasar.toml and adds the rows that ask for samples.

## Capacitor arrays

The dac_mismatch bench holds both arrays of the core, each an instance of sar_dac_array, so that one sample draws both sides independently. Every deck of a sample shares its seed, so two runs of a one-array bench would draw the same side twice. In the schematic each bit of 2^k units is one instance with m and mult both 2^k, so the kit scales its draw as 1/sqrt(mult). The drawn array, which the converter benches and this sweep simulate, holds one instance a unit, each with its own draw. The top plates sit at an AC ground through a source, each bottom plate is driven by its own AC source, and one .ac run at 10 kHz reads every bit from its source's current. The array's vss follows the bottom plates, so the plate wire loads carry no current.

Each run prints every bit and the dummy of both sides in fF (cp9_ff to cp0_ff and cpd_ff, cn9_ff to cnd_ff), the unit of each side (unit_p_ff, the side's total over 1024), each side's midscale step (step_p_units, step_n_units: bit 9 less the rest of the side, in units) and the midscale DNL that the two arrays alone would give (midscale_dnl_lsb: half the sum over both sides of bit 9 less bits 8 to 0, in units, less one). They are plain "name = number" lines in each run's log, for the real-number model to read.

The figures below are from the extracted arrays (Magic's netlist of the drawn sar_dac_array, one instance and so one draw a unit, with every extracted capacitance), made by the first step of `make mismatch SWEEP_JOBS=5` (`signoff sim benches/mismatch.toml dac_mismatch -j 5`) on commit df0e5c3, 30 samples (seeds 1 to 30) at each corner. Every corner uses the same seeds, so its draws are those of tt scaled by its own unit. The unit holds the unit capacitor and its 0.65 fF of coupling from top, so it is 12 % above the schematic's 5.445 fF at tt.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit (fF) | 6.095 | 7.440 | 4.954 |
| step_p_units, mean and sigma | -0.003, 0.080 | -0.001, 0.078 | -0.006, 0.083 |
| step_n_units, mean and sigma | +0.008, 0.106 | +0.010, 0.102 | +0.006, 0.109 |
| midscale_dnl_lsb, mean and sigma | +0.019, 0.069 | +0.018, 0.067 | +0.020, 0.072 |
| midscale_dnl_lsb, mean plus and minus 3 sigma | -0.189 to 0.227 | -0.183 to 0.219 | -0.195 to 0.234 |
| bit 9 sigma in units (side p, side n) | 0.040, 0.053 | 0.039, 0.051 | 0.042, 0.055 |
| sigma of one unit (bit 0 and the dummy of both sides) | 0.20 to 0.29 % | 0.19 to 0.28 % | 0.21 to 0.30 % |

With nominal devices the same bench reads +0.002 to +0.003 LSB at midscale (DAC array layout note). The kit's model gives one 1.5 x 1.5 um unit a sigma of 0.47 % um over the square root of its area after the corner's edge bias, about 0.285 % at tt, in line with the four single units. With every unit drawn on its own, each side's midscale step is 1024 such draws, so the expected sigma of the midscale DNL is 32 x 0.285 % / sqrt(2) = 0.064 LSB, against 0.069 here. The schematic, which draws each bit once with mult equal to its units, gave 0.060 LSB at tt in the first runs of this sweep, and the first drawn array, a checkerboard with the same per-unit draws arranged otherwise, 0.050 LSB.

## Capacitor budget missed

The midscale DNL budget of the brasar architecture (section Budgets) gives the capacitors 0.20 LSB at 3 sigma, which the row dac_midscale_mismatch of benches/mismatch.toml holds at every corner. This sweep misses it: +0.234 LSB at ff_hot, +0.227 at tt and +0.219 at ss_cold for mean plus 3 sigma. The budget was set at the expected sigma with no margin of its own, and a 3 sigma estimated from 30 seeds spreads by about 13 %, so the miss is within what the estimate alone can give. The row stays at 0.20 LSB and is listed in signoff/pending. The array's own row in signoff/sar_dac_array.toml holds the same bench within ±0.25 LSB and is met, and the rows that the budget serves, dnl_511 and dnl_512 on the model at 30 seeds with the extracted arrays' own draws, are judged by CI's run (see the README).

A run took 0.5 s of CPU (42.8 s of user time for the 90 runs, five at a time).

## Converter

The convert bench runs the whole converter with the controller in the loop at tt, at the four DC inputs, for ten mismatch samples (seeds 1 to 10). Its rows in signoff/brasar.toml ask for no samples, and `signoff sim --samples` draws only for rows that have them, so benches/mismatch.toml adds two rows at tt with 10 samples each: dc_error_mismatch on convert.error_lsb and first_conversion_mismatch on convert.first_delta_lsb. They hold each sample to the specification's limits of dc_error and first_conversion, because the error must hold on every die. `signoff sim` then also runs the four nominal cases of the included rows.

The figures below are from the converter with the comparator, both arrays, both samplers and both drivers extracted from their layouts, the vcm block and the buffers from their schematics, and estimated wiring between the leaves, made by `make mismatch SWEEP_JOBS=5` (`signoff sim benches/mismatch.toml convert --corner tt -j 5`) on commit df0e5c3. The table gives dc_error, the steady code minus the ideal code, for each seed.

| seed | -90 % | -30 % | +30 % | +90 % |
|---|---|---|---|---|
| 1 | 0 | +1 | +1 | +2 |
| 2 | -1 | 0 | 0 | +1 |
| 3 | -1 | 0 | 0 | +1 |
| 4 | -1 | -1 | 0 | 0 |
| 5 | -1 | -1 | 0 | 0 |
| 6 | -1 | 0 | 0 | +1 |
| 7 | 0 | +1 | +1 | +1 |
| 8 | -1 | 0 | 0 | 0 |
| 9 | 0 | +1 | +1 | +2 |
| 10 | 0 | 0 | 0 | +1 |
| mean, sigma | -0.6, 0.52 | +0.1, 0.74 | +0.3, 0.48 | +0.9, 0.74 |
| nominal devices | -1 | 0 | 0 | +1 |

Every sample is within ±3 LSB. first_conversion, the first code after power-down release minus the steady code, is 0 in all 40 runs, and wake_edges is 1 in all of them, so mismatch does not make the first conversion differ from the hundredth at these inputs. A seed moves its four inputs together (seed 1 and seed 9 up, seeds 4 and 5 down), which is the comparator's offset. Its sigma over 30 seeds grew from 1.17 to 1.45 mV (0.5 LSB) when the integration capacitors were made smaller for the decision at 0.68 V (see the note on the comparator at 0.68 V common mode).

A run took 101 s of CPU (4428 s of user time for the 44 runs, five at a time). The same sweep on the first drawn array, a checkerboard, differed in six runs by one code and took 94 s of CPU a run, six at a time.

The same sweep on the schematic converter with the comparator extracted and the arrays, samplers and drivers from their schematics gave dc_error of -1 to +1 in every run, first_conversion 0 in all 40 runs and 106 s of CPU a run:

| seed | -90 % | -30 % | +30 % | +90 % |
|---|---|---|---|---|
| 1 | -1 | 0 | 0 | 0 |
| 2 | -1 | 0 | 0 | +1 |
| 3 | -1 | 0 | 0 | +1 |
| 4 | 0 | 0 | +1 | +1 |
| 5 | 0 | 0 | 0 | +1 |
| 6 | -1 | 0 | 0 | +1 |
| 7 | -1 | 0 | 0 | 0 |
| 8 | 0 | 0 | +1 | +1 |
| 9 | -1 | 0 | 0 | +1 |
| 10 | 0 | 0 | +1 | +1 |
| nominal devices | -1 | 0 | 0 | +1 |

Two earlier runs of the same sweep, both at the converter benches' earlier reltol of 3e-4, are kept for the record. Before the comparator was drawn and before entry went through tracking, dc_error was -1 to +1 at every input and first_conversion 0 in all 40 runs, at 68 s of CPU a run. With the extracted comparator and the new entry, dc_error differed from the schematic converter's table above in three runs, seed 9 at -90 % (0 against -1) and seeds 1 and 3 at +90 % (+1 and 0 against 0 and +1), and first_conversion was -1 in one run (seed 1 at +90 %, first code 972 against a steady 973, an input 0.2 LSB below the edge of code 973), at 74 s of CPU a run. The same seed and input read 0 at 1e-4 in that table, so that difference came from the simulator's tolerance (see the note on the first conversion at the simulator's tolerance).
