# Stock flow LVS cannot read the platform's CDL

`make lvs` of the stock flow on the routed controller stopped in KLayout's netlist reader with "Can't find a value for a R, C or L device" in 6_final_concat.cdl, after 3 s.

## Cause

The flow appends the sky130hd platform's CDL to the controller's netlist. Its sky130_fd_sc_hd__conb_1 holds two resistors whose value is the word short (rI12 VGND LO short), which KLayout does not read. The controller uses conb_1 to tie p_hi[10], which is always low.

## Fix

None in the project, because the platform is the installed flow's own. The flow bench stops after the flow's KLayout DRC and runs no LVS, and the controller's layout is not checked against its netlist.
