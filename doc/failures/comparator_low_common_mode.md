# Comparator too slow at 0.68 V common mode

With complementary switching the comparator decides at a top-plate common mode of about vref less the input common mode, which reaches 0.68 V just before the MSB decision when the input sits at its 0.80 V extreme. A third comparator at 0.68 V was added to the comparator_speed bench, and the extracted comparator took 22.1 ns for a 1 mV decision there at ss_cold (signoff sim of sar_comparator.toml, comparator_speed at ss_cold), against 20 ns. At 0.70 V it took 15.7 ns and at 0.80 V 4.7 ns.

## Cause

At ss_cold and 0.68 V the input pair works in weak inversion, so its current falls steeply with the common mode. The drains must fall by about one nfet threshold before the latch takes over, and the 5 x 5 um integration capacitor on each drain, sized for noise, held most of that charge.

## Fix

The integration capacitors are 3.5 x 3.5 um. In the same bench at ss_cold the decision took 16.9 ns at 0.68 V and 12.1 ns at 0.70 V, and the comparator_noise estimate at ff_hot rose from 0.22 to 0.26 mV, inside the 0.3 mV that the midscale DNL budget allows. A 4 x 4 um trial took 18.5 ns at 0.68 V with 0.25 mV of noise, which left too little margin on a figure that moves this fast with the common mode. The comparator_speed row is now held at 0.68 V.
