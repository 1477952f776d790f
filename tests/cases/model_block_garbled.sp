block run that prints a garbled offset

vsupply vdd 0 1.8
rload vdd 0 1k

.control
op
echo "offset_mv = 1.2.3"
.endc
.end
