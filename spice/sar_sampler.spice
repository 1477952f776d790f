.subckt sar_sampler vin b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd trk trkb vdd vss

* NFET HALVES
* Low-threshold pair because standard devices leave a gap of weak conduction near 1 V at ss and -40 C.
* Bit 5 is the unit TG and the upper bits are copies of it, so every plate tracks with the same RC.
xn9 vin trk b9 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35 m=16 mult=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn8 vin trk b8 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35 m=8 mult=8 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn7 vin trk b7 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35 m=4 mult=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn6 vin trk b6 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35 m=2 mult=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn5 vin trk b5 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn4 vin trk b4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 vin trk b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 vin trk b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 vin trk b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 vin trk b0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd vin trk bd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PFET HALVES
* Three times the nfet width, since the pfet alone carries the top of the range and its body sits at vdd.
xp9 vin trkb b9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 m=16 mult=16 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xp8 vin trkb b8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 m=8 mult=8 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xp7 vin trkb b7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 m=4 mult=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xp6 vin trkb b6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 m=2 mult=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xp5 vin trkb b5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xp4 vin trkb b4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xp3 vin trkb b3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.56 l=0.35 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xp2 vin trkb b2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 vin trkb b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 vin trkb b0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd vin trkb bd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sar_sampler
