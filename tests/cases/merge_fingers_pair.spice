* merge_pair, extracted by Magic
.subckt merge_pair vin b9 b0 trk trkb vdd vss
X0 vin trk b9 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.3 ps=3 w=0.75 l=0.35
X1 b9 trk vin vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.4 ps=4 w=0.75 l=0.35
X2 vin trk b9 vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=3 as=0.2 ps=2
+ w=0.75 l=0.35
X3 vin trk b0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.35
X4 vin trkb b9 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.65 pd=5 as=0.65 ps=5 w=2.25 l=0.35
X5 vin trkb b9 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.65 pd=5 as=0.65 ps=5 w=1.12 l=0.35
X6 b9 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Cw0 trk b9 1.5e-17
Cw1 b9 vss 2.25e-16
.ends merge_pair
