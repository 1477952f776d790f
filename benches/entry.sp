brasar entry: power-down entered from tracking and from conversion at +90 % of full scale, lowest plate voltage

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp vinp_bench 0 {0.75 + 0.9*vref/2}
vinn vinn_bench 0 {0.75 - 0.9*vref/2}
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

* POWER-DOWN
* Frame 2 starts at edge 14. pd rises in clock 0 of frame 2, so the edge that
* would start clock 1 enters power-down while the input is tracked. After the
* release at 2 us, the frame starting at edge 26 enters as its clock 8 begins.
.param t_track_entry={77.42n + 14*period + 2n}
.param t_release={77.42n + 25*period + 2n}
.param t_convert_entry={77.42n + 33*period + 2n}
vpd pd_bench 0 pwl(0 0 {t_track_entry} 0 {t_track_entry+1n} {vdd} {t_release} {vdd} {t_release+1n} 0
+ {t_convert_entry} 0 {t_convert_entry+1n} {vdd})
rpd pd_bench pd 50

* LOWEST PLATE
* Every bottom plate of both sides and both top plates.
bplate plate_min 0 v={min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(v(xadc.xcore.bp0), v(xadc.xcore.bp1)), v(xadc.xcore.bp2)), v(xadc.xcore.bp3)), v(xadc.xcore.bp4)), v(xadc.xcore.bp5)), v(xadc.xcore.bp6)), v(xadc.xcore.bp7)), v(xadc.xcore.bp8)), v(xadc.xcore.bp9)), v(xadc.xcore.bpd)), v(xadc.xcore.bn0)), v(xadc.xcore.bn1)), v(xadc.xcore.bn2)), v(xadc.xcore.bn3)), v(xadc.xcore.bn4)), v(xadc.xcore.bn5)), v(xadc.xcore.bn6)), v(xadc.xcore.bn7)), v(xadc.xcore.bn8)), v(xadc.xcore.bn9)), v(xadc.xcore.bnd)), v(xadc.xcore.top_p)), v(xadc.xcore.top_n))}

.save v(plate_min) v(pd) v(xadc.xcore.trk) v(valid)
.tran 2n {t_convert_entry + 0.5u}

.meas tran tracking_min min v(plate_min) from={t_track_entry} to={t_track_entry + 0.5u}
.meas tran converting_min min v(plate_min) from={t_convert_entry} to={t_convert_entry + 0.5u}
.meas tran tracking_min_mv param='tracking_min*1000'
.meas tran converting_min_mv param='converting_min*1000'
.meas tran plate_min_mv param='min(tracking_min, converting_min)*1000'
.end
