comparator decision time and supply current

.option reltol=1e-5

* SUPPLIES
vsupply068 vdd068 0 {vdd}
vsupply070 vdd070 0 {vdd}
vsupply080 vdd080 0 {vdd}
vbuffer vddbuf 0 {vdd}

* CLOCK BUFFER
* A 50 ohm generator with 1 ns edges drives two inverters on vdd, as the real clock buffer does.
vclkgen clkgen 0 pulse(0 {vdd} 37.5n 1n 1n 37.46n 76.92n)
rclkgen clkgen clksrc 50
xbufp1 clkmid clksrc vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn1 clkmid clksrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 clk clkmid vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbufn2 clk clkmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
* Held for the first cycle, so both outputs start from outp = 0.
vrstgen rstgen 0 pwl(0 {vdd} 60n {vdd} 61n 0)
rrstgen rstgen rst 50

* INPUTS
* The differential input alternates between +1 mV and -1 mV and changes in the middle of the reset phase.
* The top plates sit at vref less the input common mode, 0.68 V at its 0.80 V extreme just before the
* MSB decision, so that is the lowest common mode held.
.param vstep=1m
vdiff diff 0 pulse({vstep} {-vstep} 18n 1n 1n 75.92n 153.84n)
ecm068p src068p 0 vol='0.68 + v(diff)/2'
ecm068n src068n 0 vol='0.68 - v(diff)/2'
ecm070p src070p 0 vol='0.70 + v(diff)/2'
ecm070n src070n 0 vol='0.70 - v(diff)/2'
ecm080p src080p 0 vol='0.80 + v(diff)/2'
ecm080n src080n 0 vol='0.80 - v(diff)/2'
rs068p src068p inp068 1k
rs068n src068n inn068 1k
rs070p src070p inp070 1k
rs070n src070n inn070 1k
rs080p src080p inp080 1k
rs080n src080n inn080 1k
cdac068p inp068 0 5.6p
cdac068n inn068 0 5.6p
cdac070p inp070 0 5.6p
cdac070n inn070 0 5.6p
cdac080p inp080 0 5.6p
cdac080n inn080 0 5.6p

* DEVICES UNDER TEST
xcmp068 inp068 inn068 clk rst outp068 outn068 vdd068 0 sar_comparator
xcmp070 inp070 inn070 clk rst outp070 outn070 vdd070 0 sar_comparator
xcmp080 inp080 inn080 clk rst outp080 outn080 vdd080 0 sar_comparator
cload068 outp068 0 5f
cload070 outp070 0 5f
cload080 outp080 0 5f

.ic v(inp068)=0.68 v(inn068)=0.68 v(inp070)=0.7 v(inn070)=0.7 v(inp080)=0.8 v(inn080)=0.8

.control
save vddbuf clk outp068 outn068 outp070 outn070 outp080 outn080 vdd070 vdd080 i(vsupply070) i(vsupply080)
tran 0.1n 570n
let half = mean(v(vddbuf))/2

* DECISION TIMES
* Even cycles decide +1 mV (outp rises) and odd cycles decide -1 mV (outn rises), from cycle 2 on.
let decisions068 = vector(6)
let decisions070 = vector(6)
let decisions080 = vector(6)
let cycle = 2
while cycle < 8
  meas tran clkedge when v(clk)=half rise=$&cycle
  let window = clkedge + 30n
  if cycle % 2 = 0
    meas tran edge068 when v(outp068)=half rise=1 from=$&clkedge to=$&window
    meas tran edge070 when v(outp070)=half rise=1 from=$&clkedge to=$&window
    meas tran edge080 when v(outp080)=half rise=1 from=$&clkedge to=$&window
  else
    meas tran edge068 when v(outn068)=half rise=1 from=$&clkedge to=$&window
    meas tran edge070 when v(outn070)=half rise=1 from=$&clkedge to=$&window
    meas tran edge080 when v(outn080)=half rise=1 from=$&clkedge to=$&window
  end
  let decisions068[cycle - 2] = (edge068 - clkedge)*1e9
  let decisions070[cycle - 2] = (edge070 - clkedge)*1e9
  let decisions080[cycle - 2] = (edge080 - clkedge)*1e9
  let cycle = cycle + 1
end
let decision_ns_cm068 = vecmax(decisions068)
let decision_ns_cm070 = vecmax(decisions070)
let decision_ns_cm080 = vecmax(decisions080)

* SUPPLY CURRENT
* Averaged over six whole clock periods at a continuous 13 MHz, so 13 decisions a microsecond.
meas tran current070 avg i(vsupply070) from=100n to=561.52n
meas tran current080 avg i(vsupply080) from=100n to=561.52n
let current_ua = -(current070 + current080)/2*1e6

print decisions068 decisions070 decisions080
print decision_ns_cm068 decision_ns_cm070 decision_ns_cm080 current_ua
.endc
.end
