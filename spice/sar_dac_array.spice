.subckt sar_dac_array top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd vss

* BINARY UNITS
* Each bit is one instance of 1.5 x 1.5 um units (about 5.4 fF), so it keeps one mismatch draw.
xc9 top b9 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=512 mult=512
xc8 top b8 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=256 mult=256
xc7 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=128 mult=128
xc6 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=64 mult=64
xc5 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32 mult=32
xc4 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 mult=16
xc3 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8 mult=8
xc2 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4 mult=4
xc1 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 mult=2
xc0 top b0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 mult=1
xcd top bd sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 mult=1

.ends sar_dac_array
