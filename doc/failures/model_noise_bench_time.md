# Model bench over its CPU budget

The first block runs of the model took 24 s of CPU at tt on nominal devices, of which the comparator_noise deck took 19 s. With the servo's 8 s a model run would have taken about 33 s, against a budget of about 30 s for each of the 90 runs in CI.

## Cause

The noise deck's transient, which measures the integration time, had a 10 ps step and so a 10 ps largest step over 120 ns, for two extracted comparators.

## Fix

The transient keeps its 10 ps print step and has a 40 ps largest step. The integration time moved by 0.1 ps at tt and 4 ps (0.1 %) at ss_cold, noise_mv by at most 0.05 %, and the deck now takes 3 to 5 s. A model run takes about 18 s.
