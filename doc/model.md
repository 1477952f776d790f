# Real-number model

The model (model/brasar_model.sv) wraps the controller rtl/sar_ctrl.sv, the same file that runs in ngspice through d_cosim, in a charge-balance description of the two DAC sides and a comparator with offset and noise. It compiles with `iverilog -g2012` and takes its numbers from a parameter file, which the model bench writes from ngspice runs of the blocks at the corner and mismatch sample under test. The servo over the model gives the DNL of codes 511 and 512 and the endpoint INL, which the specification asks for at 30 samples a corner and which the transistor-level converter is too slow to give.

## Model

The clock reaches the controller through the clock buffer's gate, a latch that is transparent while clk is low and holds enable = !(pd && idle). Everything else follows the controller's switch controls.

- Sampling. The top plates and the short open on the same falling edge (clock 1). Each side's top-plate charge is fixed there, with every bottom plate at its input and the top plate at vcm = vref / 2: Q = sum(C_i) (vcm - vin) + C_top vcm.
- Conversion. A side's top plate is the charge balance of its eleven capacitors (bits 9 to 0 and the dummy) and its own parasitic to vss, V_top = (Q + sum C_i V_i) / (sum C_i + C_top), with each bottom plate at vref (hi), vss (lo) or still at the held input (drivers off).
- Comparator. At each rising edge of cmp, comp = (top_n - top_p - threshold + noise >= 0), with noise a Gaussian of sigma noise_mv drawn for each decision from the model's own seed (`+seed=N`, default 1). A tie keeps the bit, so the ideal model converts exactly to floor(512 + vd / LSB).
- Kickback. The threshold is offset + kickback (share_n - share_p), where a side's share is the part of its capacitance that its drivers hold on vref in the trial (see Kickback against the drivers below). The shares are equal at every midscale trial, so the term is a gain error about midscale.
- MSB settling. At the MSB decision every bottom plate still lacks exp(-t / msb_tau) of its step from the held input, with t the time from the clock edge that switches the drivers to the rising edge of cmp (38.5 ns at 13 MHz). Later trials are taken as settled.

Without `+params=FILE` the model is ideal. A parameter file holds one `name = value` line for every parameter below, and a missing file, a line of another form, an unknown or repeated name, a missing name or a negative value stops the model with $fatal.

| parameter | unit | block run | what it is |
|---|---|---|---|
| cp9_ff to cp0_ff, cpd_ff | fF | dac_mismatch | side p bit capacitances and dummy, each with its own mismatch draw |
| cn9_ff to cn0_ff, cnd_ff | fF | dac_mismatch | side n, likewise |
| ctop_p_ff, ctop_n_ff | fF | top_plate_load, plus cwire_top_p and cwire_top_n of spice/brasar_core.spice | each top plate's parasitic to vss |
| offset_mv | mV | comparator_offset_search | input inp - inn at which outp flips, inp on top_n |
| kickback_mv | mV | dac_kickback | threshold change for each unit of share_n - share_p |
| noise_mv | mV rms | comparator_noise | an estimate from .noise, because the devices are silent in a transient |
| msb_tau_ns | ns | dac_settling | time constant of the MSB bottom plate's rising step |
| vref_v | V | SIGNOFF_VREF | reference |

The model leaves out charge injection of the top-plate switches, the comparator's memory of the last decision, the part of its kickback that does not scale with the shares, the samplers' tracking error, reference droop and any settling after the MSB trial. Its midscale edge agrees with the transistors' within the two servos' resolution (see Agreement below).

## Block runs

The model bench (`python3 -m brasar.model_bench`, bench model of signoff/brasar.toml) runs once for each corner and sample. It composes each block run from a bench deck of benches/ with signoff's header and netlist after the deck's title line, runs it in the run's own folder with one thread, reads its figures strictly (brasar/ngspice_log.py) and writes params.txt there. Nothing is shared between runs. A failed run or a missing or garbled value stops the bench with a non-zero exit.

