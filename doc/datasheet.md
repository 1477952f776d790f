# brasar datasheet

brasar is a 10-bit, 1 MS/s differential successive-approximation ADC, delivered as hard IP on the SKY130 PDK with 1.8 V devices. It is meant for the power-management island of a processor, where it converts on-die supply and droop telemetry and sleeps between readings. The first conversion after power-down matches the hundredth, because no analog node keeps a state across a sleep. The comparator is dynamic, no block carries a bias current, every analog node is driven to a rail in power-down, and the common-mode divider is on only while the input is tracked.

The input is sampled on the bottom plates of a binary array of MIM capacitors, one array a side, through low-threshold transmission gates. The arrays are driven to the reference by inverters on their own reference well, and a StrongARM comparator with an SR latch makes one decision a half clock. The controller is a synthesisable SystemVerilog block with power-down as a state of its own.

## Block diagram

```
 vinp --+--TG(k)--+                       +--TG(k)--+-- vinn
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
 clk -> gated clock buffer -> sar_ctrl -> interface buffers -> TGs, switches, drivers, comparator clock
 pd, rst_n ---------------^     |
                                +--> data[9:0], valid
```

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, 0 to 1.5 V each, common mode 0.75 V |
| vref | supply in | 1.5 V reference for the DAC, also the n-well of the DAC drivers |
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground |
| clk | in | conversion clock, 13 MHz, 13 clocks a conversion |
| rst_n | in | controller reset, active low, asserted asynchronously, released while clk is low, within a quarter period of the falling edge |
| pd | in | power-down, high to sleep, synchronous to clk |
| data[9:0] | out | offset binary code, updated at the rising edge that raises valid |
| valid | out | high for one clock when data is new |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.71 | 1.8 | 1.89 | V |
| vref | | 1.5 | | V |
| junction temperature | -40 | 27 | 85 | °C |
| clk frequency | | 13 | | MHz |
| input common mode | 0.70 | 0.75 | 0.80 | V |
| differential input, full scale | -1.5 | | +1.5 | V |
| source resistance of each input | | | 1 | kΩ |

## Transfer function

The code is offset binary. Code c covers differential inputs Vd = vinp - vinn from (c - 512) LSB to (c - 511) LSB, with 1 LSB = 2 × vref / 1024 = 2.93 mV. The ideal code is floor(512 + Vd / LSB), so the midscale transition T(512) lies at 0 V. Inputs beyond full scale give 0 or 1023.

## Electrical characteristics

Conditions are those of the corner named in each row. tt is typical devices at 1.8 V and 27 °C, ss_cold is slow devices at 1.71 V and -40 °C with high resistance and capacitance, and ff_hot is fast devices at 1.89 V and 85 °C with low resistance and capacitance. The view says where a figure comes from. "Extracted leaves, estimated top-level wiring" is the whole converter on transistors with the controller in the loop, every leaf (the comparator, both DAC arrays, samplers and drivers, the vcm block and the buffers) from its extracted layout, and estimated loads for the wires between the leaves. "Extracted leaves, vcm and buffers schematic" is the same before the vcm block and the buffers were drawn, which the runs of an earlier commit used. "Extracted" is the comparator alone from its layout. "Model" is the real-number model of the converter, whose parameters come from block simulations at the same corner and sample.

Every converter figure holds the limit at each corner named. The runs are listed at the end of this sheet: [CI] is the sign-off run of continuous integration, and the others are recorded runs outside it.

