comparator threshold on the floating top plates, with both DAC sides holding the trials of codes 128 and 896

* The comparator's kickback lands on the floating top plates and each side's drivers
* pull its bottom plates back, the pfets of the units on vref at another rate than the
* nfets of those on vss. The threshold therefore moves with the share of each side's
* capacitance on vref, which a search at two mirrored trials measures. The comparator's
* own offset is common to both trials, so only their difference is kept.
.option reltol=1e-5

* SUPPLIES
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 10

* CLOCK BUFFER
* Two decisions, the first only to leave the comparator as a previous decision does,
* because from the operating point its tail starts higher and its kickback is larger.
* The first decides 5 mV the way the previous trial of each code went, which regenerates
* quickly. The second comes 32 ns after the top plates are released, so the release's own
* kick has died away through the drivers.
vclkgen clkgen 0 pulse(0 {vdd} 5n 1n 1n 37.46n 76.92n)
rclkgen clkgen clksrc 50
xbufp1 clkmid clksrc vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn1 clkmid clksrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 clk clkmid vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbufn2 clk clkmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrstgen rstgen 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
rrstgen rstgen rst 50

* TRIAL ON THE DRIVER GATES
* Side p holds the trial code with its dummy on vss, side n the complement with its dummy
* on vref. Each gate pair is driven together, so a plate is on vref (both low) or on vss
* (both high).
vcode code 0 dc 128
bgp9 gp9 0 v={vdd}*(1 - (floor(v(code)/512) - 2*floor(v(code)/1024)))
bgp8 gp8 0 v={vdd}*(1 - (floor(v(code)/256) - 2*floor(v(code)/512)))
bgp7 gp7 0 v={vdd}*(1 - (floor(v(code)/128) - 2*floor(v(code)/256)))
bgp6 gp6 0 v={vdd}*(1 - (floor(v(code)/64) - 2*floor(v(code)/128)))
bgp5 gp5 0 v={vdd}*(1 - (floor(v(code)/32) - 2*floor(v(code)/64)))
bgp4 gp4 0 v={vdd}*(1 - (floor(v(code)/16) - 2*floor(v(code)/32)))
bgp3 gp3 0 v={vdd}*(1 - (floor(v(code)/8) - 2*floor(v(code)/16)))
bgp2 gp2 0 v={vdd}*(1 - (floor(v(code)/4) - 2*floor(v(code)/8)))
bgp1 gp1 0 v={vdd}*(1 - (floor(v(code)/2) - 2*floor(v(code)/4)))
bgp0 gp0 0 v={vdd}*(1 - (floor(v(code)) - 2*floor(v(code)/2)))
bgn9 gn9 0 v={vdd} - v(gp9)
bgn8 gn8 0 v={vdd} - v(gp8)
bgn7 gn7 0 v={vdd} - v(gp7)
bgn6 gn6 0 v={vdd} - v(gp6)
bgn5 gn5 0 v={vdd} - v(gp5)
bgn4 gn4 0 v={vdd} - v(gp4)
bgn3 gn3 0 v={vdd} - v(gp3)
bgn2 gn2 0 v={vdd} - v(gp2)
bgn1 gn1 0 v={vdd} - v(gp1)
bgn0 gn0 0 v={vdd} - v(gp0)

* BOTH DAC SIDES
xdp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 vdd
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 vdd
+ vref 0 sar_dac_driver
xdn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 0
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 0
+ vref 0 sar_dac_driver
xap topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd 0 sar_dac_array
xan topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd 0 sar_dac_array

* TOP PLATES
* Held through switches of the top switches' size, first apart by the previous decision's
* difference, from 20 ns by the test difference, then released at 50 ns.
vprevious previous 0 dc 0
vtest test 0 dc 0
vswap swap 0 pwl(0 0 20n 0 21n 1)
ehold hold 0 vol='v(previous)*(1 - v(swap)) + v(test)*v(swap)'
ecmp holdp 0 vol='0.74 - v(hold)/2'
ecmn holdn 0 vol='0.74 + v(hold)/2'
vtrack track 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
xholdp topp track holdp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdn topn track holdn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DEVICE UNDER TEST
* As in the core, inp is on top_n.
xcmp topn topp clk rst outp outn vdd 0 sar_comparator
cload outp 0 5f

.control
set num_threads=1
save outp vddbuf

* SEARCHES
* Trial 896 is searched over +-8 mV in eight steps, since the comparator here draws its own
* mismatch, apart from the offset search's. Trial 128 moves the threshold up by 1.5 times the
* slope, so its five steps search 0.25 to 2.75 mV above the first threshold. Each bracket is
* 0.06 to 0.08 mV wide. outp is read 36 ns after the second clock edge, as in the offset search.
let thresholds_mv = vector(2)
let bottom = -8m
let top = 8m
let steps = 8
let trial_index = 0
foreach trial 896 128
  alter vcode dc = $trial
  let previous = 5m*($trial - 512)/384
  alter vprevious dc = $&previous
  let low = bottom
  let high = top
  let step = 0
  while step < steps
    let middle = (low + high)/2
    alter vtest dc = $&middle
    tran 0.2n 119n 0 2n
    meas tran out find v(outp) at=118n
    let half = mean(v(vddbuf))/2
    if out > half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end

  * A bracket against either end means the threshold lies outside the search.
  if high = top
    echo search at trial $trial never saw outp low
    quit 1
  end
  if low = bottom
    echo search at trial $trial never saw outp high
    quit 1
  end
  let thresholds_mv[trial_index] = (low + high)/2*1e3
  let bottom = (low + high)/2 + 0.25m
  let top = (low + high)/2 + 2.75m
  let steps = 5
  let trial_index = trial_index + 1
end

* The two trials put 0.75 of each side's capacitance on opposite rails.
let threshold_896_mv = thresholds_mv[0]
let threshold_128_mv = thresholds_mv[1]
let kickback_mv = (threshold_128_mv - threshold_896_mv)/1.5
print threshold_128_mv threshold_896_mv kickback_mv
.endc
.end
