# Sampler linearity

The samplers' distortion is judged on the held analog sample, not on codes. A code spectrum of 64 conversions is set by the quantizer at about 65 to 71 dB of SFDR, which hides the switches, while the held sample carries the tracking error alone. In the MSB trial the DAC stands at midscale, so just before the comparator fires top_n − top_p is the sampled differential input times the arrays' attenuation. We read it once a frame over a coherent record of 64 frames and take THD and SFDR from its spectrum.

## Bench

The bench is benches/sampler_linearity.sp, run through benches/linearity.toml, which includes signoff/brasar.toml and sits outside signoff/, so CI never runs it. It builds the whole converter as the convert bench does (brasar_core.spice, brasar_top.spice and fixture.spice) with the controller in the loop through d_cosim, every leaf extracted from its layout and the samplers, drivers, vcm block and buffers with their fingers merged. The fixture's reltol of 1e-4, the configuration's xtrtol of 7 and the 2 ns print step with a 10 ns largest step are those of the convert bench.

- The input is a sine at 0.75 V common mode and −1 dBFS (1.337 V peak differential against the full scale of ±vref), fed to each input through the fixture's 1 kΩ source resistor.
- The sine runs from time 0, so it is present in the tracking during reset and in the first tracking phase. A frame that tracked a constant input would lack the tracking lag of the others.
- Its frequency is fin_cycles / (64 × 13 clock periods), coherent with the clock: 29/64 MHz near Nyquist and 3/64 MHz for the method's floor. Both are prime to 64, so every frame samples its own phase.
- The held sample is read where cmp_clk passes a tenth of vdd on its rising edge in clock 2 of each frame, before the latch kicks the top plates. It is printed with its instant within the frame (193.5 ns at tt and 193.6 to 193.7 ns at ss_cold, about 1.2 ns after the clock's falling edge).

The bench reads only top_p, top_n and cmp_clk, and places the frames from the fixture's clock period, so it runs unchanged once the samplers become a bootstrapped switch.

A record is split into four ngspice runs of 16 consecutive frames, each with one thread and its own folder. Each run releases reset at 95 ns and spends its first frame as a warm-up, which is not read. The sine's phase in run r is set so that the warm-up frame is frame 16r − 1 of the record, which makes the four runs one continuous record. The four runs of the 29/64 record at tt show this, since run 2 lies half a period of the sine after run 0 and read every sample with the opposite sign to within 0.13 mV.

## Analysis

brasar/linearity.py reads each run's log strictly. A missing or unparsed sample, a sample read outside clock 2, instants that spread over more than 1 ns, or a run with more frames than asked fails the record. It joins the runs and takes a 64-point DFT with no window.

| figure | definition |
|---|---|
| fundamental | peak amplitude of the held sample at fin (mV) |
| H3 | third harmonic against the fundamental (dBc) |
| THD | harmonics 2 to 9, each folded about Nyquist into its bin, against the fundamental (dBc) |
| SFDR | fundamental against the largest other bin above DC (dB) |

Near Nyquist the harmonics 2 to 9 of bin 29 fold into bins 6, 23, 12, 17, 18, 11, 24 and 5, and those of bin 3 stay in bins 6 to 27.

## Results

Transmission gates, extracted leaves with estimated top-level wiring, nominal devices (seed 1), on commit 88d4c60 by `make linearity SWEEP_JOBS=3` (build/linearity/linearity.md).

| corner | fin (MHz) | fundamental (mV) | H3 (dBc) | THD (dBc) | SFDR (dB) | H2 (dBc) | H5 (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 29/64 | 1287.0 | -70.8 | -70.5 | 70.8 | -91.2 | -85.6 |
| ss_cold | 29/64 | 1294.7 | -60.6 | -60.1 | 60.6 | -92.8 | -70.2 |
| ff_hot | 29/64 | 1277.5 | -75.7 | -74.5 | 75.7 | -89.4 | -81.7 |
| tt | 3/64 | 1287.3 | -90.3 | -84.0 | 88.4 | -90.9 | -88.4 |
| ss_cold | 3/64 | 1295.2 | -80.2 | -79.1 | 80.2 | -92.4 | -87.3 |
| ff_hot | 3/64 | 1277.7 | -84.5 | -78.7 | 81.4 | -89.4 | -81.4 |

The 3/64 record at ff_hot was stopped after its first run to leave the machine to CI, and was run again whole later on the same circuits (commit 29ea4cc, `python3 -m brasar.linearity run --corners ff_hot --records 3 --runs 4 --frames 16 --jobs 2`, the command that `make linearity` runs; 487 to 540 s of CPU a run). There the fifth harmonic (-81.4 dBc) sets SFDR and the second (-89.4 dBc) adds to THD; the fifth reads -81.7 dBc at 29/64 MHz as well, so at ff_hot the low-frequency figure is set by a distortion that does not come from tracking. Its source has not been traced.

Near Nyquist the third harmonic sets THD and SFDR at every corner, with the fifth next at ss_cold, and every even harmonic lies at −89 dBc or below. The fundamental is 0.96 to 0.97 of the input's 1337 mV, which is the arrays' attenuation. From 29/64 to 3/64 MHz the third harmonic falls by 19.5 dB at tt and 19.6 dB at ss_cold, close to the 19.7 dB (29/3) of a distortion that follows the input's slope. At 3/64 MHz it is therefore still the gates' tracking distortion and not the method's floor, and it still sets THD at ss_cold. At tt the second and fifth harmonics, which change little with frequency, join it, so the 3/64 record at tt (−84.0 dBc THD) is the best bound on the floor that these runs give.

The near-Nyquist distortion at ss_cold is the tracking distortion of the gates, and it is what the bootstrapped switch must remove.

### Bootstrapped switch

The same bench and script on the bootstrapped converter of the branch bootstrapped-switch, with the bootstrap circuit's third attempt (schematic) and every other leaf extracted, nominal devices, one record a corner by `python3 -m brasar.linearity run --corners CORNER --records 29 --runs 4 --frames 16 --jobs 2` (the command that `make linearity` runs) on commits eaeee3a (ss_cold) and e0f0dc1 (tt, ff_hot) of the branch bootstrapped-switch, whose circuits are the same, and the 3/64 MHz records at tt and ss_cold on e0f0dc1 with four runs at once.

| corner | fin (MHz) | fundamental (mV) | H3 (dBc) | THD (dBc) | SFDR (dB) | H2 (dBc) | H5 (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 29/64 | 1287.2 | -83.5 | -82.7 | 83.5 | -118.1 | -93.3 |
| ss_cold | 29/64 | 1294.7 | -81.2 | -79.8 | 81.2 | -117.1 | -88.8 |
| ff_hot | 29/64 | 1277.4 | -79.2 | -79.0 | 79.2 | -102.2 | -98.4 |
| tt | 3/64 | 1287.4 | -82.3 | -81.9 | 82.3 | -121.7 | -95.8 |
| ss_cold | 3/64 | 1295.4 | -82.1 | -81.6 | 82.1 | -121.0 | -95.1 |

Near Nyquist the switch lowers THD by 12.2 dB at tt, 19.7 dB at ss_cold, where the gates were worst, and 4.5 dB at ff_hot, so its spread over the corners is 3.7 dB where the gates' was 14.4 dB. At 3/64 MHz the switch reads -81.9 and -81.6 dBc of THD at tt and ss_cold, about what it reads near Nyquist, so its third harmonic of about -82 dBc does not come from tracking, and at tt the gates read lower there (-84.0 dBc). Its source, the method or a static part of the switch such as the charge its gates draw from the input, has not been traced. The switch is not the product, because it misses its stress row (failure note "Bootstrapped switch over the stress limit"), so the datasheet carries the gates' figures.

Each run of the switch's records took 631 to 754 s of CPU with three to eight other ngspice runs on the machine (774 to 910 s of wall time for the 29/64 MHz records).

## Run time

We first timed one short run at tt, a warm-up frame and two read frames (2.35 µs), which took 86.6 s of CPU and 89.0 s of wall time, about 11 s of it signoff's extraction and LVS of the six leaves (from its folder's file times). A run of 16 read frames and its warm-up simulates 16.35 µs in about 31,000 timepoints. The runs below went three at a time, while other work shared the machine's eight cores (load average from 4 to 10), and CPU time a run rose from 535 s to about 640 s as the load grew.

| corner | fin (MHz) | CPU a run (s) | wall a run (s) |
|---|---|---|---|
| tt | 29/64 | 534.4, 537.3, 534.5, 610.1 | 564.5, 566.7, 564.0, 759.4 |
| ss_cold | 29/64 | 613.7, 649.3, 635.5, 634.1 | 758.6, 804.6, 792.7, 790.1 |
| ff_hot | 29/64 | 603.3, 542.4, 542.3, 550.5 | 750.1, 589.3, 588.2, 596.6 |
| tt | 3/64 | 634.4, 602.0, 618.5, 618.4 | 769.3, 727.4, 742.8, 818.5 |
| ss_cold | 3/64 | 643.4, 636.0, 623.5, 644.1 | 866.2, 847.7, 861.5, 885.8 |

Runs 0 to 3 of each record are listed in order. The five records took 87 minutes of wall time, and all six should take about 100 minutes with three runs at once (an estimate).

## Running it

```
make linearity SWEEP_JOBS=3
```

runs every record, SWEEP_JOBS ngspice runs at once (two by default), and prints each run as it ends with its CPU time (the `signoff sim` call's and its children's, from resource) and wall time. LINEARITY_CORNERS, LINEARITY_RECORDS (the sine's periods a record, 29,3), LINEARITY_RUNS and LINEARITY_FRAMES choose the records. Each run's `signoff sim` output is build/linearity/CORNER/fin_CYCLES/run_R.log, and its deck and ngspice log are in the folder beside it. The table goes to build/linearity/linearity.md and linearity.csv (which also holds every harmonic), and the times to timing.csv. `make linearity-table` writes the table again from runs already made, and fails on a record whose runs are missing or incomplete.
