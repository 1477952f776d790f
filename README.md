# brasar

brasar is a 10-bit, 1 MS/s differential SAR ADC, hard IP on SKY130 with 1.8 V devices, for the power-management island of a processor, where it converts on-die supply and droop telemetry. It sleeps between readings, and its first conversion after power-down matches its hundredth: the comparator is dynamic, no block carries a bias current, every analog node is driven to a rail in power-down, and the common-mode divider is on only while the input is tracked.

The analog core is hand-written SPICE on the kit's devices (spice/), the controller is synthesisable SystemVerilog (rtl/) co-simulated in ngspice through d_cosim and Icarus Verilog, and the code-edge extractor is Python (brasar/).

## Block diagram

```
 vinp --[1k]--+--TG(k)--+                       +--TG(k)--+--[1k]-- vinn
              |         |                       |         |
        driver p(k)  bottom p(k)           bottom n(k)  driver n(k)
        (vref well)     |                       |       (vref well)
                    Cp(k) = 2^k units      Cn(k) = 2^k units
                        |                       |
                     top_p ---- short ---- top_n
                        |   \               /   |
                        |    top switches       |
                        |          vcm <- divider of vref, on while tracking
                        +------+     +----------+
                               |     |
                         StrongARM comparator + SR latch --> comp
                                      ^
 clk -> gated clock buffer -> sar_ctrl (d_cosim) -> interface buffers -> TGs, switches, drivers, comparator clock
 pd, rst_n ---------------------^     |
                                      +--> data[9:0], valid
```

| block | file | contents |
|---|---|---|
| DAC array | spice/sar_dac_array.spice | one side: 1024 units of cap_mim_m3_1 (1.5 x 1.5 um), bits 9 to 0 and a dummy |
| DAC driver | spice/sar_dac_driver.spice | split-gate inverter a bit, pfet on the vref well, nfet to vss |
| sampler | spice/sar_sampler.spice | low-threshold transmission gate a bit, scaled with the bit |
| common mode | spice/sar_vcm.spice | top-plate switches, short, switched res_high_po divider, power-down pull-downs |
| comparator | spice/sar_comparator.spice, layout/sar_comparator.py | StrongARM latch with an SR latch that has a reset input, drawn by a klayout.db script |
| buffers | spice/sar_buffers.spice | gated clock buffer and the inverters between the controller and the switches |
| core | spice/brasar_core.spice | both sides and the blocks above, with wire-load estimates for the blocks not yet drawn |
| controller | rtl/sar_ctrl.sv | 13-clock frame, power-down as a state entered through one clock of tracking, glitch-free dual-edge switch controls |

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0 to 1.5 V, common mode 0.75 V, full scale ±1.5 V |
| vref | in | 1.5 V reference, also the n-well of the DAC drivers |
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 13 MHz, 13 clocks a conversion |
| rst_n | in | asynchronous reset of the controller, released while clk is low; while it is low the samplers track the input and the clock runs |
| pd | in | power-down, high to sleep, synchronous to clk |
| data[9:0] | out | offset binary code, floor(512 + Vd / LSB) |
| valid | out | one clock high when data is new |

## Results

Every converter figure below is from transistors with the controller in the loop, the comparator extracted from its layout and the other blocks from their schematics with estimated wire loads ("schematic, comparator extracted"). The comparator's own figures are from its extracted netlist ("extracted"). All were made by CI's `signoff run` of signoff/brasar.toml and signoff/sar_comparator.toml (through `make check`) on a clean clone. The per-run values are in build/signoff/NAME/spec/table.md after a run.

