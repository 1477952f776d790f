clock gate and interface buffers of sar_buffers

* SUPPLIES
* ngspice reads a net named like a parameter (vdd) past the 99th node of an instance line as
* that parameter, so the buffers take their supply from vdd_buffers.
vvdd vdd_buffers 0 {vdd}
vvdd_load vdd_load 0 {vdd}
vvref vref 0 {vref}
vinput_cm input_cm 0 0.75
vvss vss 0 0

* CLOCK AND POWER-DOWN PINS
vclk clk_src 0 pulse(0 {vdd} 20.0n 1n 1n 37.462n 76.923n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 1110.0n 0 1111.0n {vdd} 2385.0n {vdd} 2386.0n 0)
rpd pd_src pd 50

* CONTROLLER OUTPUTS
* One conversion frame, then power-down. c_idle and c_pdn rise at the falling edge after the
* bottom plates are grounded, one clock after the edge that sees pd, and c_idle falls after
* the first edge that passes on release.
vc_idle c_idle 0 pwl(0 0 1290.4n 0 1290.6n {vdd} 2405.8n {vdd} 2406.0n 0)
vc_trk c_trk 0 pwl(0 0 21.0n 0 21.2n {vdd} 136.4n {vdd} 136.6n 0)
vc_top c_top 0 pwl(0 0 21.0n 0 21.2n {vdd} 135.4n {vdd} 135.6n 0)
vc_vcm c_vcm 0 pwl(0 0 21.0n 0 21.2n {vdd} 135.4n {vdd} 135.6n 0)
vc_shrt c_shrt 0 pwl(0 0 21.0n 0 21.2n {vdd} 135.4n {vdd} 135.6n 0 1175.0n 0 1175.2n {vdd})
vc_pdn c_pdn 0 pwl(0 0 1290.4n 0 1290.6n {vdd})
vc_rst c_rst 0 pwl(0 0 21.0n 0 21.2n {vdd} 136.4n {vdd} 136.6n 0)
vc_cmp c_cmp 0 pwl(0 0 174.8n 0 175.0n {vdd} 213.3n {vdd} 213.5n 0 251.8n 0 252.0n {vdd} 290.2n {vdd} 290.4n 0 328.7n 0 328.9n {vdd} 367.2n {vdd} 367.4n 0 405.6n 0 405.8n {vdd} 444.1n {vdd} 444.3n 0 482.5n 0 482.7n {vdd} 521.0n {vdd} 521.2n 0 559.5n 0 559.7n {vdd} 597.9n {vdd} 598.1n 0 636.4n 0 636.6n {vdd} 674.8n {vdd} 675.0n 0 713.3n 0 713.5n {vdd} 751.8n {vdd} 752.0n 0 790.2n 0 790.4n {vdd} 828.7n {vdd} 828.9n 0 867.2n 0 867.4n {vdd} 905.6n {vdd} 905.8n 0 944.1n 0 944.3n {vdd} 982.5n {vdd} 982.7n 0)
vc_phi0 c_phi0 0 pwl(0 0 867.2n 0 867.4n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi0 c_nhi0 0 pwl(0 0 867.2n 0 867.4n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo0 c_plo0 0 pwl(0 0 137.4n 0 137.6n {vdd} 867.2n {vdd} 867.4n 0 1020.0n 0 1020.2n {vdd})
vc_nlo0 c_nlo0 0 pwl(0 0 137.4n 0 137.6n {vdd} 867.2n {vdd} 867.4n 0 1020.0n 0 1020.2n {vdd})
vc_phi1 c_phi1 0 pwl(0 0 790.2n 0 790.4n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi1 c_nhi1 0 pwl(0 0 790.2n 0 790.4n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo1 c_plo1 0 pwl(0 0 137.4n 0 137.6n {vdd} 790.2n {vdd} 790.4n 0 1020.0n 0 1020.2n {vdd})
vc_nlo1 c_nlo1 0 pwl(0 0 137.4n 0 137.6n {vdd} 790.2n {vdd} 790.4n 0 1020.0n 0 1020.2n {vdd})
vc_phi2 c_phi2 0 pwl(0 0 713.3n 0 713.5n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi2 c_nhi2 0 pwl(0 0 713.3n 0 713.5n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo2 c_plo2 0 pwl(0 0 137.4n 0 137.6n {vdd} 713.3n {vdd} 713.5n 0 1020.0n 0 1020.2n {vdd})
vc_nlo2 c_nlo2 0 pwl(0 0 137.4n 0 137.6n {vdd} 713.3n {vdd} 713.5n 0 1020.0n 0 1020.2n {vdd})
vc_phi3 c_phi3 0 pwl(0 0 636.4n 0 636.6n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi3 c_nhi3 0 pwl(0 0 636.4n 0 636.6n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo3 c_plo3 0 pwl(0 0 137.4n 0 137.6n {vdd} 636.4n {vdd} 636.6n 0 1020.0n 0 1020.2n {vdd})
vc_nlo3 c_nlo3 0 pwl(0 0 137.4n 0 137.6n {vdd} 636.4n {vdd} 636.6n 0 1020.0n 0 1020.2n {vdd})
vc_phi4 c_phi4 0 pwl(0 0 559.5n 0 559.7n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi4 c_nhi4 0 pwl(0 0 559.5n 0 559.7n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo4 c_plo4 0 pwl(0 0 137.4n 0 137.6n {vdd} 559.5n {vdd} 559.7n 0 1020.0n 0 1020.2n {vdd})
vc_nlo4 c_nlo4 0 pwl(0 0 137.4n 0 137.6n {vdd} 559.5n {vdd} 559.7n 0 1020.0n 0 1020.2n {vdd})
vc_phi5 c_phi5 0 pwl(0 0 482.5n 0 482.7n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi5 c_nhi5 0 pwl(0 0 482.5n 0 482.7n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo5 c_plo5 0 pwl(0 0 137.4n 0 137.6n {vdd} 482.5n {vdd} 482.7n 0 1020.0n 0 1020.2n {vdd})
vc_nlo5 c_nlo5 0 pwl(0 0 137.4n 0 137.6n {vdd} 482.5n {vdd} 482.7n 0 1020.0n 0 1020.2n {vdd})
vc_phi6 c_phi6 0 pwl(0 0 405.6n 0 405.8n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi6 c_nhi6 0 pwl(0 0 405.6n 0 405.8n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo6 c_plo6 0 pwl(0 0 137.4n 0 137.6n {vdd} 405.6n {vdd} 405.8n 0 1020.0n 0 1020.2n {vdd})
vc_nlo6 c_nlo6 0 pwl(0 0 137.4n 0 137.6n {vdd} 405.6n {vdd} 405.8n 0 1020.0n 0 1020.2n {vdd})
vc_phi7 c_phi7 0 pwl(0 0 328.7n 0 328.9n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi7 c_nhi7 0 pwl(0 0 328.7n 0 328.9n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo7 c_plo7 0 pwl(0 0 137.4n 0 137.6n {vdd} 328.7n {vdd} 328.9n 0 1020.0n 0 1020.2n {vdd})
vc_nlo7 c_nlo7 0 pwl(0 0 137.4n 0 137.6n {vdd} 328.7n {vdd} 328.9n 0 1020.0n 0 1020.2n {vdd})
vc_phi8 c_phi8 0 pwl(0 0 251.8n 0 252.0n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi8 c_nhi8 0 pwl(0 0 251.8n 0 252.0n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo8 c_plo8 0 pwl(0 0 137.4n 0 137.6n {vdd} 251.8n {vdd} 252.0n 0 1020.0n 0 1020.2n {vdd})
vc_nlo8 c_nlo8 0 pwl(0 0 137.4n 0 137.6n {vdd} 251.8n {vdd} 252.0n 0 1020.0n 0 1020.2n {vdd})
vc_phi9 c_phi9 0 pwl(0 0 174.8n 0 175.0n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi9 c_nhi9 0 pwl(0 0 174.8n 0 175.0n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo9 c_plo9 0 pwl(0 0 137.4n 0 137.6n {vdd} 174.8n {vdd} 175.0n 0 1020.0n 0 1020.2n {vdd})
vc_nlo9 c_nlo9 0 pwl(0 0 137.4n 0 137.6n {vdd} 174.8n {vdd} 175.0n 0 1020.0n 0 1020.2n {vdd})
vc_phi10 c_phi10 0 pwl(0 0 867.2n 0 867.4n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_nhi10 c_nhi10 0 pwl(0 0 867.2n 0 867.4n {vdd} 1020.0n {vdd} 1020.2n 0)
vc_plo10 c_plo10 0 pwl(0 0 137.4n 0 137.6n {vdd} 867.2n {vdd} 867.4n 0 1020.0n 0 1020.2n {vdd})
vc_nlo10 c_nlo10 0 pwl(0 0 137.4n 0 137.6n {vdd} 867.2n {vdd} 867.4n 0 1020.0n 0 1020.2n {vdd})

* DEVICE UNDER TEST
xdut vdd_buffers vss clk pd c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst c_phi0 c_phi1
+ c_phi2 c_phi3 c_phi4 c_phi5 c_phi6 c_phi7 c_phi8 c_phi9 c_phi10 c_plo0 c_plo1 c_plo2
+ c_plo3 c_plo4 c_plo5 c_plo6 c_plo7 c_plo8 c_plo9 c_plo10 c_nhi0 c_nhi1 c_nhi2 c_nhi3
+ c_nhi4 c_nhi5 c_nhi6 c_nhi7 c_nhi8 c_nhi9 c_nhi10 c_nlo0 c_nlo1 c_nlo2 c_nlo3 c_nlo4
+ c_nlo5 c_nlo6 c_nlo7 c_nlo8 c_nlo9 c_nlo10 clk_g trk trkb top_en shrt_en vcm_en
+ vcm_enb pdn cmp_clk cmp_rst pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7
+ pg_p8 pg_p9 pg_p10 ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8
+ ng_p9 ng_p10 pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9
+ pg_n10 ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10
+ sar_buffers

* LOADS
cclk_g clk_g vss 100f ; controller clock tree, estimate
ccmp_clk cmp_clk vss 20f ; comparator clock, estimate
ccmp_rst cmp_rst vss 20f ; comparator reset, estimate
xtrk_load input_cm trk input_cm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sampler nfets of both sides
xtrkb_load input_cm trkb input_cm vdd_load sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sampler pfets of both sides
xvcm input_cm input_cm vcm top_en shrt_en vcm_en vcm_enb pdn vref vdd_load vss sar_vcm
xpg_p0_load vref pg_p0 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_p0_load vss ng_p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p1_load vref pg_p1 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_p1_load vss ng_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p2_load vref pg_p2 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_p2_load vss ng_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p3_load vref pg_p3 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_p3_load vss ng_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p4_load vref pg_p4 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_p4_load vss ng_p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p5_load vref pg_p5 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_p5_load vss ng_p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p6_load vref pg_p6 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xng_p6_load vss ng_p6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p7_load vref pg_p7 vref vdd_load sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xng_p7_load vss ng_p7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p8_load vref pg_p8 vref vdd_load sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xng_p8_load vss ng_p8 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpg_p9_load vref pg_p9 vref vdd_load sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xng_p9_load vss ng_p9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpg_p10_load vref pg_p10 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_p10_load vss ng_p10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n0_load vref pg_n0 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_n0_load vss ng_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n1_load vref pg_n1 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_n1_load vss ng_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n2_load vref pg_n2 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_n2_load vss ng_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n3_load vref pg_n3 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_n3_load vss ng_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n4_load vref pg_n4 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_n4_load vss ng_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n5_load vref pg_n5 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_n5_load vss ng_n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n6_load vref pg_n6 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xng_n6_load vss ng_n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n7_load vref pg_n7 vref vdd_load sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xng_n7_load vss ng_n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_n8_load vref pg_n8 vref vdd_load sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xng_n8_load vss ng_n8 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpg_n9_load vref pg_n9 vref vdd_load sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xng_n9_load vss ng_n9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpg_n10_load vref pg_n10 vref vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng_n10_load vss ng_n10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
save vdd_buffers clk clk_g trk trkb cmp_clk top_en xdut.gate_on i(vvdd)
tran 0.2n 2600n
meas tran vdd_v find v(vdd_buffers) at=5n
let half = 0.5 * vdd_v
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v

* EDGE COUNTS
meas tran t_pass when v(clk_g)=$&half rise=1 td=2385.0n
let points = length(time)
let stamp = time[1,points-1]
let clk_level = v(clk) gt half
let clk_up = (clk_level[1,points-1] - clk_level[0,points-2]) gt 0.5
let gated_level = v(clk_g) gt half
let gated_up = (gated_level[1,points-1] - gated_level[0,points-2]) gt 0.5
let after_release = (stamp gt 2385.0n) and (stamp lt t_pass + 0.5n)
let edges_after_release = mean(clk_up and after_release) * length(stamp)
let while_gated = (stamp gt 1300.0n) and (stamp lt 2385.0n)
let gated_edges = mean(gated_up and while_gated) * length(stamp)
let pin_edges = mean(clk_up and while_gated) * length(stamp)
let before_pd = stamp lt 1110.0n
let running_edges = mean(gated_up and before_pd) * length(stamp)

* CURRENTS
meas tran frame_i avg i(vvdd) from=20.0n to=1019.999n
meas tran gated_i avg i(vvdd) from=1380n to=2299.999n
let active_ua = -frame_i * 1e6
let pd_current_na = -gated_i * 1e9

* EDGES
meas tran clk_g_delay trig v(clk) val=$&half rise=1 targ v(clk_g) val=$&half rise=1
meas tran clk_g_rise trig v(clk_g) val=$&low rise=1 targ v(clk_g) val=$&high rise=1
meas tran trk_rise trig v(trk) val=$&low rise=1 targ v(trk) val=$&high rise=1
meas tran trk_fall trig v(trk) val=$&high fall=1 targ v(trk) val=$&low fall=1
meas tran trkb_rise trig v(trkb) val=$&low rise=1 targ v(trkb) val=$&high rise=1
meas tran trkb_fall trig v(trkb) val=$&high fall=1 targ v(trkb) val=$&low fall=1
meas tran cmp_clk_rise trig v(cmp_clk) val=$&low rise=1 targ v(cmp_clk) val=$&high rise=1
meas tran cmp_clk_fall trig v(cmp_clk) val=$&high fall=1 targ v(cmp_clk) val=$&low fall=1
meas tran top_en_fall trig v(top_en) val=$&high fall=1 targ v(top_en) val=$&low fall=1
meas tran trk_off trig v(trk) val=$&half fall=1 targ v(trkb) val=$&half rise=1
let clk_g_delay_ns = clk_g_delay * 1e9
let clk_g_rise_ns = clk_g_rise * 1e9
let trk_rise_ns = trk_rise * 1e9
let trk_fall_ns = trk_fall * 1e9
let trkb_rise_ns = trkb_rise * 1e9
let trkb_fall_ns = trkb_fall * 1e9
let cmp_clk_rise_ns = cmp_clk_rise * 1e9
let cmp_clk_fall_ns = cmp_clk_fall * 1e9
let top_en_fall_ns = top_en_fall * 1e9
let trk_off_ns = trk_off * 1e9

echo "edges_after_release = $&edges_after_release"
echo "gated_edges = $&gated_edges"
echo "pin_edges = $&pin_edges"
echo "running_edges = $&running_edges"
echo "pd_current_na = $&pd_current_na"
echo "active_ua = $&active_ua"
echo "clk_g_delay_ns = $&clk_g_delay_ns"
echo "clk_g_rise_ns = $&clk_g_rise_ns"
echo "trk_rise_ns = $&trk_rise_ns"
echo "trk_fall_ns = $&trk_fall_ns"
echo "trkb_rise_ns = $&trkb_rise_ns"
echo "trkb_fall_ns = $&trkb_fall_ns"
echo "cmp_clk_rise_ns = $&cmp_clk_rise_ns"
echo "cmp_clk_fall_ns = $&cmp_clk_fall_ns"
echo "top_en_fall_ns = $&top_en_fall_ns"
echo "trk_off_ns = $&trk_off_ns"
.endc

.end
