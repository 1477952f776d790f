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
| DAC array | spice/sar_dac_array.spice, layout/sar_dac_array.py | one side: 1024 units of cap_mim_m3_1 (1.5 x 1.5 um), bits 9 to 0 and a dummy, point-symmetric inside a ring of dummies |
| DAC driver | spice/sar_dac_driver.spice, layout/sar_dac_driver.py | split-gate inverter a bit, pfet on the vref well, nfet to vss |
| sampler | spice/sar_sampler.spice, layout/sar_sampler.py | low-threshold transmission gate a bit, scaled with the bit |
| common mode | spice/sar_vcm.spice, layout/sar_vcm.py | top-plate switches, short, switched res_high_po divider of 1.41 x 16.9 um resistors, power-down pull-downs, top_p and top_n devices mirrored |
| comparator | spice/sar_comparator.spice, layout/sar_comparator.py | StrongARM latch with an SR latch that has a reset input |
| buffers | spice/sar_buffers.spice, layout/sar_buffers.py | gated clock buffer and the inverters between the controller and the switches, in one row |
| core | spice/brasar_core.spice | both sides and the blocks above, with estimated loads for the wires between leaves from a floorplan |
| controller | rtl/sar_ctrl.sv | 13-clock frame, power-down as a state entered through one clock of tracking, glitch-free dual-edge switch controls |

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0 to 1.5 V, common mode 0.75 V, full scale ±1.5 V |
| vref | in | 1.5 V reference, also the n-well of the DAC drivers |
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 13 MHz, 13 clocks a conversion |
| rst_n | in | asynchronous reset of the controller, released while clk is low, within a quarter period of the falling edge; while it is low the converter tracks the input with its top plates held at vcm, whatever pd is, and the clock runs |
| pd | in | power-down, high to sleep, synchronous to clk |
| data[9:0] | out | offset binary code, floor(512 + Vd / LSB) |
| valid | out | one clock high when data is new |

## Results

Every converter figure below is from transistors with the controller in the loop, every leaf (the comparator, both DAC arrays, samplers and drivers, the vcm block and the buffers) extracted from its layout, and estimated loads for the wires between the leaves ("extracted leaves, estimated top-level wiring"). The comparator's own figures are from its extracted netlist, and each leaf's own row from that leaf extracted with its loads ("extracted"). The model rows are from the real-number model, whose parameters come from block runs of the same extracted leaves at the same corner and seed ("model"). The logic rows run the controller's RTL around the ideal model in Icarus, and the flow rows the routed controller. All were made by CI's `signoff run` of signoff/brasar.toml and the six leaf configurations (through `make check`) on a clean clone of commit b3d9d60. The per-run values are in build/signoff/NAME/spec/table.md after a run.

