brasar entry: power-down and reset entered from tracking, conversion and sleep at +90 % of full scale, lowest plate voltage and pull-downs in sleep

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp vinp_bench 0 {0.75 + 0.9*vref/2}
vinn vinn_bench 0 {0.75 - 0.9*vref/2}
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

* EVENTS
* Rising edge n crosses mid-supply at 38.96 ns + n periods and the falling
* edge after it at 77.42 ns + n periods. A frame starts at the first rising
* edge that sees pd low after reset or sleep, and every 13 edges after it.
* At +90 % of full scale the top plates are furthest apart just after the
* MSB trial, so an entry in clock 3 brings the largest step.
* - edge 14 starts a frame, so edge 15 enters power-down while tracking
* - edge 26 starts a frame after the release, and edge 29 enters as clock 3 begins
* - reset pulses for 100 ns while asleep, from the low phase after edge 36
* - edge 48 starts a frame after the release, and reset falls 2 ns after the
*   rising edge of its clock 3 (edge 51), while the DAC is still settling
* - edge 53 starts a frame after reset, and pd and reset rise together in the
*   low phase of its clock 5 (edge 58)
.param t_track_entry={77.42n + 14*period + 2n}
.param t_release={77.42n + 25*period + 2n}
.param t_convert_entry={77.42n + 28*period + 2n}
.param t_asleep_reset={77.42n + 36*period + 2n}
.param t_second_release={77.42n + 47*period + 2n}
.param t_convert_reset={38.96n + 51*period + 2n}
.param t_both={77.42n + 58*period + 2n}
.param t_reset_width=100n
.param t_end={t_both + 1u}

vpd pd_bench 0 pwl(0 0 {t_track_entry} 0 {t_track_entry+1n} {vdd} {t_release} {vdd} {t_release+1n} 0
+ {t_convert_entry} 0 {t_convert_entry+1n} {vdd} {t_second_release} {vdd} {t_second_release+1n} 0
+ {t_both} 0 {t_both+1n} {vdd})
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd}
+ {t_asleep_reset} {vdd} {t_asleep_reset+1n} 0 {t_asleep_reset+t_reset_width} 0 {t_asleep_reset+t_reset_width+1n} {vdd}
+ {t_convert_reset} {vdd} {t_convert_reset+1n} 0 {t_convert_reset+t_reset_width} 0 {t_convert_reset+t_reset_width+1n} {vdd}
+ {t_both} {vdd} {t_both+1n} 0 {t_both+t_reset_width} 0 {t_both+t_reset_width+1n} {vdd})
rrst rst_bench rst_n 50

* LOWEST PLATE
* Every bottom plate of both sides and both top plates.
bplate plate_min 0 v={min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(v(xadc.xcore.bp0), v(xadc.xcore.bp1)), v(xadc.xcore.bp2)), v(xadc.xcore.bp3)), v(xadc.xcore.bp4)), v(xadc.xcore.bp5)), v(xadc.xcore.bp6)), v(xadc.xcore.bp7)), v(xadc.xcore.bp8)), v(xadc.xcore.bp9)), v(xadc.xcore.bpd)), v(xadc.xcore.bn0)), v(xadc.xcore.bn1)), v(xadc.xcore.bn2)), v(xadc.xcore.bn3)), v(xadc.xcore.bn4)), v(xadc.xcore.bn5)), v(xadc.xcore.bn6)), v(xadc.xcore.bn7)), v(xadc.xcore.bn8)), v(xadc.xcore.bn9)), v(xadc.xcore.bnd)), v(xadc.xcore.top_p)), v(xadc.xcore.top_n))}

* FLOATING IN SLEEP
* High while the pull-down gate is below half the supply or a top plate or
* vcm stands above 50 mV. A node held by its pull-down sits within a few mV
* of vss, and one left open keeps the charge it had when reset fell.
bhigh asleep_high 0 v={max(max(v(xadc.xcore.top_p), v(xadc.xcore.top_n)), v(xadc.xcore.vcm))}
bfloat asleep_float 0 v={(v(xadc.xcore.pdn) < vdd/2 || v(asleep_high) > 0.05) ? 1 : 0}

.save v(plate_min) v(asleep_high) v(asleep_float) v(pd) v(rst_n) v(xadc.xcore.trk) v(xadc.xcore.pdn) v(valid)
.tran 2n {t_end} 0 10n

* LOWEST PLATE AT EACH ENTRY
.meas tran tracking_min min v(plate_min) from={t_track_entry} to={t_track_entry + 0.5u}
.meas tran converting_min min v(plate_min) from={t_convert_entry} to={t_convert_entry + 0.5u}
.meas tran reset_asleep_min min v(plate_min) from={t_asleep_reset} to={t_asleep_reset + 0.5u}
.meas tran reset_converting_min min v(plate_min) from={t_convert_reset} to={t_convert_reset + 0.5u}
.meas tran pd_with_reset_min min v(plate_min) from={t_both} to={t_both + 0.5u}
.meas tran tracking_min_mv param='tracking_min*1000'
.meas tran converting_min_mv param='converting_min*1000'
.meas tran reset_asleep_min_mv param='reset_asleep_min*1000'
.meas tran reset_converting_min_mv param='reset_converting_min*1000'
.meas tran pd_with_reset_min_mv param='pd_with_reset_min*1000'
.meas tran plate_min_mv param='min(min(min(min(tracking_min, converting_min), reset_asleep_min), reset_converting_min), pd_with_reset_min)*1000'

* SLEEP AFTER A RESET
* From two clocks after reset rises, by when the bottom plates are grounded
* and the pull-downs closed, to the end of the sleep.
.meas tran float_after_pulse integ v(asleep_float) from={t_asleep_reset + t_reset_width + 2*period} to={t_second_release}
.meas tran float_after_both integ v(asleep_float) from={t_both + t_reset_width + 2*period} to={t_end}
.meas tran high_after_pulse max v(asleep_high) from={t_asleep_reset + t_reset_width + 2*period} to={t_second_release}
.meas tran high_after_both max v(asleep_high) from={t_both + t_reset_width + 2*period} to={t_end}
.meas tran asleep_float_ns param='(float_after_pulse + float_after_both)*1e9'
.meas tran asleep_high_mv param='max(high_after_pulse, high_after_both)*1000'
.end