- dac_mismatch reads every bit of both arrays in one .ac run, so one sample draws both sides independently.
- top_plate_load drives both top plates in antiphase at 1 MHz, as the DAC moves them, with each side's bottom plates following its top plate. The bit capacitances then carry no current, and each source reads the array's top-plate wiring, the junctions of the vcm switches and of the short, twice the coupling between the plates and the extracted comparator's input with its clock low (precharge, as at sampling and before each decision). The core's 5 fF estimate of the wire to the comparator is added from spice/brasar_core.spice, because the core is not a cell of its own.
- comparator_offset_search finds the extracted comparator's threshold in twelve steps over ±40 mV (a 0.02 mV bracket). Each step is a 152 ns transient from the operating point with the input source altered, and the second of its two decisions is read (see the note "Offset search read low from the operating point").
- dac_kickback searches the extracted comparator's threshold on both extracted arrays and drivers, with the top plates floating and the drivers holding the trial of code 896 and then that of its mirror 128, where three quarters of each side's capacitance sit on opposite rails. kickback_mv is the difference of the two thresholds over 1.5. Each search steps a transient of two decisions, the first only to leave the comparator as a previous decision does. Trial 896 takes eight steps over ±8 mV, because the comparator of this deck draws its own mismatch, apart from the offset search's, and trial 128 five steps from 0.25 to 2.75 mV above the first threshold, which holds a slope from 0.17 to 1.83 mV.
- comparator_noise is the project's noise bench. Its transient now has a 40 ps largest step, which moved noise_mv by at most 0.05 % (0.11618 to 0.11623 mV at ss_cold, unchanged at tt and ff_hot) and cut its CPU time from about 19 s to 3 to 5 s.
- dac_settling is the project's MSB settling bench.

Every deck of one sample runs with the same seed, so the draws of the comparator and of the arrays come from one random sequence, applied to different devices.

## Kickback against the drivers

The transistors' edges of codes 128 and 896 lie about a quarter of an LSB nearer midscale than the ideal ones at tt, a gain of about +0.07 %, which the model lacked. We traced it on the converter (extracted leaves, vcm and buffers schematic, tt, commit bee08c2) with an exploratory deck, not kept in the project, that probed the top plates through three steady conversions at the ideal edges of 128, 512 and 896. The top switches' injection leaves 0.13 mV of difference on the sampled plates at ±75 % of full scale, and the difference of the top plates just before each comparator edge is within 0.2 mV of the ideal one. When the comparator's clock rises, the tail's turn-on pulls both top plates down by 7 to 15 mV. The plates float, so the kick reaches the bottom plates through the arrays, and each side's drivers pull them back. A plate on vref returns through its driver's pfet and one on vss through its nfet, which are not equally strong for their units, so the two top plates recover at different rates unless their sides hold the same share of capacitance on vref. In the MSB trial the shares are equal. In the bit-7 trials of 128 and 896 they differ by three quarters, and the difference of the top plates swung by +0.8 mV (896) and -2.1 mV (128) in the first nanosecond of the decision, against -0.6 mV at midscale.

The comparator integrates that swing, so its threshold moves with the difference of the shares. The dac_kickback block run measures it with the extracted comparator on both extracted arrays and drivers. In an earlier form of it, with ten steps over ±4 mV at each trial, the thresholds of trials 128, 512 and 896 on nominal devices lay on one line within 0.05 mV at tt and ss_cold and within 0.14 mV at ff_hot, so a single slope, kickback_mv, holds the effect. The comparator's memory of its last decision, measured with another exploratory deck by a first decision of either sign before the searched one on floating plates, moved its threshold by 0.06 mV at tt, ten times less, and stays out of the model.

| run of dac_kickback, nominal devices | tt | ss_cold | ff_hot |
|---|---|---|---|
| kickback_mv, first decision from the operating point | 1.104 | 0.958 | 0.875 |
| kickback_mv, after a previous decision, both searches within ±1.5 mV of the offset | 0.906 | 0.802 | 0.719 |
| kickback_mv, the block run as it stands, over ±8 mV | 0.922 | 0.818 | 0.714 |

