brasar function: free-running staircase of nine inputs across the full scale, one conversion a step

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

* STAIRCASE
* Steps from -96 % to +96 % of full scale in 24 % steps. Each step lands at
* clock 5 of a frame, after its sampling instant, so the next frame tracks it.
vinp vinp_bench 0 pwl(0 {0.75 - (0.96)*vref/2} 510.5n {0.75 - (0.96)*vref/2} 511.5n {0.75 - (0.72)*vref/2} 1510.5n {0.75 - (0.72)*vref/2} 1511.5n {0.75 - (0.48)*vref/2} 2510.5n {0.75 - (0.48)*vref/2} 2511.5n {0.75 - (0.24)*vref/2} 3510.5n {0.75 - (0.24)*vref/2} 3511.5n {0.75 + (0.00)*vref/2} 4510.5n {0.75 + (0.00)*vref/2} 4511.5n {0.75 + (0.24)*vref/2} 5510.5n {0.75 + (0.24)*vref/2} 5511.5n {0.75 + (0.48)*vref/2} 6510.5n {0.75 + (0.48)*vref/2} 6511.5n {0.75 + (0.72)*vref/2} 7510.5n {0.75 + (0.72)*vref/2} 7511.5n {0.75 + (0.96)*vref/2})
vinn vinn_bench 0 pwl(0 {0.75 + (0.96)*vref/2} 510.5n {0.75 + (0.96)*vref/2} 511.5n {0.75 + (0.72)*vref/2} 1510.5n {0.75 + (0.72)*vref/2} 1511.5n {0.75 + (0.48)*vref/2} 2510.5n {0.75 + (0.48)*vref/2} 2511.5n {0.75 + (0.24)*vref/2} 3510.5n {0.75 + (0.24)*vref/2} 3511.5n {0.75 - (0.00)*vref/2} 4510.5n {0.75 - (0.00)*vref/2} 4511.5n {0.75 - (0.24)*vref/2} 5510.5n {0.75 - (0.24)*vref/2} 5511.5n {0.75 - (0.48)*vref/2} 6510.5n {0.75 - (0.48)*vref/2} 6511.5n {0.75 - (0.72)*vref/2} 7510.5n {0.75 - (0.72)*vref/2} 7511.5n {0.75 - (0.96)*vref/2})
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

vpd pd_bench 0 0
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

.save v(valid) v(code)
.tran 2n 9.2u 0 10n

* CODES
.meas tran code1 find v(code) when v(valid)={vdd/2} fall=1
.meas tran error1 param='floor(code1 + 0.5) - floor(512 + 512*(-0.96))'
.meas tran code2 find v(code) when v(valid)={vdd/2} fall=2
.meas tran error2 param='floor(code2 + 0.5) - floor(512 + 512*(-0.72))'
.meas tran code3 find v(code) when v(valid)={vdd/2} fall=3
.meas tran error3 param='floor(code3 + 0.5) - floor(512 + 512*(-0.48))'
.meas tran code4 find v(code) when v(valid)={vdd/2} fall=4
.meas tran error4 param='floor(code4 + 0.5) - floor(512 + 512*(-0.24))'
.meas tran code5 find v(code) when v(valid)={vdd/2} fall=5
.meas tran error5 param='floor(code5 + 0.5) - floor(512 + 512*(0.00))'
.meas tran code6 find v(code) when v(valid)={vdd/2} fall=6
.meas tran error6 param='floor(code6 + 0.5) - floor(512 + 512*(0.24))'
.meas tran code7 find v(code) when v(valid)={vdd/2} fall=7
.meas tran error7 param='floor(code7 + 0.5) - floor(512 + 512*(0.48))'
.meas tran code8 find v(code) when v(valid)={vdd/2} fall=8
.meas tran error8 param='floor(code8 + 0.5) - floor(512 + 512*(0.72))'
.meas tran code9 find v(code) when v(valid)={vdd/2} fall=9
.meas tran error9 param='floor(code9 + 0.5) - floor(512 + 512*(0.96))'
.meas tran max_error_lsb param='max(max(max(max(max(max(max(max(abs(error1), abs(error2)), abs(error3)), abs(error4)), abs(error5)), abs(error6)), abs(error7)), abs(error8)), abs(error9))'

* CONVERSION RATE
.meas tran t_valid_first when v(valid)={vdd/2} rise=1
.meas tran t_valid_last when v(valid)={vdd/2} rise=9
.meas tran clocks_per_conversion param='floor((t_valid_last - t_valid_first)/(8*period) + 0.5)'
.end
