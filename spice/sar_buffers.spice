.subckt sar_buffers vdd vss clk pd c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst c_phi0 c_phi1
+ c_phi2 c_phi3 c_phi4 c_phi5 c_phi6 c_phi7 c_phi8 c_phi9 c_phi10 c_plo0 c_plo1 c_plo2
+ c_plo3 c_plo4 c_plo5 c_plo6 c_plo7 c_plo8 c_plo9 c_plo10 c_nhi0 c_nhi1 c_nhi2 c_nhi3
+ c_nhi4 c_nhi5 c_nhi6 c_nhi7 c_nhi8 c_nhi9 c_nhi10 c_nlo0 c_nlo1 c_nlo2 c_nlo3 c_nlo4
+ c_nlo5 c_nlo6 c_nlo7 c_nlo8 c_nlo9 c_nlo10 clk_g trk trkb top_en shrt_en vcm_en
+ vcm_enb pdn cmp_clk cmp_rst pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7
+ pg_p8 pg_p9 pg_p10 ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8
+ ng_p9 ng_p10 pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9
+ pg_n10 ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10

* CLOCK GATE
* While gated only the gates tied to clk toggle. The set and reset gates of the latch also sense
* the stored state, so they stay low once it matches the enable.
xenable pd c_idle enable vdd vss sar_buffers_nand2 wn=0.42 wp=0.42
xenable_inv enable enable_b vdd vss sar_buffers_inverter wn=0.42 wp=0.42
xset clk enable_b gate_on set vdd vss sar_buffers_nor3
xreset clk enable gate_off reset vdd vss sar_buffers_nor3
xkeep_on reset gate_off gate_on vdd vss sar_buffers_nor2
xkeep_off set gate_on gate_off vdd vss sar_buffers_nor2
xclk_and clk gate_on clk_gb vdd vss sar_buffers_nand2 wn=1 wp=1
xclk_drive clk_gb clk_g vdd vss sar_buffers_inverter wn=1.5 wp=3 ; 100 fF controller clock load

* SAMPLER SWITCHES
xtrk_1 c_trk trk_int vdd vss sar_buffers_inverter wn=1 wp=2
xtrk_2 trk_int trkb_int vdd vss sar_buffers_inverter wn=2 wp=4
xtrk_drive trk_int trk vdd vss sar_buffers_inverter wn=2 wp=4 units=2 ; 0.45 pF of lvt nfet gates
xtrkb_drive trkb_int trkb vdd vss sar_buffers_inverter wn=4 wp=8 units=2 ; 0.9 pF of lvt pfet gates

* TOP PLATES AND COMMON MODE
xtop_en_1 c_top top_en_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xtop_en_drive top_en_int top_en vdd vss sar_buffers_inverter wn=1.5 wp=3 ; 80 um of top switch gates
xshrt_en_1 c_shrt shrt_en_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xshrt_en_drive shrt_en_int shrt_en vdd vss sar_buffers_inverter wn=0.84 wp=1.68 ; 40 um short gate
xvcm_en_1 c_vcm vcm_en_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xvcm_en_drive vcm_en_int vcm_en vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpdn_1 c_pdn pdn_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpdn_drive pdn_int pdn vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xvcm_enb_drive c_vcm vcm_enb vdd vss sar_buffers_inverter wn=0.42 wp=0.84

* COMPARATOR
xcmp_clk_1 c_cmp cmp_clk_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xcmp_clk_drive cmp_clk_int cmp_clk vdd vss sar_buffers_inverter wn=0.84 wp=1.68 ; 20 fF, 0.3 ns edges
xcmp_rst_1 c_rst cmp_rst_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xcmp_rst_drive cmp_rst_int cmp_rst vdd vss sar_buffers_inverter wn=0.84 wp=1.68

