* CONTROLLER
* sar_ctrl runs in Icarus through d_cosim. The bridges stand for the standard
* cells around it: inputs switch at half the supply, outputs follow the clock
* by 0.3 ns and have 0.2 ns edges.
.subckt controller clk_g rst_n pd comp
+ c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst
+ c_phi0 c_phi1 c_phi2 c_phi3 c_phi4 c_phi5 c_phi6 c_phi7 c_phi8 c_phi9 c_phi10
+ c_plo0 c_plo1 c_plo2 c_plo3 c_plo4 c_plo5 c_plo6 c_plo7 c_plo8 c_plo9 c_plo10
+ c_nhi0 c_nhi1 c_nhi2 c_nhi3 c_nhi4 c_nhi5 c_nhi6 c_nhi7 c_nhi8 c_nhi9 c_nhi10
+ c_nlo0 c_nlo1 c_nlo2 c_nlo3 c_nlo4 c_nlo5 c_nlo6 c_nlo7 c_nlo8 c_nlo9 c_nlo10
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 valid

ain [clk_g rst_n pd comp] [dclk drst dpd dcomp] input_cell
.model input_cell adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

actrl [dclk drst dpd dcomp]
+ [didle dtrk dtop dshrt dvcm dpdn dcmp drst_cmp
+ dphi10 dphi9 dphi8 dphi7 dphi6 dphi5 dphi4 dphi3 dphi2 dphi1 dphi0
+ dplo10 dplo9 dplo8 dplo7 dplo6 dplo5 dplo4 dplo3 dplo2 dplo1 dplo0
+ dnhi10 dnhi9 dnhi8 dnhi7 dnhi6 dnhi5 dnhi4 dnhi3 dnhi2 dnhi1 dnhi0
+ dnlo10 dnlo9 dnlo8 dnlo7 dnlo6 dnlo5 dnlo4 dnlo3 dnlo2 dnlo1 dnlo0
+ dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid] sar_ctrl
.model sar_ctrl d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

aout [didle dtrk dtop dshrt dvcm dpdn dcmp drst_cmp
+ dphi10 dphi9 dphi8 dphi7 dphi6 dphi5 dphi4 dphi3 dphi2 dphi1 dphi0
+ dplo10 dplo9 dplo8 dplo7 dplo6 dplo5 dplo4 dplo3 dplo2 dplo1 dplo0
+ dnhi10 dnhi9 dnhi8 dnhi7 dnhi6 dnhi5 dnhi4 dnhi3 dnhi2 dnhi1 dnhi0
+ dnlo10 dnlo9 dnlo8 dnlo7 dnlo6 dnlo5 dnlo4 dnlo3 dnlo2 dnlo1 dnlo0
+ dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid]
+ [c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst
+ c_phi10 c_phi9 c_phi8 c_phi7 c_phi6 c_phi5 c_phi4 c_phi3 c_phi2 c_phi1 c_phi0
+ c_plo10 c_plo9 c_plo8 c_plo7 c_plo6 c_plo5 c_plo4 c_plo3 c_plo2 c_plo1 c_plo0
+ c_nhi10 c_nhi9 c_nhi8 c_nhi7 c_nhi6 c_nhi5 c_nhi4 c_nhi3 c_nhi2 c_nhi1 c_nhi0
+ c_nlo10 c_nlo9 c_nlo8 c_nlo7 c_nlo6 c_nlo5 c_nlo4 c_nlo3 c_nlo2 c_nlo1 c_nlo0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] output_cell
.model output_cell dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.ends controller

* CONVERTER AS ITS USERS SEE IT
.subckt brasar vinp vinn vref vdd vss clk rst_n pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 valid
xcore vinp vinn vref vdd vss clk pd clk_g comp
+ c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst
+ c_phi0 c_phi1 c_phi2 c_phi3 c_phi4 c_phi5 c_phi6 c_phi7 c_phi8 c_phi9 c_phi10
+ c_plo0 c_plo1 c_plo2 c_plo3 c_plo4 c_plo5 c_plo6 c_plo7 c_plo8 c_plo9 c_plo10
+ c_nhi0 c_nhi1 c_nhi2 c_nhi3 c_nhi4 c_nhi5 c_nhi6 c_nhi7 c_nhi8 c_nhi9 c_nhi10
+ c_nlo0 c_nlo1 c_nlo2 c_nlo3 c_nlo4 c_nlo5 c_nlo6 c_nlo7 c_nlo8 c_nlo9 c_nlo10
+ brasar_core
xcontroller clk_g rst_n pd comp
+ c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst
+ c_phi0 c_phi1 c_phi2 c_phi3 c_phi4 c_phi5 c_phi6 c_phi7 c_phi8 c_phi9 c_phi10
+ c_plo0 c_plo1 c_plo2 c_plo3 c_plo4 c_plo5 c_plo6 c_plo7 c_plo8 c_plo9 c_plo10
+ c_nhi0 c_nhi1 c_nhi2 c_nhi3 c_nhi4 c_nhi5 c_nhi6 c_nhi7 c_nhi8 c_nhi9 c_nhi10
+ c_nlo0 c_nlo1 c_nlo2 c_nlo3 c_nlo4 c_nlo5 c_nlo6 c_nlo7 c_nlo8 c_nlo9 c_nlo10
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 valid controller
.ends brasar
