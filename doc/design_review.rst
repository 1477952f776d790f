Design review
=============

The plan was reviewed before any design work by reading and arithmetic, with no simulation. A second reading of the plan and the specification later added the entry-order case at the end of the table. Each case below held for the plan as written, and the plan or the circuit was changed as stated. No limit was eased.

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
     - comparator_noise bench at every corner; rows dnl_511 and dnl_512 wait for the model (listed in signoff/pending)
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
