# Mismatch

Random mismatch is run with the kit's mismatch models and fixed seeds by `make mismatch`, outside CI. It runs two benches: the two capacitor arrays alone, and the whole converter at its four DC inputs. Both use benches/mismatch.toml, which includes signoff/brasar.toml and adds the rows that ask for samples.

## Capacitor arrays

The dac_mismatch bench holds both arrays of the core, each an instance of sar_dac_array, so that one sample draws both sides independently. Every deck of a sample shares its seed, so two runs of a one-array bench would draw the same side twice. Each bit of 2^k units is one instance with m and mult both 2^k, as in the core, so the kit scales its draw as 1/sqrt(mult). The top plates sit at an AC ground through a source, each bottom plate is driven by its own AC source, and one .ac run at 10 kHz reads every bit from its source's current. The array's vss follows the bottom plates, so the plate wire loads carry no current.

Each run prints every bit and the dummy of both sides in fF (cp9_ff to cp0_ff and cpd_ff, cn9_ff to cnd_ff), the unit of each side (unit_p_ff, the side's total over 1024), each side's midscale step (step_p_units, step_n_units: bit 9 less the rest of the side, in units) and the midscale DNL that the two arrays alone would give (midscale_dnl_lsb: half the sum over both sides of bit 9 less bits 8 to 0, in units, less one). They are plain "name = number" lines in each run's log, for the real-number model to read.

The figures below are from the schematic, made by the first step of `make mismatch` (`signoff sim benches/mismatch.toml dac_mismatch`, run here one at a time), 30 samples (seeds 1 to 30) at each corner. Every corner uses the same seeds, so its draws are those of tt scaled by its own unit, which is 25 % larger at ss_cold (cap high) and 21 % smaller at ff_hot (cap low).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit (fF) | 5.445 | 6.791 | 4.304 |
| step_p_units, mean and sigma | -0.007, 0.096 | -0.007, 0.091 | -0.008, 0.102 |
| step_n_units, mean and sigma | -0.005, 0.087 | -0.005, 0.082 | -0.006, 0.092 |
| midscale_dnl_lsb, mean and sigma | -0.006, 0.060 | -0.006, 0.057 | -0.007, 0.064 |
| midscale_dnl_lsb, mean plus and minus 3 sigma | -0.187 to 0.174 | -0.177 to 0.164 | -0.198 to 0.185 |
| worst bit sigma in units (bit 9 of side p) | 0.048 | 0.045 | 0.051 |
| worst sigma of one unit (bit 0 of side p) | 0.34 % | 0.33 % | 0.37 % |

The kit's model gives one 1.5 x 1.5 um unit a sigma of 0.47 % um over the square root of its area after the corner's edge bias (1.65 x 1.65 um at tt), so about 0.285 % at tt. Over 30 samples the four single units (bit 0 and the dummy of each side) read 0.23 to 0.34 % at tt, in line with it. Bit 9 is counted against its own side's total, which holds bit 9, so its sigma in units is less than the 0.064 units that it has alone.

The midscale DNL budget of the brasar architecture (section Budgets) gives the capacitors 0.20 LSB at 3 sigma, which the row dac_midscale_mismatch of benches/mismatch.toml holds at every corner. It is met, with 1 % to spare at ff_hot, where the units are smallest. The budget was set at the expected sigma, so there is no margin beyond that of the whole DNL budget.

A run took 0.2 s of CPU (18.1 s of user time for the 90 runs, one at a time).

## Converter

The convert bench runs the whole converter with the controller in the loop at tt, at the four DC inputs, for ten mismatch samples (seeds 1 to 10). Its rows in signoff/brasar.toml ask for no samples, and `signoff sim --samples` draws only for rows that have them, so benches/mismatch.toml adds two rows at tt with 10 samples each: dc_error_mismatch on convert.error_lsb and first_conversion_mismatch on convert.first_delta_lsb. They hold each sample to the specification's limits of dc_error and first_conversion, because the error must hold on every die. `signoff sim` then also runs the four nominal cases of the included rows.

The figures below are from the schematic with the comparator extracted from its layout, made by `make mismatch SWEEP_JOBS=6` (`signoff sim benches/mismatch.toml convert --corner tt -j 6`) on the converter with power-down and reset entry through tracking and the converter benches at reltol 1e-4. The table gives dc_error, the steady code minus the ideal code, for each seed.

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
| mean, sigma | -0.6, 0.52 | 0, 0 | +0.3, 0.48 | +0.8, 0.42 |
| nominal devices | -1 | 0 | 0 | +1 |

Every sample is within ±3 LSB. first_conversion, the first code after power-down release minus the steady code, is 0 in all 40 runs, and wake_edges is 1 in all of them, so mismatch does not make the first conversion differ from the hundredth at these inputs. The nominal devices read -1 at -90 % and +1 at +90 %, so part of the error is a gain error that every seed shares.

A run took 106 s of CPU (4670 s of user time for the 44 runs, six at a time).

Two earlier runs of the same sweep, both at the converter benches' earlier reltol of 3e-4, are kept for the record. Before the comparator was drawn and before entry went through tracking, dc_error was -1 to +1 at every input and first_conversion 0 in all 40 runs, at 68 s of CPU a run. With the extracted comparator and the new entry, dc_error differed from the table above in three runs, seed 9 at -90 % (0 against -1) and seeds 1 and 3 at +90 % (+1 and 0 against 0 and +1), and first_conversion was -1 in one run (seed 1 at +90 %, first code 972 against a steady 973, an input 0.2 LSB below the edge of code 973), at 74 s of CPU a run. The same seed and input read 0 at 1e-4 in the table above, so that difference came from the simulator's tolerance (see the note on the first conversion at the simulator's tolerance).