From the operating point the comparator's tail starts higher than after a decision and kicks harder, so the block run spends a first, quick decision on putting the comparator in the state that it has in a conversion. The first row is from a form of the block run that lacked it (seven steps over ±2 mV at each trial), the second from the block run of commit 908e1fe with its centre set to -0.06 mV, and the third from the block run as it stands, which no longer centres on the offset (the failure note "Kickback search centred on another draw's offset"), each by `signoff sim` at three corners on nominal devices. The three agree within the searches' brackets. At tt, kickback_mv of 0.92 mV moves the edges of 128 and 896 by 0.24 LSB toward midscale.

## Servo

The servo (brasar/servo.py, damped, epsilon 2/3, N = 10) runs over every code from 1 to 1023 at once. Each iteration is one Icarus run of model/brasar_servo_tb.sv, which converts each code's input once in steady state (after reset and one discarded conversion) and writes the codes. The codes are converted independently, because the model holds no state from one conversion to the next other than its noise sequence, so one pass gives all three figures. Iteration k draws its noise from seed 100 s + k, with s the sample's seed (1 on nominal devices). The harness is compiled in the run's folder from the project's sources on every run.

| figure | meaning |
|---|---|
| dnl_511_lsb, dnl_512_lsb | width of the code less one LSB, from the edges of the code and of the code above |
| inl_lsb | largest magnitude of the endpoint INL (the line through the edges of codes 1 and 1023, in its own LSB) over every code that appeared |
| inl_code | the code where it lies |
| missing_codes | codes that never appeared, each also printed as "missing code N" with a DNL of -1 |

A missing code's integrator settles on the transition that passes it by, so the code below it keeps its full width in the DNL.

## Results

Every figure in this section is a model figure, with parameters from block runs of the leaves as extracted from their layouts.

Before the vcm block was drawn and before the kickback term, on nominal devices (`make model`, `signoff sim signoff/brasar.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2`, on commit e695838):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dnl_511_lsb | -0.049 | -0.049 | -0.024 |
| dnl_512_lsb | +0.049 | +0.049 | +0.049 |
| inl_lsb | 0.272 (code 618) | 0.194 (code 1004) | 0.272 (code 618) |
| missing_codes | 0 | 0 | 0 |
| unit capacitance (fF) | 6.095 | 7.440 | 4.954 |
| ctop_p_ff, ctop_n_ff | 211.18, 210.83 | 215.76, 215.38 | 206.86, 206.56 |
| offset_mv | -0.068 | -0.049 | -0.068 |
| noise_mv | 0.201 | 0.138 | 0.258 |
| msb_tau_ns, residue | 2.38, 9.5e-8 | 3.46, 1.5e-5 | 1.69, 1.2e-10 |

With every leaf drawn and the kickback term, CI's nominal run at tt on commit 09c7138 read dnl_511_lsb -0.049, dnl_512_lsb +0.049 and inl_lsb 0.236 (code 16), with ctop_p_ff and ctop_n_ff of 239.59 and 239.44 fF and kickback_mv of 0.922 mV, and the agreement bench's model halves of the same run took ctop_p_ff of 243.72 and 235.80 fF and kickback_mv of 0.818 and 0.714 mV at ss_cold and ff_hot. The drawn vcm block adds its wiring and junctions to each top plate, about 28 fF at tt. The kickback term tilts every edge about midscale and the endpoint line takes the tilt out, so the INL is the servo's noise as before.

The nominal INL and DNL are the servo's noise. The comparator's 0.20 mV rms at tt is 0.07 LSB a decision, and the last steps of a damped servo at N = 10 leave a few hundredths of an LSB of it on every edge, so the worst of 1023 edges reaches about 0.27 LSB. The unit holds the drawn array's coupling from top to each bit, 0.65 fF a unit, and the top-plate load holds the array's own wiring to vss and the core's 5 fF estimate of the wire to the comparator.

