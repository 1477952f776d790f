# Capacitor budget missed by the drawn arrays

The midscale DNL budget of the brasar architecture (section Budgets) gives the capacitors 0.20 LSB at 3 sigma. With the redrawn arrays, `make mismatch` on commit df0e5c3 read the capacitor-only midscale DNL of both arrays at +0.234 LSB at ff_hot, +0.227 LSB at tt and +0.219 LSB at ss_cold (mean plus 3 sigma of 30 seeds, row dac_midscale_mismatch of benches/mismatch.toml). The same bench on the schematic had read 0.198 LSB, and on the first drawn array 0.167 LSB.

## Cause

Magic writes every unit as its own instance with its own draw. A side's midscale step is then 1024 unit draws, and with the kit's 0.285 % a unit the expected sigma of the midscale DNL is 0.064 LSB. The budget was set at that expected sigma with no margin of its own, so a 3 sigma taken from 30 seeds, which spreads by about 13 %, crosses it about half the time. This sweep read a sigma of 0.069 LSB and a mean of +0.019 LSB. The nominal systematic part from the drawing is +0.002 to +0.003 LSB.

## Fix

None yet. The row stays at 0.20 LSB and is listed in signoff/pending. The array's own row (0.25 LSB) and the converter's DNL rows, dnl_511 and dnl_512 on the model with these arrays' draws, are met in CI's run of commit e695838 (worst -0.269 to +0.303 LSB against ±0.5 at ff_hot). Larger units would lower the sigma as the square root of their area, at the cost of the time constants that the samplers and drivers just meet.
