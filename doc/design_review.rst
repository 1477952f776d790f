Design review
=============

The plan was reviewed before any design work by reading and arithmetic, with no simulation. A second reading of the plan and the specification later added the entry-order case at the end of the table. Cases 12 to 20 were met while the corners, the comparator's layout and the entry and reset cases were built, by simulation of the schematic and of the extracted comparator. Cases 21 to 25 were met while the real-number model, the controller's self-checking bench and its flow were built. Cases 26 to 31 came from a review of the work beyond the specification, held by reading, arithmetic and runs of the landed converter before the rest of the core was drawn, cases 32 to 36 were met while the array was drawn and the leaves were loaded by it, cases 37 to 47 came from the review of the full servo run and were met while the vcm block and the buffers were drawn, the servo over every code was built and the model's gain term was traced, cases 48 to 55 came from the same review's reading of the bootstrapped switch, the power work and the drawn array, cases 56 to 61 were met while the bootstrapped switch was built, and case 62 when the first conversion after a long reset was run at the top of the input common-mode range. Each case below held for the plan as written, and the plan or the circuit was changed as stated. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pd rises just after the edge of clock 5 or 7. A gated register clock freezes the frame counter and the SAR register, so after release the frame resumes mid-conversion on plates that power-down discharged (972 reads 896 at +90 %), and tracking starts late.
     - serious
     - Power-down is a state of sar_ctrl. The first edge that sees pd high goes to idle from any clock and clears the SAR register, the clock is gated only once idle, and the first edge that sees pd low starts clock 0.
     - tests/rtl/sar_ctrl_tb.sv (pd at each of the 13 clocks and on a falling edge, run by pytest); convert bench, rows wake_edges and first_conversion at three corners
   * - 2
     - dnl_511 at ff_hot with 0.5 mV rms of comparator noise. The damped servo leaves 0.54 sigma of noise on each edge, so noise alone gives 0.39 LSB at 3 sigma and the total reaches 0.49 to 0.52 LSB.
     - serious
     - Noise term budgeted as 2.3 sigma_n. The comparator's integration capacitance is set for 0.3 mV rms at ff_hot.
     - comparator_noise bench at every corner; model bench, rows dnl_511 and dnl_512 at 30 seeds a corner (worst mean minus 3 sigma -0.222 LSB at ff_hot, where the noise estimate is 0.22 mV)
   * - 3
     - powerdown_current at tt and 85 C with the 13 MHz clock running. The clock buffer and the controller's clock pins keep switching, 0.4 to 1.3 uA against 1 uA.
     - serious
     - The clock is gated in the first stage of the clock buffer by a latch that is transparent while clk is low, enabled unless pd and idle are both high.
     - powerdown bench with the clock running and 100 fF of controller clock load on clk_g; clock_gate block bench
   * - 4
     - dc_error at plus and minus 30 % at ss_cold. A standard-threshold sampler gate at 0.975 V has neither device in strong inversion from about 0.9 to 1.25 V.
     - serious
     - Sampler gates of nfet_01v8_lvt and pfet_01v8_lvt, each bit sized at its conductance minimum over 0 to 1.5 V at ss_cold. Top-plate switches stay standard threshold for leakage.
     - sampler_tracking block bench (tg_min_gds_us); convert bench at ss_cold
   * - 5
     - powerdown bench from the operating point. The SR latch's NAND inputs are both high, so it only holds and can rest at its trip point, drawing microamperes at 85 C and leaving the state at release to history.
     - serious
     - SR latch with a reset input driven in power-down, and every logic node driven to a rail in power-down.
     - powerdown bench (mid_nodes counts the buffer, clock-gate and comparator nodes more than 10 % of vdd from a rail); row powerdown_current
   * - 6
     - CI time. The plan counted the convert bench alone, while all benches, the serial transistor servo, the model runs and the faults come to about 40 minutes on 8 cores.
     - serious
     - A CPU ceiling for each bench, the transistor servo on short steady-state runs, and circuit faults aimed at short benches.
     - CPU time of each run in its ngspice log; CI wall time in the README
   * - 7
     - active_current. The plan booked 1.4 C_total vref squared a side for the DAC, where bottom-plate sampling needs 0.67 C_total vref a side a conversion.
     - minor
     - Budget corrected (it was on the safe side).
     - power bench, row active_current
   * - 8
     - Tracking lasts from the rising edge of clock 0 to the falling edge of clock 1, 115 ns and not 140 ns.
     - minor
     - Time budget corrected.
     - convert bench at ss_cold
   * - 9
     - The offset budget gave the whole 1.5 mV sigma to the input pair, leaving 0.61 mV for the latch.
     - minor
     - Input pair of at least 16 um squared a device for 1.2 mV, leaving 0.9 mV for the latch.
     - comparator_offset bench, 30 fixed seeds
   * - 10
     - First tracking after release. A 5 uA divider has a time constant of about 130 ns into 11 pF, so the first sample's common mode ends 10 to 45 mV low.
     - minor
     - Divider time constant at most 40 ns (about 150 uA while on, 1.5 clocks of 13). The comparator works from 0.70 to 0.80 V of common mode.
     - vcm_tracking block bench; convert bench, row first_conversion; comparator_speed block bench at 0.70 and 0.80 V
   * - 11
     - Entry into power-down at +90 % of full scale. Pulling the top plates down first, with the samplers opening on the same edge, leaves the bottom plates floating and pushes them to about -0.67 V; during conversion the p bottom plates falling later push top_p towards -1.4 V.
     - serious
     - Reversed order. On the entry edge the samplers open, the short closes and every bottom plate goes to vss, so both top plates fall together to about 0 V. The pull-downs close half a clock later.
     - entry bench, row entry_plate_min at three corners (entry from tracking and from conversion)
   * - 12
     - Reset during conversion at +90 % of full scale. The asynchronous reset closed the short and the pull-downs and drove the bottom plates to vss at one instant, with no half-clock order: -424 mV from clock 5 (tt) and -712 mV 2 ns after the rising edge of clock 3. Delaying the pull-downs alone still left -664 mV.
     - serious
     - Reset grounds nothing at once: it lands in tracking (case 62). The bottom plates go to vss on the first rising edge with pd high, and the pull-downs close half a clock later.
     - entry bench (reset in clock 3, pd with reset in clock 5), row entry_plate_min at three corners; tests/rtl/sar_ctrl_tb.sv (reset in every clock)
   * - 13
     - Power-down entry in clock 3 at +90 % with the order of case 11. The short equalises the top plates within a nanosecond while the DAC still holds the MSB trial, so top_n falls by about 1 V and pulls the n-side MSB bottom plate to -715 mV at tt (clock 4: -453 mV). The entry bench had held entry at clock 8 only.
     - serious
     - Every entry spends one clock tracking before the bottom plates are grounded, so both top plates come back to the common mode first. This replaces the order of case 11.
     - entry bench (pd entry in clock 3 and from tracking), row entry_plate_min at three corners; tests/rtl/sar_ctrl_tb.sv (entry at each of the 13 clocks)
   * - 14
     - Reset while asleep. With pd high and the clock gated, a reset that opens the pull-downs to close them half a clock later gets no later edge, so the top plates and vcm float for the rest of the sleep.
     - serious
     - The controller's idle output to the clock gate is high only once the pull-downs are closed, so the clock runs until the entry is complete.
     - entry bench (100 ns reset pulse while asleep, pd with reset), row entry_asleep_float at three corners; tests/rtl/sar_ctrl_tb.sv (reset pulses while asleep, a reset held with pd high); planted fault vcm_pulldown_drain
   * - 15
     - Over-range input. Past full scale the top plates pass the rails in the MSB trial. A trial at tt gave 0 at -110 % and 1023 at +100 to +120 %, with the first code equal to the steady one, but no row kept it.
     - minor
     - No change to the circuit. An over-range bench converts -120, -110, +100, +110 and +120 % and then +30 % twice.
     - overrange bench, rows overrange_wrap and overrange_recovery at tt
   * - 16
     - The first drawn comparator. Pair nets on tracks with unlike neighbours gave intn 1.2 fF more wiring than intp, an offset of 0.65 mV with no mismatch, and no decision for 1 mV at 0.80 V common mode at ff_hot.
     - serious
     - The cell is its own mirror image once the p and n nets are exchanged: split tracks, one centre crossing a pair, the input pair ABAB over BABA. The offset with no mismatch is -0.05 mV at tt.
     - signoff/sar_comparator.toml (drc, lvs, comparator_speed at three corners); comparator_offset at 30 seeds on the extracted comparator
   * - 17
     - The vcm divider at the crossing of fast devices with high resistors and capacitors (ff, 85 C, 1.71 V): a time constant of 40.2 ns against 40 ns.
     - minor
     - Divider resistors of 12.5 um instead of 13 um (38.9 ns there).
     - make crossings, recorded in the Crossings note; a row cannot set res or cap
   * - 18
     - The clock_gate block bench loaded the buffers with 8 and 4 um driver gates, and the comments of sar_buffers named the same, where the drivers have 6 and 3 um pfets and 1.5 and 0.75 um nfets.
     - minor
     - Loads and comments name the real sizes.
     - clock_gate block bench at three corners (make blocks)
   * - 19
     - An asynchronous reset moves both flops of a dual-edge switch control at once, so the control can pulse for the skew between their reset paths.
     - minor
     - None yet. The pulse lasts only for the skew between the two reset paths, against switch time constants of nanoseconds, and reset then holds every control in its entry state.
     - not simulated on transistors; the glitch watch of tests/rtl/sar_ctrl_tb.sv leaves the reset instant out
   * - 20
     - First conversion at ss_cold and -90 % with the comparator extracted: 50 against a steady 51, at the edge of first_conversion. The input sits 0.2 LSB above an edge, and the converter's benches ran at reltol 3e-4 (about 0.15 LSB).
     - minor
     - Converter benches at reltol 1e-4. The lower common mode of the first sample was ruled out (offset moves by under 0.01 mV from 0.70 to 0.75 V), and at 1e-4 the first and steady codes agree.
     - convert bench, rows first_conversion and dc_error at three corners
   * - 21
     - Self-checking logic bench. The stimulus read the reference frame counter in the same time step as the rising edge that updates it, and Icarus ordered the two differently from edge to edge, so waits missed whole frames (2187 conversions where 1088 were asked for) and an entry could land a frame late while every check still passed.
     - minor
     - The waits read the counter 0.5 ns after the edge, and pd and rst_n move from there.
     - logic bench, rows logic_bench and logic_reset (1091 conversions); planted fault sar_lsb_decision
   * - 22
     - Model run over its CPU budget. The first block runs took 24 s at tt, 19 s of it in the noise deck's transient with a 10 ps largest step, so a model run came to about 33 s against the 30 s that 90 runs in CI allow.
     - minor
     - A 40 ps largest step in the noise deck's transient, which moved noise_mv by at most 0.05 %. A model run takes about 18 s.
     - comparator_noise row at three corners; model bench, CPU seconds of each block run in its log
   * - 23
     - Offset search from the operating point. Each step of the first search made one decision from the DC solution and read -0.127 mV on nominal devices at tt, outside the ramp bench's bracket of -0.102 to -0.002 mV.
     - minor
     - Two decisions a step, the second read (-0.068 mV, inside the bracket).
     - model bench (offset_mv over 30 seeds agrees with comparator_offset); agreement bench at three corners
   * - 24
     - A test of the model that moved a bit error to the other side expected the DNL to change sign. With complementary switching, side p's trial bits go to vref while side n's go to vss, so both sides' errors move an edge the same way, and the test would have passed a model with the sides swapped.
     - minor
     - The tests tell the sides apart by an unequal top-plate load (+0.334 LSB on side p and +0.668 LSB on side n for the same error).
     - tests/test_model.py
   * - 25
     - The stock flow's LVS of the routed controller stops in KLayout's netlist reader, because the platform's tie cell holds resistors valued 'short'.
     - minor
     - None in the project, since the platform is the installed flow's own. The flow bench stops after the flow's KLayout DRC, and the routed controller is not compared with its netlist.
     - not covered; flow bench (routing and KLayout DRC only)
   * - 26
     - Extracted samplers and drivers hold every finger as a device (the samplers alone go from 22 to 74 instances a side), and every instance costs about 0.5 s a simulated microsecond in the converter benches, while the longest convert run took 134 s of its 180 s ceiling. The function bench written as Magic extracts took 137 s against 72 s at tt.
     - serious
     - The converter benches simulate the drawn sampler and drivers from Magic's netlist with the parallel fingers of each device merged into one instance with m and mult equal to their count (brasar.merge_fingers, make extracted), every extracted capacitance kept, given to signoff as the cells' extracted netlists, which LVS matches to the schematics. The arrays keep one instance a unit. Tolerances were not touched.
     - tests/test_merge_fingers.py; a convert run at ss_cold and +90 %, alone, took 86.8 s of ngspice time with 339 MOS and 161 capacitors before the layout keys and 85.5 s with 339 MOS and 3082 capacitors on the final drawn leaves; CPU times in the README
   * - 27
     - The array's own row at the 0.20 LSB of the midscale DNL budget, met at 0.198 LSB on the schematic: a 3 sigma estimated from 30 seeds spreads by about 13 %, so it would fail about half the time with no systematic error at all.
     - minor
     - The array's own row holds mean plus and minus 3 sigma within 0.25 LSB, and the drawing keeps its systematic midscale error from coupling under 0.05 LSB by the point-symmetric placement and coupling that scales with every bit's units.
     - signoff/sar_dac_array.toml, row dac_midscale_dnl at 30 seeds and three corners (-0.195 to +0.234 LSB at ff_hot); coupling figure -0.013 LSB (DAC array layout note)
   * - 28
     - capm keeps 1.34 um from unrelated met3, so units of different bits need a pitch of about 3 um and the array is over 100 um a side, not the 80 um behind the estimated top-plate and bus loads.
     - minor
     - The drawn array (102.3 x 120.75 um) is simulated from its extraction in every converter bench and in the model's block runs, and its estimated loads are gone from the schematic. The core's estimates for the wires between leaves come from a floorplan of the drawn cells.
     - every converter bench; dac_settling and sampler_tracking in their leaves' own configurations
   * - 29
     - The wires between leaves stay estimates, so calling the converter extracted would overstate the view, and 1 fF of one-sided coupling from cmp_clk onto a top plate is 0.11 LSB.
     - minor
     - Converter figures are labelled by what is extracted ("vcm and buffers schematic, other leaves extracted, estimated top-level wiring"). top_p and top_n carry equal estimates and are placed away from the clocked nets in the floorplan.
     - labels in the README and the datasheet; spice/brasar_core.spice
   * - 30
     - At ff, 85 C and 1.71 V the samplers' low-threshold pfets leak 266 nA a side from the input while the samplers are off, asleep and converting, while the datasheet said that the samplers carry no load. Through a 100 kohm telemetry divider that is 27 mV.
     - minor
     - The datasheet states the input current asleep and converting at the worst crossing. The bootstrapped switch, the specification's later work, removes the pfet path.
     - convert bench's input_sleep_na and input_conv_ua by make common-mode at ff_hot_low_supply; sampler_tracking's tg_off_leak_na by make crossings
   * - 31
     - Input common mode of 0.70 to 0.80 V. With complementary switching the comparator decides at a top-plate common mode of about vref less the input common mode, 0.692 V just before the MSB decision at ss_cold, 0.80 V and +90 %, below the 0.70 V of the comparator_speed row. A decision at 0.68 V took 22.1 ns at ss_cold on the extracted comparator, against 20 ns.
     - minor
     - The comparator's integration capacitors went from 5 x 5 to 3.5 x 3.5 um. Its 1 mV decision at 0.68 V and ss_cold takes 16.9 ns, and its noise estimate at ff_hot rose from 0.22 to 0.26 mV, inside the 0.3 mV of the midscale DNL budget. The comparator_speed row is held at 0.68 V. The convert bench at both input common-mode extremes is recorded.
     - sar_comparator.toml, row comparator_speed at 0.68 V at three corners; comparator_noise at three corners; make common-mode (Crossings note)
   * - 32
     - Magic's DRC of the first drawn array: 2014 errors of the via2-to-capm spacing (capm.8), one a unit, which KLayout's deck does not check.
     - minor
     - The plate contact moved 0.15 um clear of the capm, and the row pitch grew to hold the tab with its clearance to the next capm.
     - drc of signoff/sar_dac_array.toml (KLayout and Magic)
   * - 33
     - Coupling of the first drawn array. Bit buses in met2 crossing the open row gaps saw the met4 grid, 0.55 fF a unit to bits 9 and 8 and 0.85 fF to bit 0, a midscale error of -0.88 LSB from coupling alone. With no substrate tap, Magic left an untied substrate node that held 309 fF from the bit nets.
     - serious
     - Met1 buses under a met2 grid on vss that covers every gap between plates, and a p-tap ring under the dummy ring. Top couples 0.534 to 0.542 fF a unit to every bit, +0.006 LSB at midscale.
     - python -m brasar.array_coupling on the extracted array (tests/test_array_coupling.py); row dac_midscale_dnl
   * - 34
     - Sampler and driver rows on the array's schematic. Their first configurations loaded them with the array's schematic, which had lost its wire-load estimates, and met their rows (8.31 and 2.98 ns at ss_cold). With the extracted checkerboard array the converter's block benches read 10.73 ns for tracking (10.55 at ff_rc_high) against 10 ns and 5.02 ns for the MSB plate against 4 ns. The array's full-height met1 buses under the vss shield held 2.75 fF a unit of bits 9 and 8, and the fixed 1 kohm source alone then took about 9 of the 10 ns.
     - serious
     - The leaves' own benches are loaded with the extracted array and drivers. The array was redrawn with bits 9 to 6 in whole columns, each run of one bit one met3 sheet with no bus under it, which cut bits 9 and 8 to 0.40 and 0.34 fF a unit and the array's wiring from 3483 to 1192 fF. Tracking reads 9.39 ns and the MSB plate 3.46 ns at ss_cold.
     - signoff/sar_sampler.toml and signoff/sar_dac_driver.toml on the extracted array; make crossings
   * - 35
     - Coupling of the column drawing. Run boundaries, lines under sheets and the edge columns changed the coupling from top by fractions of a femtofarad that do not scale with the units, -0.21 LSB at midscale in one draft, and a draft with a nominal +0.018 LSB missed dac_midscale_dnl at ff_hot (+0.254 LSB over 30 seeds).
     - minor
     - The two bit-9 columns beside the shared columns repeat their breaks and lines, the top strips reach over the ring's edge and the ties sit on matching sides. The coupling gives -0.013 LSB and the row reads -0.195 to +0.234 LSB at ff_hot.
     - python -m brasar.array_coupling on the extracted array; row dac_midscale_dnl at three corners
   * - 36
     - Bit 0 and the dummy at the array's centre, as the plan draws them, would each need a line from the middle rows down under the shared columns' sheets, which adds bottom-plate load and coupling from top that does not scale.
     - minor
     - Bit 0 and the dummy are one point-symmetric pair at the two ends of the shared columns, so bit 0's sheet leaves with no line under another. A single unit's place sets only its own gradient error, about 0.0005 LSB for a gradient of 0.1 % across 100 um at its 54 um from the centre. Every bit from 9 down to 1 stays in pairs about the centre.
     - placement checks in layout/sar_dac_array.py; row dac_midscale_dnl
   * - 37
     - The servo over every code at N = 6 is about 6,200 frames. At the 12.5 s of CPU a simulated microsecond of a loaded machine that is 21 CPU-hours, 2.7 hours on eight cores, which does not fit beside other work in one session. On the machine that ran the trial, a frame of the drawn converter took 35 s of CPU with eight runs at once, so the full run projects to 61 CPU-hours, about 8.3 hours on its eight cores.
     - serious
     - make servo-full runs the servo as a job of its own outside CI, in eight contiguous ranges of codes an iteration, one ngspice run a range, with make variables for the first and last code so that it can run in parts. Each iteration prints its CPU and wall time. Its trial over codes 480 to 544 and the projection for every code are recorded, and the full run stays pending.
     - make servo-full and tests/test_servo_full.py; the Servo over every code note; signoff/pending (servo_full_scale)
   * - 38
     - res_high_po exists only at widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the divider's 1 um resistors cannot be drawn. At 1.41 x 18.07 um, as resistive as before, vcm_tracking read 42.3 ns at ff_rc_high once the top plates were loaded by both drawn arrays with their bottom plates held through the samplers, as in tracking, against 38.9 ns into two lumps of capacitance.
     - serious
     - Resistors of 1.41 x 16.9 um, which match better than 0.69 um and take a quarter of the area of 2.85 um. The vcm time constant is 39.75 ns at ff_rc_high on the drawn block, and the divider's current over a conversion rose from 18.5 to 19.7 uA at tt.
     - vcm_tracking, the row of signoff/sar_vcm.toml at three corners on the drawn arrays, samplers, drivers and comparator; make crossings; failure note "vcm time constant over its limit on the drawn arrays"
   * - 39
     - The transistors' edges of codes 128 and 896 lie about 0.25 LSB nearer midscale than the model's at tt, model less transistors -0.35 and +0.24 LSB, and -0.52 LSB at code 128 at ff_hot, while midscale agrees.
     - minor
     - The cause is the comparator's kickback on the floating top plates, which each side's drivers pull back through pfets for the plates on vref and nfets for those on vss, at different rates. The threshold moves with the difference of the two sides' shares of capacitance on vref, a gain about midscale. The model takes the slope, kickback_mv, from the block run dac_kickback at each corner and sample.
     - model bench (kickback_mv in every run); make agreement at codes 128 and 896 before and after, in the Real-number model note; the servo over every code
   * - 40
     - The simulator near an edge. A conversion a few tenths of an LSB from an edge depends on step control at reltol 1e-4, while the servo at N = 6 resolves 0.13 LSB and converts exactly there, so the full run's edges could carry the simulator's noise.
     - serious
     - The edges of codes 972 and 973 at tt were measured by the servo at N = 6 and 8, at reltol 1e-4 and 3e-5, with and without three more saved nodes. All 112 conversions gave the same codes in every run of their N, so the full run keeps the fixture's reltol of 1e-4, since 3e-5 cost 30 % more CPU for no change. The ss_cold case at 0.80 V common mode that raised the question was not rerun.
     - make servo-full with SERVO_RELTOL and SERVO_SAVE; the Servo over every code note
   * - 41
     - Planted fault vcm_pulldown_drain once the vcm block was drawn. The converter simulates the drawn block's extraction, so a slip in the schematic alone no longer reaches any bench, and signoff refuses the extraction as one of another schematic.
     - minor
     - The slip is planted in the schematic and in the drawing alike (the vcm pull-down's drain on a net vcm_pd), so the layout still matches, and its build remakes the merged extraction. It leaves vcm undriven asleep, and entry_asleep_float reads 1338 ns at tt.
     - [[fault]] of signoff/brasar.toml, row entry_asleep_float at three corners
   * - 42
     - First drawing of the vcm block. The mcons of the resistor heads fell off the 5 nm grid, and a 0.05 um notch of met1 stood where the side bars met the tap straps.
     - minor
     - The heads' met1 is placed so the cut centres land on the grid, and the bars run over the whole height of both straps.
     - drc of signoff/sar_vcm.toml (KLayout and Magic); failure note "vcm layout's first DRC"
   * - 43
     - First drawing of the buffers. The step where each gate widens from 0.15 to 0.2 um under the two widest pfets left a poly notch (poly.2), and a met1 jumper from the nand that drives clk_gb crossed its own gate_on contact, so LVS found clk_gb and gate_on as one net.
     - minor
     - Each gate widens from its pad's centre, and clk_gb runs on a track over the pfets, with jumpers kept for inverter chains.
     - drc and lvs of signoff/sar_buffers.toml; failure notes on the buffer row's poly notch and its clock jumper short
   * - 44
     - Cost of the drawn buffers. Their merged extraction keeps the schematic's 198 devices but adds 733 capacitors, 434 of them between signal nets, and a convert run at +90 % and tt took about 20 % longer than with the buffers' schematic, with the same codes.
     - minor
     - The extraction is kept whole, since cost is never cut by dropping parasitics. The convert bench's ngspice time in CI is recorded against its ceiling in the README.
     - CPU time of the converter benches in CI's run, README section Sign-off
   * - 45
     - The kickback block run from the operating point. A single decision from the operating point reads a kickback slope about a fifth larger (1.10 against 0.92 mV at tt), because the comparator's tail starts higher there than after a decision and kicks harder.
     - minor
     - Each step of the search makes a first, quick decision 5 mV the way of the trial's previous bit, and the searched decision comes one clock later on plates released 32 ns before it.
     - benches/dac_kickback.sp; Real-number model note, section Kickback against the drivers
   * - 46
     - The kickback block run with mismatch samples. It searched both trials within ±1.5 mV of the offset that the offset search of the same sample had found, but the comparator of its own deck draws other mismatch, so 82 of CI's 91 model runs stopped with a threshold outside the search.
     - serious
     - The searches no longer centre on the offset. Trial 896 is searched over ±8 mV and trial 128 from 0.25 to 2.75 mV above it, and only their difference is kept, which the comparator's own offset does not move.
     - model bench, rows dnl_511, dnl_512 and inl_full_scale at 30 samples a corner; failure note "Kickback search centred on another draw's offset"
   * - 47
     - The agreement bench's transient (benches/agreement_steady.spice) has no largest step, where the convert and function benches and the servo over every code take 10 ns, so its step control is not theirs. On a test RC deck the two settings gave 2631 and 1619 timepoints.
     - minor
     - No change yet. The study of the simulator's noise near an edge found no conversion that moved with reltol or the saved nodes, and the agreement's figure is judged as it was first met. The bench is to take the 10 ns step at its next change, with its CPU time measured then.
     - Servo over every code note, section Simulator noise near an edge
   * - 48
     - Bootstrapped switch at wake-up and at reset. In sleep every plate is at vss, so a first tracking phase that is already boosted puts the side p gate at about 3.1 V over plates at 0 V at +90 % and ff_hot. rst_n falling in clock 7 raised trk and cleared the driver controls with no edge, boosting the gate over 48 units at 0 V.
     - serious
     - Built in the bootstrapped converter: every tracking phase starts with every plate driven to vref, the short closed and the top plates floating in the first half of clock 0, and the gates boost on its falling edge, so a gate stands at most the boost voltage above a plate, since vin never exceeds vref. Reset only opens the samplers, the top switches and the comparator, closes the short and holds the drivers, and the entry follows on the clock edges, first taking every plate to vref. Tracking becomes one clock. The bootstrapped converter misses its stress row, so the transmission gates stay the product and this controller stays with the switch.
     - on the bootstrapped converter: its controller test (reset and entry at every clock, a boost only over plates commanded to vref), the logic bench with reset in every clock, the stress and first_code_after_reset rows; failure note "Bootstrapped switch over the stress limit"
   * - 49
     - Controller power with clock gating alone. A dfrtp_1 costs about 46 fJ a clock at its clock pin and a dlclkp_1 about 40 fJ even when held, the counter and edge flops stay clocked, and the library has no falling-edge gate, so gating reaches about 40 uW rather than 25 uW.
     - serious
     - Later work (the power work beyond the specification): target 40 uW, lower only with fewer flops and every switch control still shown glitch-free. Not built; the controller has no gating today.
     - none yet; the flow bench is to print the power from the logic bench's activity
   * - 50
     - Figure of merit. With the analog core at 28 uA and a 25 uW controller the IP reaches about 75 fJ/step at ENOB 9.8, so 60 fJ/step was out of reach with every other target met.
     - serious
     - Later work: target 90 fJ/step with a 40 uW controller. Not built.
     - none yet; the datasheet figure is to come from the measured ENOB and the total power
   * - 51
     - Divider current. The divider draws 161 uA for 1.5 clocks of 13 (18.6 uA); a budget of 28 uA of analog current needs it four times weaker.
     - minor
     - Later work. The drawn divider was instead shortened for the drawn arrays' load (vcm_tracking at ff_rc_high). The active_current row holds the whole analog current.
     - power bench, row active_current
   * - 52
     - Slow clock at 1.3 MHz. The divider's on-time scales with the period, so its current does not fall with the rate, and the off divider pfet leaks about 8 nA onto the floating vcm at ff, 85 C and 1.71 V, which bounds the error at about 3.6 LSB on one top plate over a 7.7 us float.
     - minor
     - Later work: the current curve to show the floor, and dc_error at the slowest clock at ff_hot and at that crossing. Not run.
     - none yet
   * - 53
     - Boosted gate's fall before the drivers start. The MSB plate takes 20.7 ns to 6 tau at ss_cold, so the fall of the gates and their interlock have 9.3 ns of the 30 ns, not 14.5 ns.
     - minor
     - Built in the bootstrapped converter: each bootstrap circuit drives a ready output that rises only once its gate has fallen, and the controller holds every DAC driver off until both have risen. The bootstrap circuit's own bench reads 0.82 ns from trk falling to ready rising at ss_cold, within the 9 ns.
     - on the bootstrapped converter: the bootstrap circuit's fall-time bench; dc_error and the stress row at ss_cold
   * - 54
     - Capacitor budget of the midscale DNL. The 0.20 LSB at 3 sigma equals the expected 3 sigma of the kit's unit mismatch at 1.5 um units (0.064 LSB sigma), with nothing left for the array's systematic part or the spread of a 3 sigma from 30 seeds; the recorded `make mismatch` read +0.234 LSB at ff_hot.
     - minor
     - The budget stays and its row is listed in signoff/pending with its best figure. Larger units lower the sigma as the square root of their area but cost tracking time, so a larger unit is tried only with a faster switch.
     - recorded `make mismatch`; signoff/pending; DAC array layout note, section Open points
   * - 55
     - Coupling of the low bits. Top couples 0.651 fF a unit to bits 3 and 6 to 9 but less to bits 5, 4, 2, 1 and 0, and the copies balance only the midscale carry, so every lower major carry gets about 0.6 fF too much weight, about +0.1 LSB of DNL at codes 127, 255, 767 and 895 with nominal devices.
     - minor
     - Not yet changed: the low bits' coupling is to be evened out at the next redraw of the array, or the systematic carry DNL stated in the datasheet from the full servo.
     - servo over every code, DNL at every major carry (later work); DAC array layout note, section Open points
   * - 56
     - Sampler pfets in power-down entries. The stress bench written for the bootstrapped switch, run on the transmission gates at tt, read 31.6 ns above 1.95 V on the pfets of bits 9 to 5, peak 2.11 V, and 39.0 ns at ff_hot (2.21 V): an entry pulls bottom plates to about -0.31 V while a pfet's gate is at vdd. At ff_hot a plate 60 mV below vss is enough.
     - serious
     - Not mended; listed in signoff/pending as sampler_stress. The bootstrapped switch has no pfet at the input. Taking every plate to vref before grounding them, as the bootstrapped switch's controller does, is one fix to try once its own entry kick (row 59) is traced.
     - make stress (benches/stress.sp) at the three corners and ff, 85 C, 1.71 V; failure note "Sampler pfets over 1.95 V while power-down is entered"
   * - 57
     - Bootstrap circuit, first cut: the gate's pull-down cascode, with its gate at vdd, carries the boosted gate less its own source as hold begins, at least vin plus a threshold (over 2 V at the top of the input range), and the boost capacitor's bottom plate goes below vss as tracking starts at low input.
     - serious
     - On the branch bootstrapped-switch: the bottom plate is pulled to vss first while the pass pfet still joins the top plate to the gate, so the gate falls with it, and the cascode's pull-down starts about a nanosecond later; a wide nfet holds the bottom plate at vss into the first nanosecond of tracking. The circuit's own stress bench reads 0 ns above 1.95 V at tt, ss_cold, ff_hot and ff, 85 C, 1.71 V after the third attempt.
     - benches/bootstrap.toml on the branch (bootstrap_stress); failure note "Bootstrapped switch over the stress limit"
   * - 58
     - Bootstrapped converter's stress bench on the third circuit: the sampler switches of bits 4 to 6 and 9 stand 2.2 to 2.3 V from gate to input for 5 to 12 ns a run at every corner, which the circuit's own bench, with a stiffer input, did not show. Our reading, not traced, is that the narrowed input nfet leaves the bottom plate behind the input as the input settles from its jump toward vref at the start of tracking.
     - serious
     - Not mended; the transmission gates stay the product and the switch is listed in signoff/pending.
     - stress row on the branch; failure note "Bootstrapped switch over the stress limit"
   * - 59
     - Entry with every plate first taken to vref, as the switch's controller does it: entry_plate_min reads -446 mV at tt and -468 mV at ss_cold (-378 mV at ff_hot) on the bootstrapped converter, against -400 mV.
     - serious
     - Not traced or mended; the switch is not the product.
     - entry bench on the branch; failure note "Bootstrapped switch over the stress limit"
   * - 60
     - Third bootstrap circuit: its slower gate pull-down keeps the pass pfet on through most of the fall, and ready rises with the gate still at 0.43 to 0.69 V, so the drivers start before the switches are fully off (within the 9 ns budget: the gate is below 0.3 V 6.83 ns after trk falls at ss_cold).
     - minor
     - Open on the branch, with the switch.
     - bootstrap_fall bench on the branch
   * - 61
     - The converter's stress bench first read the ready gate's nets inside the core, where a port of the core takes the name of the net outside it, so the gate's four devices were left unread in two runs.
     - minor
     - The bench reads ready at the converter's level. The two runs' figures say which devices they left out.
     - stress bench on the branch
   * - 62
     - Long reset, 0.80 V common mode, ss_cold: floating top plates and vcm leak low, so the first frame decides below 0.68 V, 12 LSB off.
     - serious
     - Reset lands in tracking, top plates held at vcm.
     - reset_release, row first_code_after_reset_error
