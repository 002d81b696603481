# Amplifier offset against its allocation

The plan gave the amplifier offset 20 mV at the output (3 sigma, times 1/beta = 1.5), from an input sigma of at most 4 mV. The budget bench measures 5.10 to 5.25 mV input sigma over 40 fixed-seed copies of the amplifier with its bias, which is 22.9 to 23.6 mV at the output (`signoff run signoff/ldo.toml`, budget at tt, ss_cold and ff_hot). The whole regulator's mismatch run agrees, with an output sigma of 8.1 to 8.5 mV over 20 samples a corner.

## Cause
The plan assumed gm1 near 70 uS. The input pair was later biased at 2.5 uA in weak inversion, which gives gm1 of 22 to 26 uS, while each folding sink carries about 20 uA. The sinks' current mismatch divided by gm1 is therefore the largest term, ahead of the pair's own threshold mismatch, even with 192 um2 sinks at high overdrive.

## Fix
None was made. The specification's window is 45 mV and the linear sum of all terms is 26.0 mV, because the divider, line and load terms come in far below their allocations (1.9, 0.3 and 0.7 mV at worst against 5, 4 and 8 mV). Should the window shrink, the levers are longer sinks (the term falls as the square root of their area) or a larger tail current, which raises gm1 and the quiescent current together.
