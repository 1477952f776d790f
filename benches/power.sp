brasar power: six conversions at +30 % of full scale, average current from vdd and vref

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

.param vin_frac=0.3

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp vinp_bench 0 {0.75 + vin_frac*vref/2}
vinn vinn_bench 0 {0.75 - vin_frac*vref/2}
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

vpd pd_bench 0 0
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

* The window spans frames 2 to 7, from the rising edge of clock 0 of frame 2
* (edge 14) to that of frame 8 (edge 92), so it holds six whole conversions.
.param t_from={38.96n + 14*period}
.param t_to={38.96n + 92*period}

.save i(vvdd) i(vvref) v(valid)
.tran 2n 7.2u 0 10n

* CURRENT
.meas tran vdd_avg avg i(vvdd) from={t_from} to={t_to}
.meas tran vref_avg avg i(vvref) from={t_from} to={t_to}
.meas tran vdd_ua param='-vdd_avg*1e6'
.meas tran vref_ua param='-vref_avg*1e6'
.meas tran current_ua param='-(vdd_avg + vref_avg)*1e6'
.end
