# Bootstrapped switch over the stress limit

We built a bootstrapped sampling switch to replace the transmission gates, ran the converter's rows on it, and kept the transmission gates as the product, because the switch misses two rows: its stress row, where some device of the bootstrap circuits or samplers spends time above 1.95 V at every corner, and entry_plate_min at tt and ss_cold. The bootstrapped converter is kept whole on the branch bootstrapped-switch of this repository, with its circuit, benches and notes.

## What was built

- A bootstrap circuit a side (spice/sar_bootstrap.spice on the branch, schematic only): a 1.57 pF MIM boost capacitor charged across vdd while the switch is off, in reset and in power-down too, and placed between the input and the gate net while tracking. A ready output rises once the boosted gate has fallen.
- Samplers of one standard nfet a bit (0.75 / 0.15 um for bit 5, copies for bits 6 to 9, the narrowest device below), redrawn without their pfets (131 um2 against 316 um2). The sampler's own configuration ends on SIGNOFF PASS on the branch, with a tracking time constant of 6.99, 8.47 and 5.73 ns at tt, ss_cold and ff_hot (sampler_tracking, extracted sampler with the bootstrap circuit's first schematic, against 7.56, 9.39 and 6.22 ns for the gates).
- A controller for the switch: every tracking phase starts with every plate at vref, the short closed and the top plates floating in the first half of clock 0, the gates boost on its falling edge, and every DAC driver is held off until both ready outputs have risen. Reset opens the samplers, the top switches and the comparator, closes the short and holds the drivers, and the entry to the power-down state then follows on the clock edges, first taking every plate to vref. Its Icarus test covers reset and entry at every clock, and the logic bench reset in every clock, with no failure (1108 conversions, 137897 checks).
- A stress bench on the whole converter (steady frames at +90 and -90 % of full scale, power-down entered in clocks 2 to 7, reset falling in clock 5, and the wake-ups) and a reset-release bench, each with its row.

## Attempts at the stress limit

The circuit's own stress bench (three frames, one side at 1.425 V and the other at 0.075 V, schematic bootstrap and sampler with the extracted array and drivers) reads the time that the worst device spends above 1.95 V, gate to body counted only while the channel is off.

| attempt | change | own bench, worst device (ns above, peak) | converter's stress bench |
|---|---|---|---|
| 1, commit 2c064c6 | first cut: gate pulled down through an nfet cascode with its gate at vdd | 0.31 / 0.40 / 0.61 ns at tt / ss_cold / ff_hot, 2.26 / 2.34 / 2.18 V on the cascode | 7.77 / 12.36 / 4.77 ns, 2.46 / 2.49 / 2.42 V |
| 2, commit 08cfdbd | bottom plate pulled to vss first while the pass pfet still joins the top plate to the gate, cascode pull-down started about a nanosecond later, bottom plate held at vss into the first nanosecond of tracking | 0 / 0 / 0.50 ns, ff_hot 2.02 V on the input nfet and the pass pfet's follower | not run |
| 3, commit 762029b | attempt 2 resized: wider pass pfet, slower bottom-plate and gate pull-downs, delay stage loaded at both rails | 0 at every corner and at ff, 85 C, 1.71 V; least margin 16 mV at ff_hot | 7.73 / 12.35 / 4.99 ns, 2.23 / 2.32 / 2.19 V on the sampler switches of bits 4 to 6 and 9 |

The converter's figures for attempt 1 come from the whole `make check` of the branch (commit fb4bd2d), and those for attempt 3 from `signoff sim signoff/brasar.toml stress --corner tt,ss_cold,ff_hot` on the branch (commit 2082a37, with the bench's time-out raised from 10 to 20 minutes as committed in e0f0dc1). Both runs named the ready nets wrongly and left the ready gate's four devices unread; every other device was read.

The first cut's cascode carries the boosted gate less its own source, at least vin plus a threshold, over 2 V at the top of the input range, whatever its size. Attempt 3 removes that by letting the gate fall with the top plate first, but its narrower input nfet leaves the bottom plate behind the input as the input settles at the start of tracking, and inside the converter the input moves far more than in the circuit's own bench: the plates come from vref, so each input jumps toward vref through its 1 kohm and settles back with the arrays' time constant. A gate that stands the capacitor's voltage above a lagging bottom plate is then more than that above the input. This is our reading of where the sampler switches' overstress comes from; it has not been traced node by node. The converter's stress bench was first run on attempt 3, so the circuit's own bench, which holds the input stiffer, missed the case.

A further side-effect of attempt 3 is left open as well: ready rises with the gate still at 0.43 to 0.69 V, so the drivers start a few nanoseconds before the switches are fully off (the bootstrap note on the branch).

## The switch's other figures