The model rows' own samples, 30 a corner with seeds 1 to 30, are those of CI's run of commit 09c7138 (`signoff run signoff/brasar.toml`, which also runs tt once on nominal devices for dnl_511_typical). No code was missing in any of the 91 runs. The rows judge mean plus and minus 3 sigma. Seeds 1 to 3 at tt read offsets of +0.36, -1.98 and -0.34 mV, dnl_511 of +0.054, +0.133 and -0.037 LSB, and inl of 0.212, 0.204 and 0.204 LSB.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dnl_511_lsb, mean and sigma | | +0.016, 0.073 | +0.019, 0.068 | +0.017, 0.095 |
| dnl_511_lsb, mean ± 3 sigma | ±0.5 | -0.202 to +0.233 | -0.184 to +0.222 | -0.269 to +0.302 |
| dnl_512_lsb, mean and sigma | | -0.032, 0.053 | -0.021, 0.037 | -0.042, 0.060 |
| dnl_512_lsb, mean ± 3 sigma | ±0.5 | -0.192 to +0.128 | -0.131 to +0.089 | -0.222 to +0.138 |
| inl_lsb, mean + 3 sigma (stretch) | 1 | 0.368 | 0.276 | 0.432 |
| offset_mv, mean ± 3 sigma | | -4.69 to +3.98 | -4.57 to +3.96 | -4.79 to +4.04 |
| kickback_mv, mean and sigma | | 0.905, 0.034 | 0.800, 0.025 | 0.724, 0.042 |

Every row is met at every corner, with the worst at ff_hot, where the units are smallest and the noise largest. The offset's spread at tt agrees with that of the ramp bench over the same 30 seeds (-4.78 to +3.90 mV, brasar, section Results). The kickback term is a gain about midscale, which the endpoint INL takes out and the midscale DNL does not see, so the rows moved only by the noise draws that it shifts. Before the kickback term and with the vcm block and the buffers still schematics, CI's run of commit e695838 read dnl_511 of -0.269 to +0.303 LSB and an INL of 0.478 LSB at ff_hot.

A model run took 67.6 s of CPU on average over CI's 91 runs, eight at a time on this session's machine: 45.9 s for the block runs, 24.0 s of it the kickback search, and 21.7 s for the servo's Icarus runs. CI's run of commit e695838 had taken 21.1 s on an earlier session's machine, six at a time and without the kickback search.

## Agreement

The agreement bench (`python3 -m brasar.transistor_servo --code 512 --iterations 6`) finds the edge of code 512 on the transistors (extracted leaves, estimated top-level wiring) by the servo at N = 6, then makes the model's block runs at the same corner in its folder's model/ and finds the same edge by the servo at N = 10 over the model. It prints midscale_transistor_lsb, midscale_model_lsb and their difference midscale_delta_lsb (model less transistors), which the row model_agreement holds within ±0.5 LSB.

In CI's run of commit 09c7138:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| midscale_transistor_lsb | +0.119 | -0.119 | +0.119 |
| midscale_model_lsb | -0.036 | -0.102 | -0.036 |
| midscale_delta_lsb | -0.155 | +0.018 | -0.155 |

The servo at N = 6 resolves the transistor edge to about 0.13 LSB, and the transistor edges above sit one such step either side of zero, so the difference is within what the two servos resolve. The kickback term does not move the midscale edge, and the figures equal those of CI's run of commit e695838. The transistor servo's six runs took 748 to 757 s of ngspice time a corner with eight runs at once. Before the arrays, samplers and drivers were drawn, CI's run of commit 863a0f6 gave +0.083, +0.070 and +0.083 LSB, with the transistor edge at -0.119 LSB at every corner.

### Away from midscale

`make agreement` runs the same bench at codes 128 and 896 (benches/agreement.toml), whose edges are decided in the bit-7 trial, where the two sides' shares of capacitance on vref differ by three quarters. Its figures keep the midscale names, so midscale_delta_lsb there is model less transistors at code 128 or 896, in LSB, with the transistor edge a step of the N = 6 servo either side of its true place (about 0.13 LSB).

