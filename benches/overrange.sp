brasar overrange: five conversions at and beyond full scale, then two at +30 % of full scale

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

* INPUT SEQUENCE
* -120, -110, +100, +110 and +120 % of full scale, then +30 % twice. Each step
* lands at clock 5 of a frame, after its sampling instant, so the next frame
* tracks it. At +120 % vinp is 1.65 V and vinn -0.15 V, so the sampler's
* junctions on the low side see 0.15 V of forward bias.
vinp vinp_bench 0 pwl(0 {0.75 - 1.2*vref/2} 510.5n {0.75 - 1.2*vref/2} 511.5n {0.75 - 1.1*vref/2}
+ 1510.5n {0.75 - 1.1*vref/2} 1511.5n {0.75 + 1.0*vref/2} 2510.5n {0.75 + 1.0*vref/2} 2511.5n {0.75 + 1.1*vref/2}
+ 3510.5n {0.75 + 1.1*vref/2} 3511.5n {0.75 + 1.2*vref/2} 4510.5n {0.75 + 1.2*vref/2} 4511.5n {0.75 + 0.3*vref/2})
vinn vinn_bench 0 pwl(0 {0.75 + 1.2*vref/2} 510.5n {0.75 + 1.2*vref/2} 511.5n {0.75 + 1.1*vref/2}
+ 1510.5n {0.75 + 1.1*vref/2} 1511.5n {0.75 - 1.0*vref/2} 2510.5n {0.75 - 1.0*vref/2} 2511.5n {0.75 - 1.1*vref/2}
+ 3510.5n {0.75 - 1.1*vref/2} 3511.5n {0.75 - 1.2*vref/2} 4510.5n {0.75 - 1.2*vref/2} 4511.5n {0.75 - 0.3*vref/2})
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

vpd pd_bench 0 0
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

.save v(valid) v(code)
.tran 2n 7.2u 0 10n

* CODES
.meas tran code_minus_120 find v(code) when v(valid)={vdd/2} fall=1
.meas tran code_minus_110 find v(code) when v(valid)={vdd/2} fall=2
.meas tran code_plus_100 find v(code) when v(valid)={vdd/2} fall=3
.meas tran code_plus_110 find v(code) when v(valid)={vdd/2} fall=4
.meas tran code_plus_120 find v(code) when v(valid)={vdd/2} fall=5
.meas tran code_after find v(code) when v(valid)={vdd/2} fall=6
.meas tran code_steady find v(code) when v(valid)={vdd/2} fall=7

* WRAP AND RECOVERY
* An over-range code counts as wrapped unless it is the rail code on its side.
.meas tran wrapped_codes param='(floor(code_minus_120 + 0.5) != 0) + (floor(code_minus_110 + 0.5) != 0) + (floor(code_plus_100 + 0.5) != 1023) + (floor(code_plus_110 + 0.5) != 1023) + (floor(code_plus_120 + 0.5) != 1023)'
.meas tran recovery_lsb param='floor(code_after + 0.5) - floor(code_steady + 0.5)'
.meas tran steady_error_lsb param='floor(code_steady + 0.5) - floor(512 + 512*0.3)'
.end
