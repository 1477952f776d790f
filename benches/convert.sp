brasar convert: release from reset, two conversions, power-down at clock 7 of the third frame, 1 us asleep, release, six conversions

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

.param vin_frac=0.3
.param vin_cm=0.75
.param t_sleep=2.7u
.param t_release=3.7u

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp vinp_bench 0 {vin_cm + vin_frac*vref/2}
vinn vinn_bench 0 {vin_cm - vin_frac*vref/2}
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

* POWER-DOWN
* Raised at the falling edge of clock 7 of the third frame, released 1 us later.
vpd pd_bench 0 pwl(0 0 {t_sleep} 0 {t_sleep+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

.save v(clk) v(pd) v(valid) v(code) v(xadc.xcore.trk)
.tran 2n 9.8u 0 10n

* CODES
.meas tran code_first find v(code) when v(valid)={vdd/2} fall=3
.meas tran code_steady find v(code) when v(valid)={vdd/2} fall=8
.meas tran error_lsb param='floor(code_steady + 0.5) - floor(512 + 512*vin_frac)'
.meas tran first_delta_lsb param='floor(code_first + 0.5) - floor(code_steady + 0.5)'

* WAKE-UP
.meas tran t_edge when v(clk)={vdd/2} rise=1 td={t_release}
.meas tran t_track when v(xadc.xcore.trk)={vdd/2} rise=1 td={t_release}
.meas tran wake_edges param='floor((t_track - t_edge)/period) + 1'

* INPUT CURRENT
* Largest magnitude of the two inputs, asleep from 0.3 us after power-down to the release, and converting
* over four whole frames from the rising edge that starts the second frame after it.
.meas tran iinp_sleep avg i(vinp) from=3.0u to=3.7u
.meas tran iinn_sleep avg i(vinn) from=3.0u to=3.7u
.meas tran iinp_conv avg i(vinp) from=4.7313u to=8.7313u
.meas tran iinn_conv avg i(vinn) from=4.7313u to=8.7313u
.meas tran input_sleep_na param='1e9*max(abs(iinp_sleep), abs(iinn_sleep))'
.meas tran input_conv_ua param='1e6*max(abs(iinp_conv), abs(iinn_conv))'
.end