| code | corner | transistors, before | model, before | model less transistors, before | transistors, after | model, after | model less transistors, after |
|---|---|---|---|---|---|---|---|
| 128 | tt | -383.749 | -384.103 | -0.354 | -383.749 | -383.831 | -0.083 |
| 128 | ss_cold | -383.749 | -384.025 | -0.276 | -383.749 | -383.830 | -0.081 |
| 128 | ff_hot | -383.584 | -384.103 | -0.519 | -383.584 | -383.929 | -0.345 |
| 896 | tt | +383.749 | +383.985 | +0.236 | +383.749 | +383.721 | -0.028 |
| 896 | ss_cold | +383.881 | +383.985 | +0.104 | +383.881 | +383.799 | -0.081 |
| 896 | ff_hot | +383.749 | +383.985 | +0.236 | +383.749 | +383.721 | -0.028 |

Before is `signoff sim benches/agreement.toml agreement_128 agreement_896 --corner tt,ss_cold,ff_hot` on commit bee08c2 with benches/agreement.toml of commit 2b6e4eb added (the vcm block and the buffers from their schematics, the model without the kickback term), and after is the same command with six runs at once, as `make agreement SWEEP_JOBS=6` runs it, on commit 85e11e4 (every leaf extracted, the model with kickback_mv). The transistor edges did not move by a step of the servo when the vcm block and the buffers were drawn. With kickback_mv of 0.885, 0.802 and 0.719 mV at tt, ss_cold and ff_hot, the model's edges moved 0.17 to 0.27 LSB toward midscale, and model less transistors fell from -0.52 to +0.24 LSB to -0.08 to -0.03 LSB at five of the six points, within the transistor servo's step. At code 128 and ff_hot -0.345 LSB remains, while code 896 at ff_hot agrees within -0.03 LSB. The transistors' edge of 128 there lies one step (0.165 LSB) nearer midscale than at tt and ss_cold, and we have not traced why. It stands as a known limit of the model at that corner, about 0.2 LSB beyond what the servos resolve. The agreement bench took 876 s of wall time and 4568 s of CPU for its six runs at once, about 760 s of CPU a run.

## Planted fault

The arrays are simulated from their layout, so the model's planted fault is a slip in the drawing. tests/faults/dac_bit8_unit_on_bit9.patch draws the bit-8 unit at the north end of column 2 as a sheet of its own whose line runs down to the bar of bit 9, and its build remakes the array's GDS, so bit 8 has 255 units and bit 9 has 513 in both arrays. By charge balance code 511 widens by about two LSB. The project's row dnl_511_typical holds dnl_511 within ±0.5 LSB on nominal devices at tt, so that the fault reruns one model run and not the 90 of dnl_511. A first form of the patch on the checkerboard array of commit 308cb71, which wired one bit-8 unit to the bus of bit 9, read cp9_ff = 3071.1 and cp8_ff = 1526.7 (3065.1 and 1532.7 without it) and dnl_511_lsb = +2 in `signoff sim signoff/brasar.toml model --corner tt --samples 0 -j 1` on a copy with the patch applied and the layout remade, and missed the row.

The first form of this fault wrote bit 8 of the array's schematic with 255 units. Once the arrays were drawn it no longer reached any bench, because every bench simulates the extracted arrays.

## Tests

tests/test_model.py runs the model in Icarus through the same converter class as the bench, with few codes, no noise and 14 servo iterations:

- the ideal model, with and without the ideal parameter file (tests/cases/model_ideal.params), converts ten inputs to floor(512 + vd / LSB);
- known capacitor sets give the DNL of codes 511 and 512 that charge balance gives, within 0.01 LSB: bit 8 one unit short on side p, on side n and on both (+0.501, +0.501, +1.002 at code 511), one unit long (-0.499), and with side p's plate loaded by its own capacitance, where the same error reads +0.334 on side p and +0.668 on side n;
- a 1 mV offset moves the edges of codes 100, 512 and 900 by +0.341 LSB;
- the same seed gives the same codes and another seed other codes;
- bit 9 one unit short on both sides leaves code 511 missing, with a DNL of -1;
- bad parameter files and failed, silent or garbled block runs raise.

Note that a bit error gives the same DNL whichever side it is on. Side p's bits set in the trial go to vref while side n's go to vss, so both sides' errors move an edge the same way, and only a difference between the sides' top-plate loads tells them apart.