The rows below are from the whole `make check` of the branch with the first circuit (commit fb4bd2d, a worktree run with four benches at once, not a clean clone), except where a row names another run. The gates' figures are those of the product, from CI's run of commit 09c7138 unless named.

| row | limit | bootstrapped switch, tt / ss_cold / ff_hot | status |
|---|---|---|---|
| dc_error (-90, -30, +30, +90 %) | ±3 LSB | 0, 0, 0, +1 / 0, not measured, 0, +1 / 0, 0, 0, +1 | met where measured |
| first_conversion | ±1 LSB | 0 at every input and corner run | met |
| wake_edges | 1 | 1 / 1 / 1 | met |
| first_code_after_reset (-90, +90 %) | ±1 LSB | 0, 0 / 0, 0 / 0, 0 | met |
| function_error, function_clocks | 3 LSB, 13 | 1, 13 at tt | met |
| active_current | 150 uA | 40.1 uA at tt (11.7 from vdd, 28.4 from vref) | met |
| powerdown_current (85 C) | 1 uA | 0.035 uA at tt, no logic node off a rail | met |
| entry_plate_min | -400 mV | -446 / -468 / -378 mV | missed at tt and ss_cold |
| entry_asleep_float | 0 ns | 0 / 0 / 0 | met |
| model_agreement | ±0.5 LSB | +0.083 / +0.018 / +0.083 LSB | met |
| logic_bench | 0 | 0 failed of 137897 checks, 1108 conversions | met |
| flow_setup_slack, flow_hold_slack | 0 ns | 0.595, 0.127 ns | met |
| switch_stress | 0 ns | 7.77 / 12.36 / 4.77 ns | missed |
| sampler_tracking (the sampler's own configuration, commit 06860de) | 10 ns | 6.99 / 8.47 / 5.73 ns | met |

Not measured or not run on the switch: the convert run at ss_cold and -30 %, which passed its ten-minute time-out on the loaded machine; overrange_wrap and overrange_recovery, the three planted faults, and the configurations of the comparator, the arrays, the drivers, the vcm block and the buffers, because the run was stopped there to leave the machine to the product's CI. The model rows (dnl_511, dnl_512, inl_full_scale, dnl_511_typical) ran all 91 model runs, but the run was stopped before signoff wrote their table; the model takes no part of the switch but the controller's interlock delay.

The entry's miss is new with the switch's controller, which takes every plate to vref on the first edge of an entry and grounds them all on the second. It has not been traced.

| figure | transmission gates (product) | bootstrapped switch |
|---|---|---|
| tracking time | 1.5 clocks (115 ns) | 1 clock (77 ns) |
| gain error of the tracking at ss_cold, exp(-t / tau) from sampler_tracking's tau | about 5e-6 | about 1.1e-4 (-0.011 %) |
| input current converting at mid-range, worse input, tt | 0.097 uA ([mid-range] of the datasheet) | 0.18 uA (third circuit, `signoff sim signoff/brasar.toml convert --corner tt --at vin_frac=0` on commit e0f0dc1 of the branch) |
| input current converting at ±90 %, worse input, tt / ss_cold / ff_hot | 0.28 uA at ss_cold, 0.33 at ff_hot ([common-mode] of the datasheet, 0.80 V common mode) | 3.22 / 2.27 / 3.75 uA |
| input current asleep at ff, 85 C, 1.71 V, ±90 % | 140 nA at 0.80 V common mode ([common-mode]) | 0.66 nA (third circuit, `signoff sim benches/crossings.toml convert --corner ff_hot_low_supply --at vin_frac=0.9` on commit e0f0dc1) |
| active current at tt | 44.4 uA | 40.1 uA |
| power-down current at tt and 85 C | 0.0088 uA | 0.035 uA |
| held sample near Nyquist, THD at tt / ss_cold / ff_hot (Sampler linearity note) | -70.5 / -60.1 / -74.5 dBc | -82.7 / -79.8 / -79.0 dBc |
| held sample at 3/64 MHz, THD at tt / ss_cold / ff_hot | -84.0 / -79.1 / -78.7 dBc | -81.9 / -81.6 dBc / not run |

With the plates taken to vref before every tracking phase, each input sinks the arrays' charge every frame, as planned, and the divider is on for one clock instead of one and a half, which lowers the active current.

## Decision

The transmission gates stay the product, and signoff/pending lists the switch (bootstrapped_switch) and its circuit as not drawn (sar_bootstrap). The gates themselves exceed the same stress limit in power-down entries (failure note "Sampler pfets over 1.95 V while power-down is entered"), which no row of the converter judges yet. A next attempt should start from the converter's stress bench: keep the bottom plate on the input while tracking starts, for example with the first cut's input nfet width and a separate start device, and recheck attempt 3's hold edge with it.
