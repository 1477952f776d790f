brasar stress: time above 1.95 V on every device of the samplers through steady frames, power-down entries, a reset and wake-ups

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

* INPUT THROUGH THE SOURCE IMPEDANCE
* +90 % of full scale, then -90 % from the sleep that follows the entry in
* clock 4, so each side meets both ends of the range.
.param t_swap={77.42n + 45*period}
vinp vinp_bench 0 pwl(0 {0.75 + 0.9*vref/2} {t_swap} {0.75 + 0.9*vref/2} {t_swap+1n} {0.75 - 0.9*vref/2})
vinn vinn_bench 0 pwl(0 {0.75 - 0.9*vref/2} {t_swap} {0.75 - 0.9*vref/2} {t_swap+1n} {0.75 + 0.9*vref/2})
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

* EVENTS
* Rising edge n crosses mid-supply at 38.96 ns + n periods and the falling
* edge after it at 77.42 ns + n periods. Reset is released at 95 ns, so edge 1
* starts a frame. pd rises in the low phase of clock k of a frame, the entry
* ends on the falling edge after the second edge that sees it, and pd falls in
* the low phase three clocks later, so the edge after that starts a frame with
* its wake-up.
* - frames at +90 % from edges 1 and 14, the second one steady
* - entries in clock 2 of the frame from edge 27, clock 3 from edge 33 and
*   clock 4 from edge 40
* - frames at -90 % from edges 48 and 61
* - entries in clock 5 from edge 74, clock 6 from edge 83 and clock 7 from edge 93
* - reset falls 2 ns after the rising edge of clock 5 of the frame from edge
*   104 and is held for three clocks, and edge 112 starts a frame after it
.param t_pd2={77.42n + 29*period + 2n}
.param t_pd3={77.42n + 36*period + 2n}
.param t_pd4={77.42n + 44*period + 2n}
.param t_pd5={77.42n + 79*period + 2n}
.param t_pd6={77.42n + 89*period + 2n}
.param t_pd7={77.42n + 100*period + 2n}
.param t_sleep={3*period}
.param t_reset={38.96n + 109*period + 2n}
.param t_reset_release={77.42n + 111*period + 2n}
.param t_end={38.96n + 115*period + 10n}

vpd pd_bench 0 pwl(0 0
+ {t_pd2} 0 {t_pd2+1n} {vdd} {t_pd2+t_sleep} {vdd} {t_pd2+t_sleep+1n} 0
+ {t_pd3} 0 {t_pd3+1n} {vdd} {t_pd3+t_sleep} {vdd} {t_pd3+t_sleep+1n} 0
+ {t_pd4} 0 {t_pd4+1n} {vdd} {t_pd4+t_sleep} {vdd} {t_pd4+t_sleep+1n} 0
+ {t_pd5} 0 {t_pd5+1n} {vdd} {t_pd5+t_sleep} {vdd} {t_pd5+t_sleep+1n} 0
+ {t_pd6} 0 {t_pd6+1n} {vdd} {t_pd6+t_sleep} {vdd} {t_pd6+t_sleep+1n} 0
+ {t_pd7} 0 {t_pd7+1n} {vdd} {t_pd7+t_sleep} {vdd} {t_pd7+t_sleep+1n} 0)
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd} {t_reset} {vdd} {t_reset+1n} 0 {t_reset_release} 0 {t_reset_release+1n} {vdd})
rrst rst_bench rst_n 50

* SAVED NODES
* The terminals of every device that the measurement below reads, vss through a probe.
vvss_probe vss_probe 0 0
.save v(vdd) v(vss_probe) v(vinp) v(vinn) v(valid) v(code) v(xadc.xcore.trk) v(xadc.xcore.trkb)
+ v(xadc.xcore.bp0) v(xadc.xcore.bp1) v(xadc.xcore.bp2) v(xadc.xcore.bp3) v(xadc.xcore.bp4) v(xadc.xcore.bp5)
+ v(xadc.xcore.bp6) v(xadc.xcore.bp7) v(xadc.xcore.bp8) v(xadc.xcore.bp9) v(xadc.xcore.bpd)
+ v(xadc.xcore.bn0) v(xadc.xcore.bn1) v(xadc.xcore.bn2) v(xadc.xcore.bn3) v(xadc.xcore.bn4) v(xadc.xcore.bn5)
+ v(xadc.xcore.bn6) v(xadc.xcore.bn7) v(xadc.xcore.bn8) v(xadc.xcore.bn9) v(xadc.xcore.bnd)
.tran 2n {t_end} 0 10n

.control
run
set stress_vdd = vdd
set stress_vss = vss_probe
set stress_trk = xadc.xcore.trk
set stress_trkb = xadc.xcore.trkb
set stress_side = p
set stress_vin = vinp
set stress_plate = xadc.xcore.bp
.endc

.include sampler_stress.spice

.control
let side_p_ns = stress_worst_ns
let side_p_v = stress_peak_v
set stress_side = n
set stress_vin = vinn
set stress_plate = xadc.xcore.bn
.endc

.include sampler_stress.spice

.control
let stress_ns = stress_max(side_p_ns, stress_worst_ns)
let stress_peak = stress_max(side_p_v, stress_peak_v)
echo "stress_ns = $&stress_ns"
echo "stress_peak_v = $&stress_peak"
.endc
.end
