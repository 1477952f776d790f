brasar reset_release: reset held for 2 us from the operating point with pd low, then three conversions

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

.param vin_frac=0.9
.param vin_cm=0.75

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp vinp_bench 0 {vin_cm + vin_frac*vref/2}
vinn vinn_bench 0 {vin_cm - vin_frac*vref/2}
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

vpd pd_bench 0 0
rpd pd_bench pd 50

* RESET
* Released 2 ns after the falling edge of rising edge 26, so edge 27 starts
* the first frame. The clock runs throughout.
.param t_release={77.42n + 26*period + 2n}
vrst rst_bench 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
rrst rst_bench rst_n 50

.save v(valid) v(code) i(vvdd) i(vvref)
.tran 2n {t_release + 3*13*period + 0.2u} 0 10n

* CODES
.meas tran code_first find v(code) when v(valid)={vdd/2} fall=1
.meas tran code_third find v(code) when v(valid)={vdd/2} fall=3
.meas tran first_delta_lsb param='floor(code_first + 0.5) - floor(code_third + 0.5)'
.meas tran first_error_lsb param='floor(code_first + 0.5) - floor(512 + 512*vin_frac)'

* CURRENT WHILE RESET IS HELD
* From 1 us after the start to 0.1 us before the release; the controller's own current is not included.
.meas tran reset_vdd_avg avg i(vvdd) from=1u to={t_release - 0.1u}
.meas tran reset_vref_avg avg i(vvref) from=1u to={t_release - 0.1u}
.meas tran reset_vdd_ua param='-reset_vdd_avg*1e6'
.meas tran reset_vref_ua param='-reset_vref_avg*1e6'
.end
