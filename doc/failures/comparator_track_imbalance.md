# Extracted comparator failed to resolve 1 mV at ff_hot

The first drawn sar_comparator passed DRC and LVS, but in the comparator_speed bench on its extracted netlist the copy at 0.80 V common mode gave the same decision for +1 mV and -1 mV at ff_hot, so the bench printed no decision time (`signoff run signoff/sar_comparator.toml`, ff_hot, extracted).

## Cause

Each channel had intp on the track below intn, with a different net on the far side of each. The extraction gave intn 1.2 fF more wiring than intp (17.8 against 16.6 fF), mostly towards tail and vdd, and setb 1.0 fF more than resetb. With about 70 fF on each integration node, a 1.7 % imbalance is an input-referred offset of the order of a millivolt.

## Fix

Every integration and latch node now runs between two shield tracks of one net (tail, vss, vdd or clk), intp and intn swap places from one channel to the next, and every track is drawn symmetric about the cell's centre line. The extraction gives intp 25.3 fF and intn 25.1 fF, setb 15.2 fF and resetb 15.2 fF, and all three corners decide at both common modes. The extra wiring slowed the 1 mV decision at 0.70 V common mode at ss_cold from 9.4 ns (schematic) to 15.3 ns (extracted), inside 20 ns.
