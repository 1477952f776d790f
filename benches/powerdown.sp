brasar powerdown: 5 us asleep with the clock running, current from vdd and vref

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp vinp_bench 0 {0.75 + 0.3*vref/2}
vinn vinn_bench 0 {0.75 - 0.3*vref/2}
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

* POWER-DOWN
* One conversion, then pd rises at the falling edge of clock 12 of the first
* frame and stays high for 5 us. The current is averaged over the last 4 us.
.param t_sleep={77.42n + 13*period + 2n}
vpd pd_bench 0 pwl(0 0 {t_sleep} 0 {t_sleep+1n} {vdd})
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

* LOGIC NODES NEAR MID-SUPPLY
* Counts the buffer, clock-gate and comparator nodes that sit more than 10 %
* of vdd from either rail.
bmid mid 0 v={(v(xadc.xcore.xbuffers.enable) > 0.1*vdd && v(xadc.xcore.xbuffers.enable) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.enable_b) > 0.1*vdd && v(xadc.xcore.xbuffers.enable_b) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.set) > 0.1*vdd && v(xadc.xcore.xbuffers.set) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.reset) > 0.1*vdd && v(xadc.xcore.xbuffers.reset) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.gate_on) > 0.1*vdd && v(xadc.xcore.xbuffers.gate_on) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.gate_off) > 0.1*vdd && v(xadc.xcore.xbuffers.gate_off) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.clk_gb) > 0.1*vdd && v(xadc.xcore.xbuffers.clk_gb) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.trk_int) > 0.1*vdd && v(xadc.xcore.xbuffers.trk_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.trkb_int) > 0.1*vdd && v(xadc.xcore.xbuffers.trkb_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.top_en_int) > 0.1*vdd && v(xadc.xcore.xbuffers.top_en_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.shrt_en_int) > 0.1*vdd && v(xadc.xcore.xbuffers.shrt_en_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.vcm_en_int) > 0.1*vdd && v(xadc.xcore.xbuffers.vcm_en_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.pdn_int) > 0.1*vdd && v(xadc.xcore.xbuffers.pdn_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.cmp_clk_int) > 0.1*vdd && v(xadc.xcore.xbuffers.cmp_clk_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.cmp_rst_int) > 0.1*vdd && v(xadc.xcore.xbuffers.cmp_rst_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.clk_g) > 0.1*vdd && v(xadc.clk_g) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.trk) > 0.1*vdd && v(xadc.xcore.trk) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.trkb) > 0.1*vdd && v(xadc.xcore.trkb) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.top_en) > 0.1*vdd && v(xadc.xcore.top_en) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.shrt_en) > 0.1*vdd && v(xadc.xcore.shrt_en) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.vcm_en) > 0.1*vdd && v(xadc.xcore.vcm_en) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.vcm_enb) > 0.1*vdd && v(xadc.xcore.vcm_enb) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pdn) > 0.1*vdd && v(xadc.xcore.pdn) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.cmp_clk) > 0.1*vdd && v(xadc.xcore.cmp_clk) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.cmp_rst) > 0.1*vdd && v(xadc.xcore.cmp_rst) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p0) > 0.1*vdd && v(xadc.xcore.pg_p0) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p1) > 0.1*vdd && v(xadc.xcore.pg_p1) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p2) > 0.1*vdd && v(xadc.xcore.pg_p2) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p3) > 0.1*vdd && v(xadc.xcore.pg_p3) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p4) > 0.1*vdd && v(xadc.xcore.pg_p4) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p5) > 0.1*vdd && v(xadc.xcore.pg_p5) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p6) > 0.1*vdd && v(xadc.xcore.pg_p6) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p7) > 0.1*vdd && v(xadc.xcore.pg_p7) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p8) > 0.1*vdd && v(xadc.xcore.pg_p8) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p9) > 0.1*vdd && v(xadc.xcore.pg_p9) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_p10) > 0.1*vdd && v(xadc.xcore.pg_p10) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p0) > 0.1*vdd && v(xadc.xcore.ng_p0) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p1) > 0.1*vdd && v(xadc.xcore.ng_p1) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p2) > 0.1*vdd && v(xadc.xcore.ng_p2) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p3) > 0.1*vdd && v(xadc.xcore.ng_p3) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p4) > 0.1*vdd && v(xadc.xcore.ng_p4) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p5) > 0.1*vdd && v(xadc.xcore.ng_p5) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p6) > 0.1*vdd && v(xadc.xcore.ng_p6) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p7) > 0.1*vdd && v(xadc.xcore.ng_p7) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p8) > 0.1*vdd && v(xadc.xcore.ng_p8) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p9) > 0.1*vdd && v(xadc.xcore.ng_p9) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_p10) > 0.1*vdd && v(xadc.xcore.ng_p10) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n0) > 0.1*vdd && v(xadc.xcore.pg_n0) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n1) > 0.1*vdd && v(xadc.xcore.pg_n1) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n2) > 0.1*vdd && v(xadc.xcore.pg_n2) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n3) > 0.1*vdd && v(xadc.xcore.pg_n3) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n4) > 0.1*vdd && v(xadc.xcore.pg_n4) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n5) > 0.1*vdd && v(xadc.xcore.pg_n5) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n6) > 0.1*vdd && v(xadc.xcore.pg_n6) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n7) > 0.1*vdd && v(xadc.xcore.pg_n7) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n8) > 0.1*vdd && v(xadc.xcore.pg_n8) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n9) > 0.1*vdd && v(xadc.xcore.pg_n9) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.pg_n10) > 0.1*vdd && v(xadc.xcore.pg_n10) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n0) > 0.1*vdd && v(xadc.xcore.ng_n0) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n1) > 0.1*vdd && v(xadc.xcore.ng_n1) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n2) > 0.1*vdd && v(xadc.xcore.ng_n2) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n3) > 0.1*vdd && v(xadc.xcore.ng_n3) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n4) > 0.1*vdd && v(xadc.xcore.ng_n4) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n5) > 0.1*vdd && v(xadc.xcore.ng_n5) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n6) > 0.1*vdd && v(xadc.xcore.ng_n6) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n7) > 0.1*vdd && v(xadc.xcore.ng_n7) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n8) > 0.1*vdd && v(xadc.xcore.ng_n8) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n9) > 0.1*vdd && v(xadc.xcore.ng_n9) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.ng_n10) > 0.1*vdd && v(xadc.xcore.ng_n10) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p0_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p0_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p1_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p1_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p2_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p2_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p3_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p3_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p4_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p4_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p5_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p5_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p6_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p6_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p7_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p7_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p8_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p8_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p9_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p9_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_p10_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_p10_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n0_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n0_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n1_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n1_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n2_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n2_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n3_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n3_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n4_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n4_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n5_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n5_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n6_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n6_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n7_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n7_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n8_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n8_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n9_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n9_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xbuffers.ng_n10_int) > 0.1*vdd && v(xadc.xcore.xbuffers.ng_n10_int) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xcomparator.setb) > 0.1*vdd && v(xadc.xcore.xcomparator.setb) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xcomparator.resetb) > 0.1*vdd && v(xadc.xcore.xcomparator.resetb) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xcomparator.pullup) > 0.1*vdd && v(xadc.xcore.xcomparator.pullup) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xcomparator.stackp) > 0.1*vdd && v(xadc.xcore.xcomparator.stackp) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xcomparator.stackn) > 0.1*vdd && v(xadc.xcore.xcomparator.stackn) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xcomparator.intp) > 0.1*vdd && v(xadc.xcore.xcomparator.intp) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.xcomparator.intn) > 0.1*vdd && v(xadc.xcore.xcomparator.intn) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.comp) > 0.1*vdd && v(xadc.comp) < 0.9*vdd ? 1 : 0)
+ + (v(xadc.xcore.comp_b) > 0.1*vdd && v(xadc.xcore.comp_b) < 0.9*vdd ? 1 : 0)}

.save i(vvdd) i(vvref) v(mid) v(pd) v(clk) v(xadc.clk_g)
.tran 2n {t_sleep + 5u}

* CURRENT
.meas tran vdd_avg avg i(vvdd) from={t_sleep + 1u} to={t_sleep + 5u}
.meas tran vref_avg avg i(vvref) from={t_sleep + 1u} to={t_sleep + 5u}
.meas tran current_ua param='-(vdd_avg + vref_avg)*1e6'
.meas tran vdd_na param='-vdd_avg*1e9'
.meas tran vref_na param='-vref_avg*1e9'
.meas tran mid_nodes find v(mid) at={t_sleep + 5u}
.end
