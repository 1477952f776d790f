* STEADY-STATE CONVERSION AT ONE INPUT
* Included by the agreement bench once for each servo iteration, with vd set.
.param vd=0

vinp vinp_bench 0 {0.75 + vd/2}
vinn vinn_bench 0 {0.75 - vd/2}
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

vpd pd_bench 0 0
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

.save v(valid) v(code)
.tran 2n 3.25u

* The third conversion after reset is taken as the steady state.
.meas tran code_steady find v(code) when v(valid)={vdd/2} fall=3
