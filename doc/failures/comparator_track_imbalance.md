# Extracted comparator failed to resolve 1 mV at ff_hot

The first drawn sar_comparator passed DRC and LVS, but in the comparator_speed bench on its extracted netlist the copy at 0.80 V common mode gave the same decision for +1 mV and -1 mV at ff_hot, so the bench printed no decision time (`signoff run signoff/sar_comparator.toml`, ff_hot, extracted).

## Cause

Every channel had intp on the track below intn, with a different net on the far side of each, and setb below resetb. The extraction gave intn 1.2 fF more wiring than intp (17.8 against 16.6 fF) and setb 1.0 fF more than resetb. With no mismatch the extracted comparator had an offset of 0.65 mV at tt and 0.75 mV at ff_hot, against 0.05 and 0.15 mV for the schematic (comparator_offset deck, `--samples 0`).

A second cut put each node between shield tracks and swapped intp and intn from one channel to the next. It decided at every corner, but still had 0.25 mV of offset with no mismatch. Runs of the offset deck on copies of the extracted netlist, with chosen capacitors replaced by the mean of the pair, showed that all of it came from the wiring. A difference of 0.13 fF between setb and resetb in their coupling to clk alone moved the threshold by 0.6 mV.

## Fix

The layout is now its own mirror image once the p and n nets are exchanged, except for the SR latch, whose reset devices are one-sided in the schematic. The input pair is ABAB over BABA (still common-centroid), so each row is symmetric. A pair net runs on the left half of a track whose right half is its partner, has a met3 spine on each side, and crosses the centre line once, on whole tracks at the top that no stub reaches. The quiet nets (vss, vdd, rst, pullup) are tied on both sides too.

The offset with no mismatch is now -0.05 mV at tt and -0.15 mV at ff_hot, within one step of the deck's 0.1 mV fine ramp. The extra wiring slowed the 1 mV decision at 0.70 V common mode at ss_cold from 9.4 ns (schematic) to 15.7 ns (extracted), inside its 20 ns.
