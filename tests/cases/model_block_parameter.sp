block run that prints the parameter it is given

.param level=1
.csparam level={level}
vsupply vdd 0 1.8
rload vdd 0 1k

.control
op
let offset_mv = level
print offset_mv
.endc
.end