| row | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|
| dc_error (-90, -30, +30, +90 %) | ±3 LSB | -1, 0, 0, +1 | 0, 0, 0, 0 | -1, 0, 0, +1 | schematic, comparator extracted | convert |
| first_conversion (-90, -30, +30, +90 %) | ±1 LSB | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | schematic, comparator extracted | convert |
| wake_edges | 1 edge | 1 | 1 | 1 | schematic, comparator extracted | convert |
| function_error | 3 LSB | 1 | | | schematic, comparator extracted | function |
| function_clocks | 13 | 13 | | | schematic, comparator extracted | function |
| active_current | 150 uA | 39.3 | | | schematic, comparator extracted | power |
| powerdown_current (85 C) | 1 uA | 0.0088 | | | schematic, comparator extracted | powerdown |
| comparator_offset (30 seeds, mean ± 3 sigma) | ±15 mV | -3.78 to +3.21 | | | extracted | comparator_offset |
| comparator_noise (stretch, an estimate from .noise) | 1.2 mV | 0.17 | 0.12 | 0.22 | extracted | comparator_noise |
| comparator_speed (1 mV at 0.70 V common mode, the project's own row) | 20 ns | 6.58 | 15.71 | 4.11 | extracted | comparator_speed |
| entry_plate_min (the project's own row) | -400 mV | -279 | -261 | -285 | schematic, comparator extracted | entry |
| entry_asleep_float (the project's own row) | 0 ns | 0 | 0 | 0 | schematic, comparator extracted | entry |
| overrange_wrap (-120 to +120 %, the project's own row) | 0 codes | 0 | | | schematic, comparator extracted | overrange |
| overrange_recovery (+30 % after +120 %, the project's own row) | ±1 LSB | 0 | | | schematic, comparator extracted | overrange |
| midscale edge by the transistor servo at N = 6 | | -0.12 LSB | -0.12 LSB | -0.12 LSB | schematic, comparator extracted | agreement |

The planted faults of this stage are caught in the same run: a vcm pull-down whose drain is written as top_p fails entry_asleep_float at every corner, and a layout that leaves out the vias tying the comparator's n-well ring to vdd fails LVS.

The block benches and their figures are in the Block benches note, the block benches at the crossings of the corners in the Crossings note, and the fixed-seed mismatch runs of the two capacitor arrays and of the converter in the Mismatch note. The model rows (dnl_511, dnl_512, inl_full_scale and the model half of model_agreement), the logic and flow rows, and the planted model and logic faults are not built yet and stand in signoff/pending, with the specification's later work.

## Comparator layout

![sar_comparator layout](doc/sar_comparator_layout.png)

The comparator is 17.17 um by 45.49 um (781 um², signoff's sar_comparator.area_um2), with 155.8 fF of extracted wiring. Its input pair is eight 2 um fingers a device in two rows, common-centroid with dummies at the row ends, and the cell is its own mirror image once the p and n nets are exchanged, except for the one-sided reset devices of the SR latch. `make layout` writes build/layout/sar_comparator.gds, and `make layout-plot` redraws the picture from it.

## Use

On a fresh machine of the project's kind (with ngspice 45 and its Icarus bridge, Icarus Verilog 13, KLayout's Python module in $PYTHON_EXE, the SKY130 kit under $PDK_ROOT and `signoff`), from the repository's root:

```
make convert
```

converts the four DC inputs (-90, -30, +30 and +90 % of full scale) at the typical corner and prints the first and the steady-state code of each. The test command, which CI runs, is:

```
make check
```

It builds the controller and the comparator's layout, runs the Python and Icarus tests with pytest, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

Longer runs, none of them in CI, are make targets whose results are recorded in doc/:

| target | what it runs | record |
|---|---|---|
| make blocks | the five block benches at tt, ss_cold and ff_hot | Block benches note |
| make crossings | the block benches and the comparator offset bench at the crossings of the corners (benches/crossings.toml) | Crossings note |
| make mismatch | both capacitor arrays at 30 seeds at every corner, and the converter at 10 seeds at tt (benches/mismatch.toml) | Mismatch note |
| make layout-plot | the picture of the comparator's layout | doc/sar_comparator_layout.png |

## Sign-off

The project needs the `signoff` command of this machine. It judges every row of the specification at the tt, ss_cold and ff_hot corners, and only its last line SIGNOFF PASS means signed off. Until every part is built signoff/brasar.toml ends on SIGNOFF OPEN, with each open item listed in signoff/pending with its reason. signoff/sar_comparator.toml, the drawn comparator on its own, ends on SIGNOFF PASS.

A whole .ci/run took 600 s of wall time on a clean clone of this machine with an empty HOME (8 cores, benches on 6). By ngspice's own elapsed time a run, with six runs at once, the longest convert run took 117 s, function 117 s, power 93 s, overrange 74 s, powerdown 45 s, entry 38 s, and the transistor servo 229 s a corner over its six runs. The comparator's own configuration, with its DRC, LVS, extraction and layout fault, took under a minute.