| parameter | conditions | tt | ss_cold | ff_hot | limit | view | run |
|---|---|---|---|---|---|---|---|
| resolution | | 10 | | | | | |
| conversion rate | clk at 13 MHz, 13 clocks a conversion | 1 | | | 1 MS/s | | |
| DC error | -90, -30, +30, +90 % of full scale, steady code minus ideal (LSB) | -1, 0, 0, +1 | 0, 0, 0, +1 | -1, 0, 0, +1 | ±3 LSB | extracted leaves, estimated top-level wiring | [CI] convert |
| DC error over mismatch | the same inputs, 10 seeds (LSB) | -1 to +2 | | | ±3 LSB | extracted leaves, vcm and buffers schematic | [mismatch] |
| first conversion after power-down | first code minus steady code at the same inputs (LSB) | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | ±1 LSB | extracted leaves, estimated top-level wiring | [CI] convert |
| wake-up | rising edges from release to clock 0 | 1 | 1 | 1 | 1 | extracted leaves, estimated top-level wiring | [CI] convert |
| staircase error | 9 free-running inputs across full scale, worst code minus ideal (LSB) | 1 | | | 3 LSB | extracted leaves, estimated top-level wiring | [CI] function |
| clocks a conversion | free-running | 13 | | | 13 | extracted leaves, estimated top-level wiring | [CI] function |
| DNL at code 511 | servo at N = 10, mean ± 3 sigma of 30 samples (LSB) | -0.202 to +0.233 | -0.184 to +0.222 | -0.269 to +0.302 | ±0.5 LSB | model | [CI] model |
| DNL at code 512 | servo at N = 10, mean ± 3 sigma of 30 samples (LSB) | -0.192 to +0.128 | -0.131 to +0.089 | -0.222 to +0.138 | ±0.5 LSB | model | [CI] model |
| endpoint INL | largest magnitude over every code, mean + 3 sigma of 30 samples (LSB) | 0.368 | 0.276 | 0.432 | 1 LSB (goal) | model | [CI] model |
| midscale transition, model minus transistors | transistor servo at N = 6, model at N = 10 (LSB) | -0.155 | +0.018 | -0.155 | ±0.5 LSB | model, and extracted leaves, estimated top-level wiring | [CI] agreement |
| comparator offset | mean ± 3 sigma of 30 seeds (mV) | -4.78 to +3.90 | | | ±15 mV | extracted | [CI] comparator_offset |
| comparator noise | input-referred, an estimate from .noise (mV rms) | 0.20 | 0.14 | 0.26 | 1.2 mV (goal) | extracted | [CI] comparator_noise |
| comparator decision time | 1 mV at 0.68 V common mode, the lowest that the input common-mode range gives in any frame, the first after a reset or a power-down included (ns) | 6.42 | 16.93 | 3.85 | 20 ns (the project's row) | extracted | [CI] comparator_speed |
| active current | vdd and vref at 1 MS/s, +30 % of full scale, controller excluded (µA) | 44.4 | 44.6 | 45.5 | 150 µA at tt | extracted leaves, estimated top-level wiring | [CI] at tt, [plots] at ss_cold and ff_hot |
| of which from vref | (µA) | 33.5 | 34.4 | 33.7 | | extracted leaves, estimated top-level wiring | [plots] |
| power-down current | vdd and vref at 85 °C with the corner's process and supply, clk running at the pin (µA) | 0.0088 | 0.0017 | 0.052 | 1 µA at tt | extracted leaves, estimated top-level wiring | [CI] at tt, [plots] at ss_cold and ff_hot |
| first conversion at the common-mode extremes | 0.70 and 0.80 V common mode, ±90 %, first minus steady code (LSB) | | 0, 0, 0, 0 | 0, 0, 0, 0 | ±1 LSB | extracted leaves, vcm and buffers schematic | [common-mode] |
| first code after reset at the common-mode extremes | rst_n low 2 µs from power-up with pd low, 0.70 and 0.80 V common mode, ±90 %, first code minus ideal (LSB) | | -1, +1, 0, 0 | -1, +1, 0, +1 | ±3 LSB | extracted leaves, estimated top-level wiring | [common-mode] |
| over-range | -120 to +120 % of full scale, codes that are not 0 or 1023 | 0 | | | 0 | extracted leaves, estimated top-level wiring | [CI] overrange |
| over-range recovery | +30 % right after +120 %, first minus next code (LSB) | 0 | | | ±1 LSB | extracted leaves, estimated top-level wiring | [CI] overrange |
| lowest DAC plate voltage | power-down and reset entries at +90 % of full scale (mV) | -313 | -288 | -327 | -400 mV (the project's row) | extracted leaves, estimated top-level wiring | [CI] entry |
| first code after reset | rst_n low 2 µs from power-up with pd low, -90 and +90 %, first minus third code (LSB) | 0, 0 | 0, 0 | 0, 0 | ±1 LSB (the project's row) | extracted leaves, estimated top-level wiring | [CI] reset_release |
| first code after reset at 0.80 V common mode | the same at 0.80 V input common mode, first code minus ideal (LSB) | 0, +1 | 0, 0 | 0, +1 | ±3 LSB (the project's row) | extracted leaves, estimated top-level wiring | [CI] reset_release |
| current while reset is held | vdd, vref; controller excluded (µA) | 2.87, 170.3 | 2.69, 155.4 | 3.09, 191.3 | | extracted leaves, estimated top-level wiring | [CI] reset_release |
| sampler device stress | longest time above 1.95 V of Vgs, Vgd or Vds on any sampler device through frames, entries, a reset and wake-ups (ns) | 31.6 | 8.2 | 39.0 | 0 (no row yet) | extracted leaves, estimated top-level wiring | [stress] |

The model's parameters at each corner and sample come from ngspice runs of the blocks (the bit capacitances of both arrays, the top-plate load, the comparator's offset by a search and its noise from .noise, the shift of its threshold by its kickback against the DAC drivers, and the MSB settling time constant). The endpoint INL is taken against the line through the first and last code edges, so offset and gain error are left out.

### Input current

The samplers draw charge from each input while they track, and their low-threshold pfets leak from the input while they are off, asleep and converting. The leak flows into bottom plates that the drivers hold, so it loads the source and does not reach the sampled charge. It is worst with fast devices, hot and at the low supply, where a pfet whose gate is at vdd is held off by only vdd - vref. The figures are the average current into the worse of the two inputs at input common modes of 0.70 and 0.80 V and ±90 % of full scale, asleep from 0.3 µs after power-down to the release and converting over four whole frames, from [common-mode] (extracted leaves, vcm and buffers schematic).

| condition | ss_cold | ff_hot | ff, 85 °C, 1.71 V |
|---|---|---|---|
| asleep (nA) | 0.061 | 2.25 | 140 |
| converting (µA) | 0.28 | 0.33 | 0.37 |

At mid-range (both inputs at 0.75 V) the worse input draws 0.097 µA converting at tt ([mid-range], extracted leaves, estimated top-level wiring).

With 1.5 V across every switch a sampler leaks 266 nA at ff, 85 °C and 1.71 V ([crossings], sampler_tracking, extracted sampler), which bounds the input current asleep over the whole input range. Through a 100 kΩ source that is 27 mV (9 LSB), so the inputs should be driven from at most the 1 kΩ that every figure assumes.

### Sampler distortion

The samplers' tracking distortion is read on the held analog sample (top_n − top_p just before the MSB decision, where the DAC stands at midscale) over 64 coherent frames with a sine at −1 dBFS, nominal devices ([linearity], extracted leaves, estimated top-level wiring). Near Nyquist the third harmonic of the transmission gates sets it, and it grows at low supply and cold. The 3/64 MHz records bound the method's floor from above.

| input frequency | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 29/64 MHz (453 kHz) | THD (dBc) | −70.5 | −60.1 | −74.5 |
| 29/64 MHz | SFDR (dB) | 70.8 | 60.6 | 75.7 |
| 3/64 MHz (46.9 kHz) | THD (dBc) | −84.0 | −79.1 | −78.7 |
| 3/64 MHz | SFDR (dB) | 88.4 | 80.2 | 81.4 |

Near Nyquist at ss_cold the gates' distortion alone holds SNDR to about 60 dB, below the 62 dB of an ideal 10-bit quantizer.

### Controller

| parameter | value | limit | view | run |
|---|---|---|---|---|
| failed checks of the self-checking bench | 0 of 130712, 1091 conversions | 0 | RTL with the ideal model | [CI] logic |
| unknown outputs after reset | 0 | 0 | RTL with the ideal model | [CI] logic |
| worst setup slack, slow and fast standard-cell corners, 13 MHz, 5 % derate | 2.02 ns | 0 ns | routed, OpenRCX parasitics | [CI] flow |
| worst hold slack, the same | 0.12 ns | 0 ns | routed, OpenRCX parasitics | [CI] flow |
| routing and DRC violations | 0 | 0 | routed | [CI] flow |
| standard cells, without fill and taps | 334 (78 flip-flops) | | routed | [CI] flow |
| cell area | 4004 µm² in a 7331 µm² core | | routed | [CI] flow |

## Conversion frame

A conversion takes 13 clocks. The controller acts on both edges, so each clock below has a first (clock high) and a second (clock low) half. The input is sampled when the top plates open at the falling edge of clock 1, and the code appears 10.5 clocks (808 ns) later.

```
clock            |  0  |  1  |  2  |  3  |  4  | ... | 11  | 12  |  0  |
clk              |‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__| ... |‾‾|__|‾‾|__|‾‾|__|
samplers (trk)   ‾‾‾‾‾‾‾‾‾‾‾‾|_________________ ... _____________|‾‾‾‾‾
top switches     ‾‾‾‾‾‾‾‾‾|____________________ ... _____________|‾‾‾‾‾
comparator       _______________|‾‾|__|‾‾|__|‾‾ ... ‾|__|‾‾|___________
valid            ______________________________ ... _______|‾‾‾‾‾|_____
DAC drivers      -----off----| 512 | b8  | b7  | ... | b0  |  D  |-off-
data             ============ previous code === ... =======|  D  ======
```

| clock | first half | second half |
|---|---|---|
| 0 | tracking: samplers, top switches, short and divider on, drivers off | tracking |
| 1 | tracking | top switches, short and divider open: the sampling instant |
| 2 | samplers open, drivers set to code 512 | comparator decides bit 9 |
| 3 to 11 | previous decision stored, next bit tried | comparator decides bits 8 to 0 |
| 12 | bit 0 stored, data and valid updated, drivers hold the code | same |

Each decision gets half a clock (38 ns) of DAC settling and half a clock for the comparator.

## Power-down and reset

Power-down is a state of the controller. The first rising edge that sees pd high drops the conversion in flight and starts the entry, which ends two edges later (E1, E2 and F2 below). The clock is gated inside the IP only once the entry is complete, and it restarts by itself when pd falls.

```
clk              |‾‾|__|‾‾|__|‾‾|__|‾‾|__ ... _|‾‾|__|‾‾|__|‾‾|__
                       E1    E2 F2                   R
clock inside     |‾‾|__|‾‾|__|‾‾|________ ... _______|‾‾|__|‾‾|__
pd               _|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾|________________
samplers         ______|‾‾‾‾‾|___________ ... _______|‾‾‾‾‾‾‾‾‾‾‾
pull-downs       _______________|‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾|___________
bottom plates     code |input| vss ------ ... -------|input------
```

- E1, the first rising edge with pd high: the samplers close, the drivers turn off, the short closes and the top switches and divider open. Both top plates come to their common mode while the bottom plates return to the input, at the samplers' pace, so no plate is kicked below vss.
- E2, the next rising edge: the samplers open and every bottom plate is driven to vss.
- F2, the falling edge after E2: the top plates and vcm are pulled to vss, and the clock gate closes for the following rising edge.
- R, the first rising edge that sees pd low, starts clock 0 of a frame. The pull-downs open and tracking begins on that edge, so valid rises at the start of clock 12, twelve clocks after R, as in every frame, and the first code equals that of a steady conversion of the same input.

While asleep no node floats. Every bottom plate is at vss through its driver, both top plates and vcm are pulled to vss, the divider is off at both ends, the comparator is held in reset, the samplers are off and only their leakage loads the inputs (see the input current under Electrical characteristics), and the clock stops in the first stage of the clock buffer.

### Device stress in an entry

When an entry grounds the bottom plates, plates are pulled briefly below vss (down to -313 mV at tt, lowest DAC plate voltage above). A sampler pfet's gate stands at vdd then, so it sees up to 2.11 V from gate to drain at tt and 2.21 V at ff_hot for a few nanoseconds an entry, 31.6 and 39.0 ns over the stress bench's six entries and one reset, above the 1.95 V that the 1.8 V devices are held to. The same voltage stands between the plate and the gates of that bit's DAC driver nfet and pfet, both at vdd then, which the stress bench does not read. This is not mended and is listed as open.

### Clock around power-down

The controller sees pd only on clock edges, so clk must keep running after pd rises until the entry is complete: at least until the falling edge F2 that follows the second rising edge with pd high (three clock periods after pd rises are always enough). The first rising edge after pd falls is R, so no extra edges are needed to wake up. The power-down current is specified with clk running at the pin, which is the worse case, since the gate leaves only the first stage of the clock buffer switching. Every bench keeps clk running while asleep, so a clock stopped during the sleep has not been simulated, although nothing inside sees a clock edge then.

If clk stops earlier, the IP stays in whatever state the last edge left, which is not the power-down state:

| clock stops | state left | consequence |
|---|---|---|
| before E1 | the conversion in flight, or tracking | in tracking the divider stays on and draws about 155 to 191 µA from vref (vcm_tracking, [CI], the vcm block's own configuration, extracted), and in conversion the top plates float |
| after E1, before E2 | samplers on with the short closed | the inputs stay loaded by both arrays, and the top plates float |
| after E2, before F2 | bottom plates at vss, pull-downs open | the top plates and vcm float |

In each case the next release still starts with a full tracking phase, but neither the power-down current nor the first conversion after such a sleep has been simulated.

### Reset

rst_n low puts the controller at once, without a clock edge, into tracking as at the start of every frame: the samplers on, the drivers off, the short, the top switches and the divider on, the pull-downs open and the comparator in reset. The end of every frame passes through the same state, and a reset in sleep leaves it as a wake-up does; the entry bench runs a reset in clock 3 of a frame and one in sleep (lowest DAC plate voltage, above). No node floats however long rst_n is held: the top plates and vcm stand at the divider's level, so the first frame after the release samples as a steady one does (first code after reset, above, at 0.75 and 0.80 V of input common mode).

rst_n overrides pd. While it is low the IP tracks whatever pd is, the clock runs, and the divider draws 155 to 191 µA from vref (current while reset is held, above), against the power-down current asleep. To hold the IP at its power-down current, release rst_n with pd high.

rst_n must be released while clk is low, within a quarter period of the falling edge, which is the timing the controller's flow assumes. If pd is high at the release, the first rising edge grounds the bottom plates and opens the top switches and the divider together, as E2 does, and the pull-downs close on the falling edge after it. If pd is low, the next rising edge starts clock 0 of a frame, with the 1.5 clocks of tracking to the sampling instant of every frame.

## Typical curves

The curves below were drawn by `make plots` (brasar/plots.py) from the runs named under each one.

![DNL and endpoint INL](dnl_inl.png)

DNL and endpoint INL over every code, from the servo at N = 10 on the model at tt with nominal devices ([plots] model run). With no mismatch the spread is the comparator's noise left on each edge by the servo's last steps (0.20 mV rms, about 0.07 LSB a decision). The two end edges carry the same noise and set the line, which gives the INL its slight tilt.

![comparator offset](comparator_offset.png)

Input-referred offset of the extracted comparator at tt for seeds 1 to 30 ([plots] offset run, the same seeds as the comparator_offset row of [CI]).

![current](current.png)

Average current from vdd and vref at 1 MS/s and +30 % of full scale, at each corner ([plots] power run). The controller's own current is not included. Most of it is the reference's, which charges the DAC.

## Layout

Every leaf is drawn by a klayout.db script, and each is signed off on its own (DRC in KLayout and Magic, LVS, extraction and one row on that block at tt, ss_cold and ff_hot). The converter's figures are simulated with every leaf from its extracted layout. The wires between the leaves are not drawn, and their loads are estimates from a floorplan.

| cell | size (µm) | area (µm²) | extracted wiring (fF) | its own row, worst corner ([CI]) |
|---|---|---|---|---|
| comparator | 17.17 x 43.99 | 755 | 153.8 | 1 mV decision at 0.68 V common mode, 16.9 ns at ss_cold against 20 ns |
| DAC array, one side | 102.3 x 120.75 | 12353 | 1192.4 | capacitor-only midscale DNL of two arrays, mean ± 3 sigma of 30 seeds, -0.195 to +0.234 LSB at ff_hot against ±0.25 LSB |
| samplers, one side | 43.55 x 7.25 | 316 | 93.1 | tracking time constant into the drawn arrays and drivers, 9.39 ns at ss_cold against 10 ns |
| DAC drivers, one side | 27.60 x 7.02 | 194 | 43.7 | MSB plate time constant into the drawn array, 3.46 ns at ss_cold against 4 ns |
| top-plate switches and common mode | 17.65 x 40.13 | 708 | 73.8 | vcm time constant into both drawn arrays, 37.3 ns at ss_cold against 40 ns |
| interface buffers and clock gate | 146.76 x 7.55 | 1108 | 267.4 | rising edges of the gated clock while gated, 0 at every corner |

![DAC array layout](sar_dac_array_layout.png)

The array holds 32 x 32 units of 1.5 x 1.5 µm inside a ring of dummy units. Every bit is made of units placed point-symmetrically about the centre. Bits 9 to 6 fill whole columns, each run of one bit a single met3 sheet with no bus under it, and the smaller bits share two columns. The top plate couples to every bit from 2 to 9 in proportion to its units (0.64 to 0.65 fF a unit), which leaves -0.013 LSB of systematic error at midscale.

![comparator layout](sar_comparator_layout.png)

The comparator's input pair is eight 2 µm fingers a device in two rows, common-centroid, with dummies at the row ends.

![samplers layout](sar_sampler_layout.png)

![DAC drivers layout](sar_dac_driver_layout.png)

![common-mode layout](sar_vcm_layout.png)

The top-plate switches, the short and the pull-downs sit against the comparator's inputs, mirrored so that top_p and top_n see the same devices and the same coupling to the clocked gates, and the divider's two res_high_po resistors lie side by side.

![buffers layout](sar_buffers_layout.png)

The controller is synthesised, placed and routed by the stock OpenROAD-flow-scripts flow on the sky130hd cells (flow/config.mk and flow/sar_ctrl.sdc), timed at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) cell corners. Its routed block is 7979 µm² and is checked by the flow's KLayout DRC. The flow's LVS cannot read the platform's netlist of the tie cell and is not run, so the routed controller has not been compared with its netlist.

## How the figures were made

Every figure names one of these runs. The circuits, benches and seeds are those of this release, and the runs are repeatable, since every seed is fixed.

| run | command | what it holds |
|---|---|---|
| [CI] | `.ci/run` on a clean clone of commit b3d9d60 with an empty HOME, which runs `make check` (pytest, then `signoff run` of signoff/brasar.toml and of the configurations of the six leaves) | every row of the specification and the project's own rows, with the values in build/signoff/NAME/spec/table.md |
| [plots] | `make plots` on commit 85e11e4: `signoff sim signoff/brasar.toml` of power and powerdown at tt, ss_cold and ff_hot, of comparator_offset at tt with its 30 seeds, and of model at tt on nominal devices | the curves above, and the current and power-down current at ss_cold and ff_hot, which CI runs at tt only |
| [mismatch] | `make mismatch` on commit df0e5c3 | the converter at 10 seeds at tt, recorded in the Mismatch note |
| [common-mode] | `make common-mode` on commit df0e5c3 for the convert bench, and its reset_release part on commit 9bf86e6 | the converter at input common modes of 0.70 and 0.80 V and ±90 % at ss_cold, ff_hot and ff, 85 °C, 1.71 V, recorded in the Crossings note |
| [crossings] | `make crossings` on commit 85e11e4 | the block benches at the crossings of the corners, recorded in the Crossings note |
| [blocks] | `make blocks` on commit df0e5c3 | the block benches, recorded in the Block benches note |
| [mid-range] | `signoff sim signoff/brasar.toml convert --corner tt --at vin_frac=0` on commit b0c5ccc | the input current converting at mid-range |
| [stress] | `make stress SWEEP_JOBS=3` on commit cbafd9c, whose circuits are those of b0c5ccc, and the same runs on commit 9bf86e6 with the same figures | the samplers' device stress, recorded in the Block benches note |
| [linearity] | `make linearity SWEEP_JOBS=3` on commit 88d4c60, and the 3/64 MHz record at ff_hot again on commit 29ea4cc, whose circuits are those of b0c5ccc | the held-sample distortion, recorded in the Sampler linearity note |
