dac_settling: MSB bottom-plate step of one DAC side

* SUPPLIES
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 10
vcm vcm 0 0.75

* DEVICE UNDER TEST
* Side p with b8 set and the rest of the code at 0, so the MSB step moves the top plate from 0.75 V to about 1.5 V.
xdrv b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 pg9 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 ng9 vdd
+ vref 0 sar_dac_driver
xarr top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd 0 sar_dac_array

* TOP-PLATE PRECHARGE
* The top plate is set to vcm and released before the step, as in conversion.
xrst top rst vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrst rstsrc 0 pwl(0 {vdd} 30n {vdd} 31n 0)
rrst rstsrc rst 50

* MSB GATES
* Break before make: each switch opens 1 ns before the other closes, up at 41 ns and down at 141 ns.
vng9 ngsrc 0 pwl(0 {vdd} 40n {vdd} 41n 0 141n 0 142n {vdd})
rng9 ngsrc ng9 50
vpg9 pgsrc 0 pwl(0 {vdd} 41n {vdd} 42n 0 140n 0 141n {vdd})
rpg9 pgsrc pg9 50

.options reltol=1e-5 vntol=1e-7
.tran 20p 240n

.control
set num_threads=1
run
let band = 0.25*1.5/1024
let index = vector(length(time))

* rising step
meas tran vb_high find v(b9) at=138n
meas tran vt_high find v(top) at=138n
meas tran t_up when v(pg9)={vdd/2} fall=1
meas tran t_two when v(b9)={0.8647*1.5} rise=1
meas tran t_five when v(b9)={0.99326*1.5} rise=1
let msb_tau_ns = (t_five - t_two)/3*1e9
let outside = (abs(v(top) - vt_high) gt band)*(time lt 140n)
let msb_settle_ns = (time[vecmax(outside*index)] - t_up)*1e9
let top_step_mv = (vt_high - 0.75)*1e3

* falling step
meas tran vt_low find v(top) at=238n
meas tran t_down when v(ng9)={vdd/2} rise=1
meas tran t_fall_two when v(b9)={0.1353*1.5} fall=1
meas tran t_fall_five when v(b9)={0.00674*1.5} fall=1
let msb_fall_tau_ns = (t_fall_five - t_fall_two)/3*1e9
let outside = abs(v(top) - vt_low) gt band
let msb_fall_settle_ns = (time[vecmax(outside*index)] - t_down)*1e9

echo "msb_tau_ns = $&msb_tau_ns"
echo "msb_settle_ns = $&msb_settle_ns"
echo "msb_fall_tau_ns = $&msb_fall_tau_ns"
echo "msb_fall_settle_ns = $&msb_fall_settle_ns"
echo "top_step_mv = $&top_step_mv"
.endc

.end
