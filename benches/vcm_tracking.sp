vcm tracking and power-down leakage of sar_vcm

* SUPPLIES
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
vvss vss 0 0

* CONTROLS
* Power-down until 100 ns, tracking to 900 ns, then the top plates are released.
vtop top_en_src 0 pwl(0 0 100n 0 101n {vdd} 900n {vdd} 901n 0)
vshrt shrt_en_src 0 pwl(0 {vdd} 900n {vdd} 901n 0)
vvcm vcm_en_src 0 pwl(0 0 100n 0 101n {vdd} 902n {vdd} 903n 0)
vvcmb vcm_enb_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 902n 0 903n {vdd})
vpdn pdn_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rtop top_en_src top_en 50
rshrt shrt_en_src shrt_en 50
rvcm vcm_en_src vcm_en 50
rvcmb vcm_enb_src vcm_enb 50
rpdn pdn_src pdn 50

* DEVICE UNDER TEST
xdut top_p top_n vcm top_en shrt_en vcm_en vcm_enb pdn vref vdd vss sar_vcm

* TOP-PLATE LOAD
* Both arrays as drawn and the comparator's inputs. The divider drives the top plates only while
* the converter tracks, when the drivers are off and the samplers hold every bottom plate at the
* input through its 1 kohm source, so the bench holds them the same way, at the input common
* mode. The comparator waits with its clock low and its latch released. The loads have their
* own supplies so that the currents below are the block's alone.
vvdd_load vdd_load 0 {vdd}
vvref_load vref_load 0 {vref}
vinp inp_src 0 0.75
vinn inn_src 0 0.75
rinp inp_src inp 1k
rinn inn_src inn 1k
vtrk trk_src 0 {vdd}
vtrkb trkb_src 0 0
rtrk trk_src trk 50
rtrkb trkb_src trkb 50
vclk cmp_clk_src 0 0
vrst cmp_rst_src 0 0
rclk cmp_clk_src cmp_clk 50
rrst cmp_rst_src cmp_rst 50

xsampler_p inp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd trk trkb vdd_load vss sar_sampler
xarray_p top_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd vss sar_dac_array
xdriver_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd
+ vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load
+ vss vss vss vss vss vss vss vss vss vss vss
+ vref_load vss sar_dac_driver

xsampler_n inn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd trk trkb vdd_load vss sar_sampler
xarray_n top_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd vss sar_dac_array
xdriver_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd
+ vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load
+ vss vss vss vss vss vss vss vss vss vss vss
+ vref_load vss sar_dac_driver

xcomparator top_n top_p cmp_clk cmp_rst comp comp_b vdd_load vss sar_comparator

.control
set num_threads=1
save top_p top_n vcm i(vvref) i(vvdd)
tran 0.1n 1000n
meas tran idle_vref avg i(vvref) from=20n to=95n
meas tran idle_vdd avg i(vvdd) from=20n to=95n
let leak_na = -(idle_vref + idle_vdd) * 1e9
meas tran on_vref avg i(vvref) from=850n to=895n
let divider_ua = -on_vref * 1e6
meas tran vfinal find v(top_p) at=895n
let vtau = 0.632 * vfinal
let vnear = vfinal - 1m
meas tran t_tau when v(top_p)=vtau rise=1
meas tran t_near when v(top_p)=vnear rise=1
let vcm_tau_ns = (t_tau - 100.5n) * 1e9
let vcm_settle_ns = (t_near - 100.5n) * 1e9
meas tran vcm_v find v(vcm) at=895n
let top_diff = v(top_p) - v(top_n)
meas tran diff_before find top_diff at=895n
meas tran diff_after find top_diff at=990n
meas tran cm_after find v(top_p) at=990n
let inject_diff_mv = (diff_after - diff_before) * 1e3
let inject_cm_mv = (cm_after - vfinal) * 1e3
echo "vcm_tau_ns = $&vcm_tau_ns"
echo "vcm_settle_ns = $&vcm_settle_ns"
echo "vcm_v = $&vcm_v"
echo "divider_ua = $&divider_ua"
echo "leak_na = $&leak_na"
echo "inject_diff_mv = $&inject_diff_mv"
echo "inject_cm_mv = $&inject_cm_mv"
.endc

.end
