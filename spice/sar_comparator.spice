.subckt sar_comparator inp inn clk rst outp outn vdd vss

* STRONGARM LATCH
* Tail is short and wide so it sits in triode and the pair sets the current.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Input pair at 16 um2 a device keeps its offset sigma near 1.2 mV.
xinp intp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn intn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Latch devices are lengthened to 0.4 um to cut their offset share, at the cost of a slower regeneration.
xlatchnp setb resetb intp vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchnn resetb setb intn vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchpp setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchpn resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INTEGRATION CAPACITORS
* About 27 fF a side sets the integration time. The noise is 0.26 mV at ff_hot, under 0.3 mV,
* and a 1 mV decision at 0.68 V common mode and ss_cold takes 17 ns. Twice the area met the noise
* with more room but took 22 ns there.
xcintp intp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
xcintn intn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1

* PRECHARGE
xpreintp intp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreintn intn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetb setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreresetb resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH, OUTP SIDE
* The pull-up of this NAND is fed through a reset switch, and its inner node is clamped to vss
* during reset so it never floats in power-down.
xrstup pullup rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstclamp pullup rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutpps outp setb pullup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutppf outp outn pullup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutpnf outp outn stackp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutpns stackp setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstdown outp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH, OUTN SIDE
xoutnps outn resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutnpf outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutnnf outn outp stackn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutnns stackn resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sar_comparator
