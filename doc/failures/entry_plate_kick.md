# Bottom plate kicked below vss on entry from early in a conversion

A trial of reset during conversion (rst_n low for 100 ns from clock 5 at +90 % of full scale) gave a lowest plate voltage of -424 mV at tt and -421 mV at ss_cold, against the -400 mV of entry_plate_min. In the asynchronous reset the pull-downs closed together with the short and the bottom plates, without the half clock that power-down entry leaves.

Moving the pull-downs half a clock later was not enough. A sweep of the clock in which the converter is stopped (schematic, tt, +90 % of full scale, one run a clock) showed that power-down entry itself failed, and reset more so:

| entry | clock 2 | clock 3 | clock 4 | clock 5 | clock 8 | clocks 9 to 12 |
|---|---|---|---|---|---|---|
| pd, first controller (mV) | -285 | -715 | -453 | -335 | -296 | -300 to -301 |
| reset 2 ns after the rising edge, first controller (mV) | -602 | -712 | -511 | -402 | -375 | -385 to -386 |
| reset 2 ns after the rising edge, pull-downs delayed (mV) | -572 | -664 | -437 | -322 | -294 | -306 to -313 |

The entry bench had held entry from conversion only at clock 8.

## Cause

Just after the MSB trial at +90 % the top plates stand at about 0.09 and 1.38 V. The short equalises them within a nanosecond, long before the bottom plates have moved, so top_n falls by about 1 V in that time. The n-side MSB bottom plate is held at vss by its 1.5 um nfet, which has a time constant of about 2 ns with the plate, so the plate follows top_n down to -0.71 V. Any entry that closes the short while the DAC holds a code is a step of up to 1.4 V on one top plate, and the drivers cannot hold the plates that are already at vss.

## Fix

Every entry, by pd or by reset, now spends one clock with the samplers on, the drivers off, the short closed and the top switches open. The samplers take the bottom plates back to the input through the 1 kohm source, which returns both top plates to the common mode at the pace of the tracking time constant (about 7 ns at tt). The next rising edge opens the samplers and grounds the bottom plates, so both top plates fall together by about 0.7 V, as on entry from tracking. The pull-downs close on the falling edge after that, and the clock gate stops the clock only once they are closed, so a reset in power-down still gets its edges. This is also the reset state, so reset needs no clock to reach a safe state and leaves no output unknown.

With this order the entry bench reads -280 mV at tt, -262 mV at ss_cold and -286 mV at ff_hot (schematic), and the sweep above reads -280 mV for pd entry in every clock and at least -246 mV for reset at seven points of clock 3, from 0.5 to 75 ns after its rising edge (tt). While rst_n is held low the converter waits with the samplers on and the clock running, and the pull-downs stay open until the first falling edge after grounding.
