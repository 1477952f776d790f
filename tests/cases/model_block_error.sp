block run whose netlist names a subcircuit that does not exist

vsupply vdd 0 1.8
xload vdd 0 no_such_cell

.control
op
let offset_mv = 0
print offset_mv
.endc
.end
