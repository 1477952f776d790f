# Controller outputs lost through d_cosim

A 450 ns transient of the convert bench at tt had not finished after four minutes. The controller's outputs were wrong from time zero (idle low in reset, trk and idle high together), so pull-ups and pull-downs of the DAC drivers fought each other and the time step collapsed.

## Cause

The first wrapper packed all 63 outputs into one vector. The Icarus bridge of d_cosim (ivlng) passes at most 32 bits a port and silently drops a wider one: a 40-bit test port never changed, while 30-bit and 32-bit ports did. A second fault was found on the way: d_cosim lists each vector from its top bit down.

## Fix

rtl/sar_ctrl_cosim.sv splits the outputs into four ports of 8, 22, 22 and 11 bits, in the order that benches/brasar_top.spice lists them. The controller's output delay is set to 0.3 ns, in place of d_cosim's default of 1 ns.
