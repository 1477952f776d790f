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
| comparator | spice/sar_comparator.spice | StrongARM latch with an SR latch that has a reset input |
| buffers | spice/sar_buffers.spice | gated clock buffer and the inverters between the controller and the switches |
| core | spice/brasar_core.spice | both sides and the blocks above, with wire-load estimates |
| controller | rtl/sar_ctrl.sv | 13-clock frame, power-down as a state, glitch-free dual-edge switch controls |

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0 to 1.5 V, common mode 0.75 V, full scale ±1.5 V |
| vref | in | 1.5 V reference, also the n-well of the DAC drivers |
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 13 MHz, 13 clocks a conversion |
| rst_n | in | asynchronous reset of the controller |
| pd | in | power-down, high to sleep, synchronous to clk |
| data[9:0] | out | offset binary code, floor(512 + Vd / LSB) |
| valid | out | one clock high when data is new |

## Results

Every figure below is from the schematic (transistors with estimated wire loads; nothing is drawn yet), with the controller in the loop, and was made by CI's `signoff run` of signoff/brasar.toml (through `make check`) on a clean clone. The per-run values are in build/signoff/brasar/spec/table.md after a run.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| dc_error (-90, -30, +30, +90 %) | ±3 LSB | 0, 0, 0, 0 | 0, 0, 0, 0 | -1, 0, 0, +1 | convert |
| first_conversion | ±1 LSB | 0 at every input | 0 | 0 | convert |
| wake_edges | 1 edge | 1 | 1 | 1 | convert |
| function_error | 3 LSB | 1 | | | function |
| function_clocks | 13 | 13 | | | function |
| active_current | 150 uA | 37.6 | | | power |
| powerdown_current (85 C) | 1 uA | 0.010 | | | powerdown |
| comparator_offset (30 seeds, mean ± 3 sigma) | ±15 mV | -3.8 to +4.5 | | | comparator_offset |
| comparator_noise (stretch, an estimate from .noise) | 1.2 mV | 0.19 | 0.13 | 0.25 | comparator_noise |
| entry_plate_min (the project's own row) | -400 mV | -296 | -325 | -300 | entry |
| midscale edge by the transistor servo at N = 6 | | +0.12 LSB | +0.12 LSB | +0.12 LSB | agreement |

The block benches and their figures are in doc/blocks.md. The model rows (dnl_511, dnl_512, inl_full_scale and the model half of model_agreement), the logic and flow rows, the layout and the planted faults are not built yet and stand in signoff/pending.

## Use

On a fresh machine of the project's kind (with ngspice 45 and its Icarus bridge, Icarus Verilog 13, the SKY130 kit under $PDK_ROOT and `signoff`), from the repository's root:

```
make convert
```

converts the four DC inputs (-90, -30, +30 and +90 % of full scale) at the typical corner and prints the first and the steady-state code of each. The test command, which CI runs, is:

```
make check
```

It builds the controller, runs the Python and Icarus tests with pytest, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Sign-off

The project needs the `signoff` command of this machine. It judges every row of the specification at the tt, ss_cold and ff_hot corners, and only its last line SIGNOFF PASS means signed off. Until every part is built it ends on SIGNOFF OPEN, with each open item listed in signoff/pending with its reason.

A whole `make check` took 803 s of wall time on a clean clone of this machine (8 cores, benches on 6). The longest convert run took 149 s of CPU, a function run 146 s, and the transistor servo about 6 minutes a corner.
