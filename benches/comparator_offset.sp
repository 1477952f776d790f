comparator input-referred offset

* The default reltol moves a decision near threshold by up to 1 mV. At 1e-5 the threshold
* agrees with runs at 1e-6 and at a 20 ps step.
.option reltol=1e-5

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

* RESET
vrstgen rstgen 0 pwl(0 {vdd} 60n {vdd} 61n 0)
rrstgen rstgen rst 50

* INPUTS
* The differential ramp starts at the first decision after reset (clock edge near 115.4 ns).
.param start=-20m step=1m
bdiff diff 0 v={start + step*(time - 115.4n)/76.92n}
ecmp srcp 0 vol='0.75 + v(diff)/2'
ecmn srcn 0 vol='0.75 - v(diff)/2'
rsp srcp inp 1k
rsn srcn inn 1k
cdacp inp 0 5.6p
cdacn inn 0 5.6p

* DEVICE UNDER TEST
xcmp inp inn clk rst outp outn vdd 0 sar_comparator
cload outp 0 5f

.control
save clk outp inp inn vddbuf

* COARSE PASS
* 1 mV a decision from -20 mV, 41 decisions.
tran 0.5n 3.3u
let half = mean(v(vddbuf))/2
let input = v(inp) - v(inn)
meas tran firstedge when v(clk)=half rise=1
meas tran flip when v(outp)=half rise=1 from=100n
let edge = floor((flip - firstedge)/76.92n) + 1
if edge < 3
  echo coarse pass flipped on its first decision
  quit
end
meas tran highedge when v(clk)=half rise=$&edge
let edge = edge - 1
meas tran lowedge when v(clk)=half rise=$&edge
let sample = highedge - 1n
meas tran coarsehigh find input at=$&sample
let sample = lowedge - 1n
meas tran coarselow find input at=$&sample

* FINE PASS
* 0.1 mV a decision from 0.5 mV below the last low decision, 25 decisions.
let finestart = coarselow - 0.5m
alterparam start = $&finestart
alterparam step = 0.1m
reset
tran 0.5n 2.1u
let half = mean(v(vddbuf))/2
let input = v(inp) - v(inn)
meas tran firstedge when v(clk)=half rise=1
meas tran flip when v(outp)=half rise=1 from=100n
let edge = floor((flip - firstedge)/76.92n) + 1
if edge < 3
  echo fine pass flipped on its first decision
  quit
end
meas tran highedge when v(clk)=half rise=$&edge
let edge = edge - 1
meas tran lowedge when v(clk)=half rise=$&edge
let sample = highedge - 1n
meas tran finehigh find input at=$&sample
let sample = lowedge - 1n
meas tran finelow find input at=$&sample

let offset_mv = (finehigh + finelow)/2*1e3
print offset_mv
.endc
.end
