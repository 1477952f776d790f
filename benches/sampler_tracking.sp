sampler_tracking: differential input step through both samplers into the DAC arrays

* SUPPLIES
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 10
vcm vcm 0 0.75

* INPUT
* Step from -90 % to +90 % of full scale about a 0.75 V common mode, each leg through 1 kohm.
vinp inpsrc 0 pwl(0 0.075 20n 0.075 21n 1.425)
vinn innsrc 0 pwl(0 1.425 20n 1.425 21n 0.075)
rinp inpsrc inp 1k
rinn innsrc inn 1k

* TRACK CONTROL
vtrk trksrc 0 {vdd}
rtrk trksrc trk 50
vtrkb trkbsrc 0 0
rtrkb trkbsrc trkb 50

* SIDE P
* Every driver is off while tracking (pg high, ng low).
xsp inp b0p b1p b2p b3p b4p b5p b6p b7p b8p b9p bdp trk trkb vdd 0 sar_sampler
xap topp b0p b1p b2p b3p b4p b5p b6p b7p b8p b9p bdp 0 sar_dac_array
xdp b0p b1p b2p b3p b4p b5p b6p b7p b8p b9p bdp
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0
+ vref 0 sar_dac_driver

* SIDE N
xsn inn b0n b1n b2n b3n b4n b5n b6n b7n b8n b9n bdn trk trkb vdd 0 sar_sampler
xan topn b0n b1n b2n b3n b4n b5n b6n b7n b8n b9n bdn 0 sar_dac_array
xdn b0n b1n b2n b3n b4n b5n b6n b7n b8n b9n bdn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0
+ vref 0 sar_dac_driver

* TOP-PLATE SWITCHES
* The short is sized for about 300 ohm at ss and -40 C with both plates at 0.75 V.
* The vcm switches are weak so that they only set the common mode and add no differential path of note.
xshort topp trk topn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=9 mult=9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcmp topp trk vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmn topn trk vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLED DIFFERENCE
* Charge-weighted bottom-plate voltage less the top plate, one side minus the other.
bsp sp 0 v=(512*v(b9p)+256*v(b8p)+128*v(b7p)+64*v(b6p)+32*v(b5p)+16*v(b4p)+8*v(b3p)+4*v(b2p)+2*v(b1p)+v(b0p)+v(bdp))/1024-v(topp)
bsn sn 0 v=(512*v(b9n)+256*v(b8n)+128*v(b7n)+64*v(b6n)+32*v(b5n)+16*v(b4n)+8*v(b3n)+4*v(b2n)+2*v(b1n)+v(b0n)+v(bdn))/1024-v(topn)
berr err 0 v=1.35-(v(sp)-v(sn))

* CONDUCTANCE PROBE
* A third sampler with its MSB plate held 10 mV below its input, for the DC sweep.
vsweep probein 0 0.75
eoffset probeout 0 probein 0 1
voffset probeout probeb9 0.01
xsg probein g0 g1 g2 g3 g4 g5 g6 g7 g8 probeb9 gd vdd 0 vdd 0 sar_sampler

* HOLD LEAKAGE
* A fourth sampler held open with 1.5 V across every switch.
vholdin holdin 0 1.5
vholdb holdb 0 0
xsh holdin holdb holdb holdb holdb holdb holdb holdb holdb holdb holdb holdb 0 vdd vdd 0 sar_sampler

.options reltol=1e-5 vntol=1e-7
.tran 20p 140n

.control
set num_threads=1
run
let lsb = 3/1024
meas tran error_end find v(err) at=135n
meas tran t_one when v(err)={2.7*0.36788} fall=1
meas tran t_three when v(err)={2.7*0.049787} fall=1
let track_error_lsb = abs(error_end)/lsb
let track_tau_ns = (t_three - t_one)/2*1e9
echo "track_error_lsb = $&track_error_lsb"
echo "track_tau_ns = $&track_tau_ns"

dc vsweep 0 1.5 0.01
let conductance = -i(voffset)/0.01*1e6
let tg_min_gds_us = vecmin(conductance)
let index = vector(length(conductance))
let worst = vecmax((conductance eq tg_min_gds_us)*index)
let tg_min_at_v = v(probein)[worst]
echo "tg_min_gds_us = $&tg_min_gds_us"
echo "tg_min_at_v = $&tg_min_at_v"

op
let tg_off_leak_na = abs(i(vholdin))*1e9
echo "tg_off_leak_na = $&tg_off_leak_na"
.endc

.end