* DAC DRIVER GATES
xpg_p0 c_phi0 pg_p0 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p0_1 c_plo0 ng_p0_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p0 ng_p0_int ng_p0 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p1 c_phi1 pg_p1 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p1_1 c_plo1 ng_p1_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p1 ng_p1_int ng_p1 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p2 c_phi2 pg_p2 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p2_1 c_plo2 ng_p2_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p2 ng_p2_int ng_p2 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p3 c_phi3 pg_p3 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p3_1 c_plo3 ng_p3_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p3 ng_p3_int ng_p3 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p4 c_phi4 pg_p4 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p4_1 c_plo4 ng_p4_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p4 ng_p4_int ng_p4 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p5 c_phi5 pg_p5 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p5_1 c_plo5 ng_p5_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p5 ng_p5_int ng_p5 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p6 c_phi6 pg_p6 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p6_1 c_plo6 ng_p6_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p6 ng_p6_int ng_p6 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p7 c_phi7 pg_p7 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p7_1 c_plo7 ng_p7_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p7 ng_p7_int ng_p7 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_p8 c_phi8 pg_p8 vdd vss sar_buffers_inverter wn=0.5 wp=1 ; 3 um driver pfet
xng_p8_1 c_plo8 ng_p8_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p8 ng_p8_int ng_p8 vdd vss sar_buffers_inverter wn=0.5 wp=1 ; 0.75 um driver nfet
xpg_p9 c_phi9 pg_p9 vdd vss sar_buffers_inverter wn=1 wp=2 ; 6 um driver pfet
xng_p9_1 c_plo9 ng_p9_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p9 ng_p9_int ng_p9 vdd vss sar_buffers_inverter wn=1 wp=2 ; 1.5 um driver nfet
xpg_p10 c_phi10 pg_p10 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p10_1 c_plo10 ng_p10_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_p10 ng_p10_int ng_p10 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n0 c_nhi0 pg_n0 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n0_1 c_nlo0 ng_n0_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n0 ng_n0_int ng_n0 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n1 c_nhi1 pg_n1 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n1_1 c_nlo1 ng_n1_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n1 ng_n1_int ng_n1 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n2 c_nhi2 pg_n2 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n2_1 c_nlo2 ng_n2_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n2 ng_n2_int ng_n2 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n3 c_nhi3 pg_n3 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n3_1 c_nlo3 ng_n3_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n3 ng_n3_int ng_n3 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n4 c_nhi4 pg_n4 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n4_1 c_nlo4 ng_n4_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n4 ng_n4_int ng_n4 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n5 c_nhi5 pg_n5 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n5_1 c_nlo5 ng_n5_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n5 ng_n5_int ng_n5 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n6 c_nhi6 pg_n6 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n6_1 c_nlo6 ng_n6_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n6 ng_n6_int ng_n6 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n7 c_nhi7 pg_n7 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n7_1 c_nlo7 ng_n7_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n7 ng_n7_int ng_n7 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xpg_n8 c_nhi8 pg_n8 vdd vss sar_buffers_inverter wn=0.5 wp=1 ; 3 um driver pfet
xng_n8_1 c_nlo8 ng_n8_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n8 ng_n8_int ng_n8 vdd vss sar_buffers_inverter wn=0.5 wp=1 ; 0.75 um driver nfet
xpg_n9 c_nhi9 pg_n9 vdd vss sar_buffers_inverter wn=1 wp=2 ; 6 um driver pfet
xng_n9_1 c_nlo9 ng_n9_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n9 ng_n9_int ng_n9 vdd vss sar_buffers_inverter wn=1 wp=2 ; 1.5 um driver nfet
xpg_n10 c_nhi10 pg_n10 vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n10_1 c_nlo10 ng_n10_int vdd vss sar_buffers_inverter wn=0.42 wp=0.84
xng_n10 ng_n10_int ng_n10 vdd vss sar_buffers_inverter wn=0.42 wp=0.84

.ends sar_buffers

* Every pfet is 0.2 um long. At 0.15 um the ff model leaks 44 nA per um at 85 C, about 400 times
* more than at 0.2 um, and half the pfets are off in power-down.
.subckt sar_buffers_inverter a y vpwr vgnd wn=0.42 wp=0.84 units=1
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={units} mult={units} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.2 m={units} mult={units} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sar_buffers_inverter

* The clock input a sits next to the rail in the nfet stack, so the stack node stays at vss while b is low.
.subckt sar_buffers_nand2 a b y vpwr vgnd wn=0.42 wp=0.42
xna y b mid vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sar_buffers_nand2

* The clock input a sits next to the output in the pfet stack, so the stack nodes stay at a rail while gated.
.subckt sar_buffers_nor3 a b c y vpwr vgnd
xna y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc mid_c c vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb mid_b b mid_c vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa y a mid_b vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sar_buffers_nor3

.subckt sar_buffers_nor2 a b y vpwr vgnd
xna y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb mid b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y a mid vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sar_buffers_nor2
