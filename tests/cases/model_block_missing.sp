block run that prints no offset

vsupply vdd 0 1.8
rload vdd 0 1k

.control
op
let current_ma = -i(vsupply)*1e3
print current_ma
.endc
.end
