# Controller flow

The controller (rtl/sar_ctrl.sv, top module sar_ctrl) is placed and routed by the stock OpenROAD-flow-scripts flow of the machine ($FLOW_HOME) on its sky130hd platform. The repository holds the flow's configuration (flow/config.mk), the constraints (flow/sar_ctrl.sdc), a hook that writes the worst slack of each corner after extraction (flow/corner_slack.tcl), and brasar/flow.py, which runs the flow and reads its reports. Nothing of the flow is copied into the repository.

## Running

`make flow` runs the bench once (`signoff sim signoff/brasar.toml flow --out build/sim/flow`). The script calls

```
make --file=$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> NUM_CORES=2 finish drc
```

from the run folder, so logs, reports, results and objects stay in the run folder and nothing is written under $FLOW_HOME. Old reports are removed first, so a failed step can never leave earlier figures to be read. The flow's LVS (`make lvs`) is left out because it fails as installed (see the failure note "Stock flow LVS cannot read the platform's CDL").

The RTL is read by the read_slang command built into Yosys (SYNTH_HDL_FRONTEND = slang).

## Corners and derate

We time two corners of the standard cells, both outside the converter's 1.71 to 1.89 V and -40 to 85 C:

| corner | Liberty in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60.lib |
| fast | sky130_fd_sc_hd__ff_n40C_1v95.lib |

The flow repairs setup and hold at both (CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.1 ns). The 5 % derate is set in the SDC with set_timing_derate (early 0.95 and late 1.05, on cell and net delays), which OpenSTA honours at every step. Every SDC that the flow writes between steps carries it back as one early and one late factor, and a separate OpenROAD session on the final database with the flow's final SDC gives the same slacks to the last digit as the committed SDC. On the controller of commit 1c89fc3, whose reset landed in the first step of an entry, removing the derate raised the worst setup slack at the slow corner from 1.91 to 2.05 ns. Parasitics come from OpenRCX with the platform's single rule set, so both corners see the same wiring.

## Interface timing

The clock is 13 MHz (76.92 ns). The controller has registers on both edges, so paths from a rising-edge register to a falling-edge one and back get half a period. OpenSTA times them as such, and the SDC holds no exception.

| port | reference edge | max (ns) | min (ns) | reason |
|---|---|---|---|---|
| pd | rising | 38.46 | 0 | register of the processor's island on the same clock. The clock gate delays this block's clock, so no clock-to-output time of the island is credited for hold |
| rst_n | falling | 19.23 | 0 | released while clk is low, within a quarter period of the falling edge |
| comp | falling | 26 | 0 | cmp rises on the falling edge, then up to 5 ns out of the controller, 1 ns of interface buffers and the comparator's 20 ns decision |
| switch controls (idle, trk, top, shrt, vcm, pdn, cmp, cmp_rst, p_hi, p_lo, n_hi, n_lo) | both | 33.46 | 0 | every control must settle within 5 ns of the edge that moves it, so the DAC settles before the comparator clock and the comparator decides before the next rising edge |
| data, valid | rising | 38.46 | 0 | captured by the island on the next rising edge |

The switch controls are loaded with 15 fF (the first inverter of the interface buffers and about 100 um of route), data and valid with 20 fF. The inputs are driven by sky130_fd_sc_hd__buf_2 (pd, rst_n), sky130_fd_sc_hd__nand2_1 (comp, in place of the comparator's SR latch) and sky130_fd_sc_hd__clkinv_2 (clk). The clock carries 0.25 ns of uncertainty for setup and 0.1 ns for hold.

## Results

The figures below are from the routed layout with OpenRCX parasitics, made by the flow bench of CI's run of commit b3d9d60, the same bench that `signoff sim signoff/brasar.toml flow --out build/sim/flow` runs (no analog corner applies, signoff lists the run as tt).

| figure | value | report read |
|---|---|---|
| worst setup slack (slow) | 2.02 ns | 6_corner_slack.rpt, written by flow/corner_slack.tcl in the final report step |
| worst setup slack (fast) | 3.79 ns | same |
| worst hold slack (slow) | 0.37 ns | same |
| worst hold slack (fast) | 0.12 ns | same |
| detailed-routing violations | 0 | 5_route_drc.rpt, checked against the router's metrics in 5_2_route.json |
| DRC violations (KLayout, the platform's deck) | 0 | 6_drc.lyrdb |
| cells, without fill and tap cells | 334 | 6_report.json |
| cell area, without fill and tap cells | 4004 um² | 6_report.json |
| core area | 7331 um² | 6_report.json |
| die area | 7979 um² | 6_report.json |

The worst setup path runs from a falling-edge register (edge_fall[3]) through the XOR to idle, against the 5 ns budget of the switch controls. The worst hold check is the removal of rst_n at a falling-edge register (edge_fall[1]) at the fast corner, 0.12 ns, and the worst hold path from pd to a rising-edge register (cmp_rst) 0.15 ns, after the flow's hold buffers. Of the 334 cells, 78 are registers, 80 are port and repair buffers and 16 are clock buffers and inverters.

Two such runs on the shared 8-core machine, with two threads for OpenROAD, took 150 s and 123 s of wall time and 200 s and 163 s of CPU time (user and system of the flow's processes), with the same figures. Detailed and global routing take about half and a quarter of the flow's own time.
