top-plate parasitic of both DAC sides

* The two top plates are driven in antiphase at 1 MHz, as the DAC moves them
* in conversion, and each side's bottom plates follow its top plate, so the bit
* capacitances carry no current. Each top source then reads the side's
* parasitic alone: the array's top-plate wiring, the junctions of the vcm
* switches and of the short, the comparator's input with its clock low
* (precharge, as at sampling and before each decision) and twice the coupling
* between the two plates. 1 MHz keeps the floating vcm node's leakage out.

* SUPPLIES
vsupply vdd 0 {vdd}
vrefsrc vref 0 {vref}

* TOP AND BOTTOM PLATES
vtop_p stop_p 0 dc 0.75 ac 1 0
rtop_p stop_p top_p 100
vtop_n stop_n 0 dc 0.75 ac 1 180
rtop_n stop_n top_n 100
vbottom_p sbottom_p 0 dc 0 ac 1 0
rbottom_p sbottom_p bottom_p 100
vbottom_n sbottom_n 0 dc 0 ac 1 180
rbottom_n sbottom_n bottom_n 100
xarray_p top_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p 0 sar_dac_array
xarray_n top_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n 0 sar_dac_array

* SWITCHES OPEN, AS IN CONVERSION
vcontrol_low control_low_src 0 0
rcontrol_low control_low_src control_low 50
vcontrol_high control_high_src 0 {vdd}
rcontrol_high control_high_src control_high 50
xvcm top_p top_n vcm control_low control_low control_low control_high control_low vref vdd 0 sar_vcm

* COMPARATOR IN PRECHARGE
xcomparator top_n top_p control_low control_low comp comp_b vdd 0 sar_comparator
ccomp comp 0 5f
ccomp_b comp_b 0 2f

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let ctop_p_load_ff = imag(-i(vtop_p)/v(top_p))/omega*1e15
let ctop_n_load_ff = imag(-i(vtop_n)/v(top_n))/omega*1e15
print ctop_p_load_ff ctop_n_load_ff
.endc
.end
