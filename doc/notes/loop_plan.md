# Loop re-plan for phase margin at both loads

## What failed
The planned compensation (gm1 about 70 uS, Cc about 1 pF, C_N1 about 0.4 pF, gate and cascode poles at 6 w_u) gives far less than 45 degrees. Broken at VOUT the loop gain is p2 (s + w_u) / s^2 times the gate and cascode poles, so it crosses unity near p2, not near w_u. The small-signal estimate in doc/loop_estimate.py, run on the plan's values (gmp 10 and 35 mS at 0.5 and 5 mA, C_gate 2.5 pF, gm_c 0.28 mS), gives 20 degrees at 0.5 mA and below 0 at 5 mA.

## Cause
The poles inside the Cc loop were budgeted against w_u, but the crossover of the whole loop is at about 2.2 w_u for p2 = 2 w_u and close to p2 when p2 is larger. Because p2 = gmp Cc / (C_N1 C_out) grows with the pass gm, the 5 mA crossover sits four times higher than the 0.5 mA one, and the cascode pole gm_c / Cc lands inside it.

## Fix
We re-planned the loop with the same estimate before sizing (53 and 50 degrees there), then tuned it on the loop bench:
- gm1 cut to about 24 uS (2.5 uA tail, weak inversion), so Cc falls to 0.4 pF for the same w_u.
- C_N1 set near 0.3 pF, with 0.14 pF of it a cap_cmim to VIN, so p2 is near 2 w_u at 0.5 mA. The cap_cmim was trimmed on the loop bench (0.30, 0.18, 0.15 and 0.14 pF) until the margins at ff_hot 0.5 mA and ss_cold 5 mA were equal.
- The NMOS cascodes run in weak inversion at 18.75 uA, so gm_c / Cc is near 160 MHz, above the 40 MHz crossover at 5 mA.
- The gate pole is bought with 90 uA in the buffer at 0.5 mA plus the sense current, which adds I_load / 100 into the gate node.

Result (loop bench, schematic, signoff run, every corner): 56.2 degrees at 0.5 mA (UGF 12.8 MHz) and 48.6 degrees at 5 mA (UGF 43.9 MHz) at tt. The worst case is 48.4 degrees at ss_cold and 5 mA.

The cost is in offset. With gm1 this small, the current mismatch of the folding sinks and the mirror, divided by gm1, is the largest offset term, so those devices are large (192 and 160 um2) with high overdrive. The mirror pole that results sits near 10 MHz and affects only the side A half of gm1.
