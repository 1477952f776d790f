block run that prints an offset

vsupply vdd 0 1.8
rload vdd 0 1k

.control
op
let offset_mv = -i(vsupply)*1e3
print offset_mv
.endc
.end
