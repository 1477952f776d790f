comparator input-referred offset by successive approximation

* One short transient a step, each from a fresh operating point with the input
* source altered, so no netlist is parsed again between steps. The offset is the
* input inp - inn at which outp flips, as in the ramp bench. Each transient
* makes two decisions at its input and reads the second, because the first
* decision from the operating point read the offset 0.06 mV lower than the
* ramp bench (extracted comparator, nominal devices, tt).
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
* Released 18 ns before the first decision, so outp starts each step low.
vrstgen rstgen 0 pwl(0 {vdd} 18n {vdd} 19n 0)
rrstgen rstgen rst 50

* INPUTS
vdiff diff 0 dc 0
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
set num_threads=1
save outp vddbuf

* SEARCH
* Twelve steps over +-40 mV leave a bracket of 0.02 mV. An input near the
* threshold can leave the latch slow, so outp is read at the end of the
* second evaluation phase, 36 ns after its clock edge.
let low = -40m
let high = 40m
let decision = 0
while decision < 12
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5n 152n
  meas tran out find v(outp) at=151.4n
  let half = mean(v(vddbuf))/2
  if out > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let decision = decision + 1
end

* A bracket against either end means the threshold lies outside the search.
if high = 40m
  echo search never saw outp high
  quit 1
end
if low = -40m
  echo search never saw outp low
  quit 1
end
let offset_mv = (low + high)/2*1e3
let offset_bracket_mv = (high - low)*1e3
print offset_mv offset_bracket_mv
.endc
.end
