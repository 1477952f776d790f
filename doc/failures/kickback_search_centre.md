# Kickback search centred on another draw's offset

The first form of the dac_kickback block run searched both trials within ±1.5 mV of offset_mv, which the comparator_offset_search run of the same sample had just found. On nominal devices it read 0.885, 0.802 and 0.719 mV at tt, ss_cold and ff_hot. In CI's run of commit 6c2d293, 82 of the 91 model runs with mismatch samples stopped on "search at trial 896 never saw outp low" or the like, so the model rows could not be judged.

## Cause

Every deck of one sample runs with the same seed, and the kit's draws are taken in the order of the devices in each deck. The comparator in the kickback deck sits behind both arrays and drivers, so it draws other mismatch than the comparator of the offset search, whose offset spreads over ±4.8 mV at 3 sigma. The offset found in one deck says nothing about the threshold in the other.

## Fix

The block run no longer takes a centre. Trial 896 is searched over ±8 mV in eight steps, and trial 128 in five steps from 0.25 to 2.75 mV above the first threshold. The comparator's own offset is common to both trials of the deck, so their difference, which is all that the model takes, does not depend on it. The search costs thirteen steps where it took ten.
