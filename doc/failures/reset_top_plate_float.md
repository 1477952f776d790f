# First code after a long reset off at the top of the common-mode range

With the input common mode at 0.80 V, the first conversion after rst_n had been held low read far from the ideal code at ss_cold. The reset_release bench, run at 0.80 V common mode on the controller of commit 87e21d1 with the bench of commit 36c7932 (`signoff sim signoff/brasar.toml reset_release --corner ss_cold,tt,ff_hot --at vin_cm=0.8 --at vin_frac=-0.9,0.9`, extracted leaves, estimated top-level wiring), read:

| corner | -90 %: first code, ideal | +90 %: first code, ideal |
|---|---|---|
| ss_cold | 63, 51 (+12 LSB) | 960, 972 (-12 LSB) |
| tt | 51, 51 | 973, 972 |
| ff_hot | 51, 51 | 973, 972 |

The later codes of the same runs were right. The bench had been run at 0.75 V only, where first_code_after_reset read -1 LSB at ss_cold and +90 %, and the common-mode runs of the convert bench judge only the first conversion after power-down.

## Cause

rst_n low held the controller in the first step of an entry: samplers on, drivers off, short closed, and the top switches, the divider and the pull-downs open. top_p, top_n and vcm floated at their leakage rest: -0.107 V for the top plates and 0.243 V for vcm at ss_cold, 0.80 V and -90 %, 1 us into the reset. The first frame after the release gave them 1.5 clocks of tracking through the divider, whose time constant into the arrays is 37 ns at ss_cold, so the top plates stood at 0.684 V at the sampling instant, against 0.739 V in the next frame and 0.744 V in the third (a rerun of the same deck on the old controller that saved them, first code 63 again). With the input common mode 50 mV above vref / 2 the comparator then decides about 50 mV lower still, near 0.63 V, below the 0.68 V that its decision-time row holds. Our reading, not simulated at that common mode here, is that at ss_cold the comparator is then too slow for a small residue within its half clock, so those trials kept the previous decision. After power-down the first code is right at 0.80 V (the common-mode runs of the convert bench), because the bottom plates rising from vss lift the top plates to the common mode.

## Fix

Reset now lands in tracking, the state that every frame starts with and every frame's end passes through: samplers on, drivers off, short, top switches and divider on, pull-downs open, comparator in reset. The top plates and vcm stand at the divider's level for as long as rst_n is low, so the first frame samples as a steady one does. If pd is high at the release, the first edge grounds the bottom plates and opens the top switches together, and the pull-downs close half a clock later. The cost is the divider's current while reset is held, 155 to 191 uA from vref, where the old reset state drew none; the datasheet states it.

On commit 9bf86e6 (`signoff sim signoff/brasar.toml reset_release --corner tt,ss_cold,ff_hot --at vin_cm=0.75,0.8 --at vin_frac=-0.9,0.9`, 1879 s of user time for the twelve runs, five at a time) every first code equals the third at both common modes and every corner, and lies within one LSB of the ideal code; at ss_cold, 0.80 V and -90 % the top plates stand at 0.7445 V at the first sampling instant and 0.7446 V at the next two (a rerun of the same deck that saved them). The entry bench at the three corners reads entry_plate_min -312.9, -287.6 and -327.2 mV (-311, -286 and -324 mV in CI's run of commit 1c89fc3), the worst now being the reset while asleep and pd with reset, and entry_asleep_float 0 ns.
