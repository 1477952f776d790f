comparator input-referred noise

* The noise is an estimate. A clocked latch has no steady evaluation state, so a second copy
* is biased in the integration phase by holding its integration nodes through 1 H inductors,
* which are open at the frequencies that matter. Its input-referred density in the white region
* is integrated over the integrator noise bandwidth 1/(2 t_int), with t_int from a transient of
* the first copy (clock at half supply until the latch nodes have fallen by a tenth of vdd).

* SUPPLIES
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* CLOCK BUFFER
vclkgen clkgen 0 pulse(0 {vdd} 37.5n 1n 1n 37.46n 76.92n)
rclkgen clkgen clksrc 50
xbufp1 clkmid clksrc vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn1 clkmid clksrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 clk clkmid vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbufn2 clk clkmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrst rst 0 0

* INTEGRATION TIME
vfreep freesrcp 0 0.7505
vfreen freesrcn 0 0.7495
rfreep freesrcp freep 1k
rfreen freesrcn freen 1k
cfreep freep 0 5.6p
cfreen freen 0 5.6p
xfree freep freen clk rst freeoutp freeoutn vdd 0 sar_comparator
cfreeload freeoutp 0 5f

* NOISE COPY
vdiff diff 0 dc 0 ac 1
eheldp heldp 0 vol='0.75 + v(diff)/2'
eheldn heldn 0 vol='0.75 - v(diff)/2'
xheld heldp heldn vdd rst heldoutp heldoutn vdd 0 sar_comparator
cheldload heldoutp 0 5f
vhold hold 0 {vdd - 0.25}
lholdp hold xheld.intp 1
lholdn hold xheld.intn 1

.ic v(freep)=0.7505 v(freen)=0.7495

.control
noise v(xheld.intp, xheld.intn) vdiff lin 1 100meg 100meg

* The held copy is stiff with 1 H in a transient, so its inductors are shorted first.
* A 40 ps largest step reads t_int within 0.1 % of a 10 ps one (4 ps at ss_cold, this
* bench on the extracted comparator at three corners) at about a quarter of the CPU time.
alter lholdp = 1n
alter lholdn = 1n
save clk xfree.setb xfree.resetb vddbuf
tran 10p 120n 0 40p
let half = mean(v(vddbuf))/2
let threshold = 1.8*mean(v(vddbuf))
let latchsum = v(xfree.setb) + v(xfree.resetb)
meas tran clkedge when v(clk)=half rise=2
meas tran latchedge when latchsum=$&threshold fall=1 from=$&clkedge
let tint_ns = (latchedge - clkedge)*1e9

let density = noise1.inoise_spectrum
let noise_mv = sqrt(density^2/(2*tint_ns*1e-9))*1e3
print density tint_ns noise_mv
.endc
.end