| row | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|
| dc_error (-90, -30, +30, +90 %) | ±3 LSB | -1, 0, 0, +1 | 0, 0, 0, +1 | -1, 0, 0, +1 | extracted leaves, estimated top-level wiring | convert |
| first_conversion (-90, -30, +30, +90 %) | ±1 LSB | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | extracted leaves, estimated top-level wiring | convert |
| wake_edges | 1 edge | 1 | 1 | 1 | extracted leaves, estimated top-level wiring | convert |
| first_code_after_reset (rst_n low 2 us from the operating point, -90 and +90 %, first minus third code, the project's own row) | ±1 LSB | 0, 0 | 0, 0 | 0, 0 | extracted leaves, estimated top-level wiring | reset_release |
| first_code_after_reset_error (the same at 0.80 V input common mode, first code minus ideal, the project's own row) | ±3 LSB | 0, +1 | 0, 0 | 0, +1 | extracted leaves, estimated top-level wiring | reset_release |
| function_error | 3 LSB | 1 | | | extracted leaves, estimated top-level wiring | function |
| function_clocks | 13 | 13 | | | extracted leaves, estimated top-level wiring | function |
| active_current | 150 uA | 44.4 | | | extracted leaves, estimated top-level wiring | power |
| powerdown_current (85 C) | 1 uA | 0.0088 | | | extracted leaves, estimated top-level wiring | powerdown |
| comparator_offset (30 seeds, mean ± 3 sigma) | ±15 mV | -4.78 to +3.90 | | | extracted | comparator_offset |
| comparator_noise (stretch, an estimate from .noise) | 1.2 mV | 0.20 | 0.14 | 0.26 | extracted | comparator_noise |
| comparator_speed (1 mV at 0.68 V common mode, the project's own row, signoff/sar_comparator.toml) | 20 ns | 6.42 | 16.93 | 3.85 | extracted | comparator_speed |
| dac_midscale_dnl (two arrays, 30 seeds, mean ± 3 sigma, the project's own row, signoff/sar_dac_array.toml) | ±0.25 LSB | -0.189 to +0.227 | -0.183 to +0.219 | -0.195 to +0.234 | extracted | dac_mismatch |
| sampler_tracking (into the extracted arrays and drivers, the project's own row, signoff/sar_sampler.toml) | 10 ns | 7.56 | 9.39 | 6.22 | extracted | sampler_tracking |
| dac_settling (MSB plate into the extracted array, the project's own row, signoff/sar_dac_driver.toml) | 4 ns | 2.38 | 3.46 | 1.69 | extracted | dac_settling |
| vcm_tracking (into both extracted arrays with their samplers and drivers and the comparator, the project's own row, signoff/sar_vcm.toml) | 40 ns | 27.90 | 37.33 | 20.10 | extracted | vcm_tracking |
| clock_gate (rising edges of clk_g while gated, the project's own row, signoff/sar_buffers.toml) | 0 | 0 | 0 | 0 | extracted | clock_gate |
| entry_plate_min (the project's own row) | -400 mV | -313 | -288 | -327 | extracted leaves, estimated top-level wiring | entry |
| entry_asleep_float (the project's own row) | 0 ns | 0 | 0 | 0 | extracted leaves, estimated top-level wiring | entry |
| overrange_wrap (-120 to +120 %, the project's own row) | 0 codes | 0 | | | extracted leaves, estimated top-level wiring | overrange |
| overrange_recovery (+30 % after +120 %, the project's own row) | ±1 LSB | 0 | | | extracted leaves, estimated top-level wiring | overrange |
| dnl_511 (servo at N = 10, 30 seeds, mean ± 3 sigma) | ±0.5 LSB | -0.202 to +0.233 | -0.184 to +0.222 | -0.269 to +0.302 | model | model |
| dnl_512 (servo at N = 10, 30 seeds, mean ± 3 sigma) | ±0.5 LSB | -0.192 to +0.128 | -0.131 to +0.089 | -0.222 to +0.138 | model | model |
| inl_full_scale (stretch, endpoint INL, 30 seeds, mean + 3 sigma) | 1 LSB | 0.368 | 0.276 | 0.432 | model | model |
| dnl_511_typical (nominal devices, the project's own row) | ±0.5 LSB | -0.049 | | | model | model |
| model_agreement (midscale edge, model less transistors) | ±0.5 LSB | -0.155 | +0.018 | -0.155 | model, and extracted leaves, estimated top-level wiring | agreement |
| midscale edge by the transistor servo at N = 6 | | +0.119 LSB | -0.119 LSB | +0.119 LSB | extracted leaves, estimated top-level wiring | agreement |
| logic_bench (failed checks of 130712, 1091 conversions) | 0 | 0 | | | RTL with the ideal model | logic |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | RTL with the ideal model | logic |
| flow_setup_slack (worst of slow and fast) | 0 ns | 2.02 | | | routed controller, OpenRCX | flow |
| flow_hold_slack (worst of slow and fast) | 0 ns | 0.12 | | | routed controller, OpenRCX | flow |
| flow_violations (detailed routing and KLayout DRC) | 0 | 0 | | | routed controller | flow |

Five planted faults are caught in the same run. A vcm pull-down whose drain sits on a stray net vcm_pd, in the schematic and the drawing alike, fails entry_asleep_float at every corner, a controller whose bit decisions end one clock early, so the LSB is never decided, fails logic_bench (14556 failed checks), and one unit of bit 8 drawn onto the bar of bit 9 in the array's layout fails dnl_511_typical (dnl_511 +2.10 LSB), all in signoff/brasar.toml. A comparator layout that leaves out the vias tying its n-well ring to vdd fails the comparator's LVS, and an array layout whose bit-0 exit is strapped to the dummy's fails the array's LVS.

A bootstrapped sampling switch was built in place of the transmission gates, with its own controller phase, stress and reset benches, and run through the converter's rows. It misses its stress row after three recorded attempts, and entry_plate_min at tt and ss_cold, so the gates stay the product and the switch is kept on the branch bootstrapped-switch (the failure note "Bootstrapped switch over the stress limit", and bootstrapped_switch and sar_bootstrap in signoff/pending). Its held sample near Nyquist reads -79.8 dBc of THD at ss_cold against the gates' -60.1 dBc THD at ss_cold (Sampler linearity note). The same stress bench on the gates finds their pfets above 1.95 V for 31.6, 8.2 and 39.0 ns at tt, ss_cold and ff_hot while power-down is entered; the DAC drivers' nfets and pfets on the same plates see the same gate-to-plate voltage and are not read by the bench. No row judges this yet (failure note "Sampler pfets over 1.95 V while power-down is entered", sampler_stress in signoff/pending).

With the vcm block drawn, each top plate carries about 28 fF more to vss (ctop_p_ff 239.6 against 211.2 fF at tt, from the model's block runs), and entry_plate_min at ff_hot moved from -367 to -324 mV. The vcm divider's resistors were shortened for the drawn load, so the active current rose from 42.8 to 44.4 uA at tt, and the drawn buffers' 733 extracted capacitors make a converter run about a fifth slower with the same codes. The capacitor-only midscale DNL misses the 0.20 LSB that the midscale DNL budget gives the capacitors in the recorded `make mismatch` (+0.234 LSB at ff_hot, listed in signoff/pending), while the array's own row at 0.25 LSB and the converter's rows dnl_511 and dnl_512 are met.

The block benches and their figures are in the Block benches note, the block benches at the crossings of the corners in the Crossings note, the fixed-seed mismatch runs of the two capacitor arrays and of the converter in the Mismatch note, the model and its block runs in the Real-number model note, the array's drawing and its coupling in the DAC array layout note, and the controller's flow in the Controller flow note. The model's gain term, the comparator's kickback against the drivers, and the agreement at codes 128 and 896 before and after it are in the Real-number model note, and the servo over every code, its study of the simulator's noise and its trial over codes 480 to 544 in the Servo over every code note. The held-sample distortion of both switches is in the Sampler linearity note. The brasar datasheet gathers the figures for the IP's users. The specification's later work, the full run of the servo over every code and a bootstrapped sampling switch as the product, stands in signoff/pending.

## Layout

Every leaf is drawn, each by one short klayout.db script in layout/ that shares the drawing primitives of layout/primitives.py, and each is signed off on its own by a configuration of kind analog at the three corners: DRC in KLayout and Magic, LVS, extraction and one row on that block alone. `make layout` writes build/layout/CELL.gds for every leaf, and `make layout-plot` redraws the pictures in doc/. The wires between the leaves are not drawn. The sizes, areas, wiring and rows below are signoff's figures from CI's run of commit 1c89fc3.

| cell | size (um) | area (um²) | extracted wiring (fF) | matching | its own row |
|---|---|---|---|---|---|
| sar_comparator | 17.17 x 43.99 | 755 | 153.8 | input pair common-centroid in two rows with end dummies, cell mirrored about its centre | comparator_speed, 1 mV at 0.68 V common mode, at most 20 ns |
| sar_dac_array | 102.3 x 120.75 | 12353 | 1192.4 | every bit in units point-symmetric about the centre, bits 9 to 6 in whole columns, inside a ring of dummies | dac_midscale_dnl, capacitor-only midscale DNL of two arrays, mean ± 3 sigma of 30 seeds, within ±0.25 LSB |
| sar_sampler | 43.55 x 7.25 | 316 | 93.1 | the unit gate of bit 5 repeated for the upper bits, every finger wired alike | sampler_tracking, tracking time constant into the extracted arrays and drivers at most 10 ns |
| sar_dac_driver | 27.60 x 7.02 | 194 | 43.7 | every pull-up and pull-down wider than the minimum built of equal 0.75 um fingers, so each bit has the same time constant | dac_settling, MSB plate time constant into the extracted array at most 4 ns |
| sar_vcm | 17.65 x 40.13 | 708 | 73.8 | the pull-downs, top switches and the short in halves mirrored about the centre with top_p and top_n exchanged, the two divider resistors side by side on the centre line | vcm_tracking, vcm time constant into both extracted arrays, with their samplers, drivers and the comparator, at most 40 ns |
| sar_buffers | 146.76 x 7.55 | 1108 | 267.4 | none; one row of gates, the drivers' gates of side p, the common mode, the comparator, the clock gate, the samplers and side n's drivers' gates mirrored | clock_gate, rising edges of clk_g while the clock is gated, 0 |

![sar_dac_array layout](doc/sar_dac_array_layout.png)

The array's units are coloured by bit. Bits 9 to 6 fill whole columns in pairs of columns mirrored about the centre, and each run of one bit in a column is one met3 sheet taken straight down to its bar, so those bits carry no bus under the plates. Bits 5 to 1, bit 0 and the dummy share two columns, point images of each other, with bit 0 and the dummy as one pair at their ends. Bits 9 and 8 then carry 0.40 and 0.34 fF a unit of bottom-plate wiring, against 2.75 fF in a first checkerboard drawing with full-height buses, which made the samplers and the drivers miss their rows (the failure note "DAC array bottom plates loaded by their buses"). Coupling from top to a bit adds to that bit's weight, so the two columns beside the shared ones repeat their breaks and lines in bit 9. Top couples 0.64 to 0.65 fF a unit to every bit from 2 to 9, and the coupling leaves -0.013 LSB at midscale (the DAC array layout note, from the extracted netlist of the array's own sign-off run).

![sar_comparator layout](doc/sar_comparator_layout.png)

![sar_sampler layout](doc/sar_sampler_layout.png)

![sar_dac_driver layout](doc/sar_dac_driver_layout.png)

![sar_vcm layout](doc/sar_vcm_layout.png)

The vcm block's switch row sits against the comparator's inputs, with the top_p and top_n devices mirrored so that both top plates see the same diffusion, gate overlap and coupling to the clocked gates (0.586 fF to shrt_en and 0.509 fF to top_en each, from the extracted netlist). The divider's resistors are res_high_po at the kit width of 1.41 um and 16.9 um long, where the schematic had 1 um, which the kit cannot draw. On the drawn arrays, with their bottom plates held through the samplers as in tracking, resistors as resistive as before gave a vcm time constant of 42.3 ns at ff_rc_high, so they were shortened (the failure note "vcm time constant over its limit on the drawn arrays").

![sar_buffers layout](doc/sar_buffers_layout.png)

The buffers are one row of gates between vdd and vss rails on strapped tap strips, inputs leaving in met2 at the bottom edge and outputs at the top. Every device has the schematic's width and length, and the clock gate sits in the middle of the row with its clk input on one short met1 track.

The converter benches simulate the comparator and both arrays from Magic's netlists, each array with one instance a unit and so one mismatch draw a unit. The samplers, the drivers, the vcm block and the buffers are simulated from Magic's netlists with the parallel fingers of each device merged back into one instance with m and mult equal to their count (brasar/merge_fingers.py, `make extracted`), with every extracted capacitance kept. signoff matches the merged netlists to the schematics. Merging keeps the converter at 339 MOS instances, the count of the schematics. The core's loads for the wires between leaves are estimates from a floorplan at about 0.2 fF/um, written beside each load in spice/brasar_core.spice, with equal loads on top_p and top_n.

## Controller layout

The controller is synthesised, placed and routed by the machine's stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk, flow/sar_ctrl.sdc), timed at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) standard-cell corners at 13 MHz with a 5 % derate. It holds 334 cells besides fill and tap cells (78 flip-flops), 4004 um² of them in a 7331 um² core, by the flow bench of CI's run. The flow's own LVS is not run, because it cannot read the platform's netlist of the tie cell (see the failure note "Stock flow LVS cannot read the platform's CDL"), so the routed controller has not been compared with its netlist.

## Use

On a fresh machine of the project's kind (with ngspice 45 and its Icarus bridge, Icarus Verilog 13, KLayout's Python module in $PYTHON_EXE, the SKY130 kit under $PDK_ROOT and `signoff`), from the repository's root:

```
make convert
```

converts the four DC inputs (-90, -30, +30 and +90 % of full scale) at the typical corner and prints the first and the steady-state code of each. The test command, which CI runs, is:

```
make check
```

It builds the controller, the layout of every leaf and the merged netlists of the sampler, the drivers, the vcm block and the buffers, runs the Python and Icarus tests with pytest, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

Longer runs, none of them in CI, are make targets whose results are recorded in doc/:

| target | what it runs | record |
|---|---|---|
| make blocks | the five block benches at tt, ss_cold and ff_hot | Block benches note |
| make crossings | the block benches and the comparator offset bench at the crossings of the corners (benches/crossings.toml) | Crossings note |
| make common-mode | the convert bench at input common modes of 0.70 and 0.80 V and ±90 % at ss_cold, ff_hot and the leakiest crossing | Crossings note |
| make mismatch | both capacitor arrays at 30 seeds at every corner, and the converter at 10 seeds at tt (benches/mismatch.toml) | Mismatch note |
| make model | the model bench on nominal devices at tt, ss_cold and ff_hot | Real-number model note |
| make model-samples | the model bench with the rows' 30 seeds at each corner, as CI draws them | Real-number model note |
| make logic | the self-checking bench on the ideal model in Icarus (about 4 s) | Results above |
| make flow | the controller through the OpenROAD flow, once, into build/sim/flow | Controller flow note |
| make agreement | the agreement bench at codes 128 and 896 at tt, ss_cold and ff_hot (benches/agreement.toml) | Real-number model note |
| make servo-full | the servo at N = 6 over codes SERVO_FIRST to SERVO_LAST (1 to 1023) at tt on the extracted converter in SERVO_RANGES (8) ngspice runs at once, then the model's servo at N = 10 over the same codes (benches/servo.toml) | Servo over every code note |
| make linearity | the sampler linearity bench's records, 29/64 and 3/64 MHz at -1 dBFS, at tt, ss_cold and ff_hot, each record in four ngspice runs of 16 frames (benches/linearity.toml) | Sampler linearity note |
| make stress | the stress bench (time above 1.95 V on the samplers' devices through frames, entries, a reset and wake-ups) at tt, ss_cold, ff_hot and ff, 85 C, 1.71 V | Block benches note |
| make plots | the runs behind the datasheet's curves, then its pictures in doc/ (needs matplotlib: pip install -e '.[plots]') | brasar datasheet |
| make layout-plot | the pictures of the drawn leaves | doc/*_layout.png |

## Sign-off

The project needs the `signoff` command of this machine. It judges every row of the specification at the tt, ss_cold and ff_hot corners, and only its last line SIGNOFF PASS means signed off. Besides signoff/brasar.toml, which holds the specification's rows, each leaf has a configuration of its own (signoff/sar_comparator.toml, sar_dac_array.toml, sar_sampler.toml, sar_dac_driver.toml, sar_vcm.toml and sar_buffers.toml). signoff/pending lists the specification's later work, the full run of the servo over every code and the bootstrapped switch with its circuit not drawn, which no row of the product judges, the samplers' stress in power-down entries, which no row judges yet, the capacitor budget that the recorded `make mismatch` misses (see the Mismatch note), and CI's time against its 30-minute aim.

A whole .ci/run took 2423 s of wall time and 16461 s of CPU on a clean clone of commit b3d9d60 with an empty HOME (8 cores, benches on 8), which is the run behind every figure above unless a row says otherwise. On the same machine one convert run at ss_cold and +90 %, alone, took 300.9 s of ngspice time (298.6 s of analysis, 305.1 s of user time for the whole `signoff sim` call, commit b0c5ccc, whose circuits CI's commit keeps), which is this machine's speed reference. CI's CPU is held under 65 times it, 19,560 s here, so that two cores of a slower machine of this kind finish inside CI's 120 minutes; this run used 54.7 times. That is still over the 30 minutes of wall time that CI aims at, listed in signoff/pending (ci_time). With eight runs at once, by ngspice's own elapsed time a run, the convert runs took 385 to 492 s, function 411 s, power 236 s, overrange 187 s, entry 90 to 101 s, powerdown 121 s, reset_release 99 to 120 s over its twelve runs, and the transistor servo 528 to 544 s a corner over its six runs. A model run took 57.6 s of CPU on average over its 91 runs, by the block runs and servo that each run's log counts. On an earlier session's machine, the record of commit e695838 read 85 to 126 s a convert run with six at once.

Drawing the arrays, samplers and drivers cost the converter benches nothing measurable, and drawing the buffers made a convert run about a fifth slower. One convert run at ss_cold and +90 %, alone on an earlier session's machine, took 86.8 s of ngspice time before their layout keys, with 339 MOS and 161 capacitors once the subcircuits were expanded, 1982 equations and 17542 accepted timepoints. On the drawn leaves it took 85.5 s, with the same 339 MOS and 1982 equations, 3082 capacitors and 17683 timepoints, because the arrays' units add elements and no node and the merged fingers keep the schematics' MOS count. With the buffers drawn, two convert runs side by side at tt and +90 % on a loaded machine took 208.6 s with the buffers' schematic and 249.7 s with their merged extraction, with the same codes and 17667 and 17448 timepoints. The extraction keeps the schematic's 198 devices but adds 733 capacitors, 434 of them between signal nets, and cost is never cut by dropping them. The drawn vcm block cost nothing measurable in the same way (188.7 s with its schematic, 182.5 s drawn).
