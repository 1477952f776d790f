.subckt sar_vcm top_p top_n vcm top_en shrt_en vcm_en vcm_enb pdn vref vdd vss

* TOP-PLATE SWITCHES
* Standard-threshold devices keep the floating top plates within 0.2 mV over a conversion at ff_hot.
xtop_p top_p top_en vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.4 kohm at 0.75 V, ss_cold
xtop_n top_n top_en vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xtop_p for common injection
xshort top_p shrt_en top_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.4 kohm at 0.75 V, ss_cold

* DIVIDER
xdiv_on_p vref_sw vcm_enb vref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.3 kohm at ss_cold
* res_high_po is drawn only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. At 1.41 um it matches better
* and drifts less at the high resistor corner than at 0.69 um, in a quarter of the area at 2.85 um.
* 16.9 um holds tau under 40 ns into both drawn arrays at ff, 85 C and 1.71 V with high res and
* cap, where 18.07 um, as resistive as the former 1 x 12.5 um, gave 42.3 ns.
xdiv_hi vref_sw vcm vss sky130_fd_pr__res_high_po w=1.41 l=16.9
xdiv_lo vcm vss_sw vss sky130_fd_pr__res_high_po w=1.41 l=16.9
xdiv_on_n vss_sw vcm_en vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; centres vcm on vref / 2 against xdiv_on_p

* POWER-DOWN PULL-DOWNS
xpd_vcm vcm pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p top_p pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n top_n pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sar_vcm
