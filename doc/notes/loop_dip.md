# Phase dip below the crossover

## What failed
With the tap selector in place, the phase of the loop gain broken at VOUT fell to -180.1 deg near 2.9 MHz at ff_hot, 0.5 mA and code 8, where |T| was still about 24 dB, and to -180.5 deg with ff devices and bcs passives at -20 C and VIN 2.5 V. The margin at the crossover was fine, so the loop was only conditionally stable. A loop whose gain falls during slewing, start-up or the release of a short can ring or oscillate there.

## Cause
Between the two dominant poles and the Cc zero near 6 MHz the loop behaves as p2 (s + w_u) / s^2, so its phase sits close to -180 deg from about 1 to 5 MHz and any further lag in that band takes it past -180 deg. The divider's source resistance (about 80 kOhm at FB) with the capacitance at FB (the pair's gate, the tree's switches and the string's own distributed capacitance) adds that lag. We found it on the extracted core at ff_hot, 0.5 mA, code 8, with the loop bench's deck run by hand:

| Case | Lowest phase below the crossover |
|---|---|
| as built | -180.1 deg |
| tap selector taken out, FB on tap 8 | -175.6 deg |
| FB driven by an ideal 2/3 of VOUT (no divider lag at all) | -168.7 deg |

The selector costs about 4.5 deg and the divider with the pair's gate the other 7 deg, so removing the selector alone would not have reached -175 deg.

## Attempts
1. More compensation in the core (Cc raised by 0.1 pF, then Cc by 0.2 pF with C_N1 by 0.16 pF, in the extracted core's netlist). Cc + 0.1 pF gave -173.6 deg. Cc + 0.2 pF with C_N1 + 0.16 pF gave -169 deg, but it lowers w_u and needs the core redrawn, and every locked undershoot row would move with it. Not taken.
2. A feedforward capacitor from VOUT to FB inside the divider, which puts a zero near the divider's pole and leaves the core as drawn. We swept it on the extracted core at every corner, codes 0, 8 and 15, 0.5 and 5 mA (`signoff sim signoff/ldo.toml loop` at each corner, the capacitor's side edited in a copy of the tree):

| Cff (cap_cmim side) | Lowest phase, worst corner | Phase margin, worst corner | Margin at zero load, ff_hot | Margin at 0.05 mA, ff_hot |
|---|---|---|---|---|
| none | -180.15 deg (ff_hot) | 55.0 deg (ss_cold) | -0.9 deg | 4.1 deg |
| 0.10 pF (8.1 um) | -176.2 deg (ff_hot) | 52.1 deg (ss_cold) | 1.9 deg | 14.3 deg |
| 0.15 pF (10 um) | -174.5 deg (ff_hot) | 51.5 deg (ss_cold) | 3.3 deg | 18.0 deg |
| 0.20 pF (11.5 um) | -173.2 deg (ff_hot) | 51.2 deg (ss_cold) | 4.5 deg | 20.4 deg |
| 0.25 pF (13 um) | -171.9 deg (ff_hot) | 50.9 deg (ss_cold) | 5.8 deg | 22.0 deg |
| 0.30 pF (14.2 um) | -170.8 deg (ff_hot) | 50.7 deg (ss_cold) | 6.8 deg | 22.8 deg |

Every step of the capacitor buys less phase in the dip and costs a little margin at the crossover. We took 0.25 pF, which leaves about 3 deg to the limit at the worst corner for mismatch and the crossings, and keeps the margin at the crossover near 51 deg.

## Fix
ldo_divider carries the 0.25 pF cap_cmim between VOUT and FB, so every code sees the same zero. The capacitor also raises the phase at very light load, where the output pole falls onto the amplifier's pole. The model has the same capacitor (c_ff), fitted from the block run's current into FB.

Results on the extracted core with the divider and the selector as schematic, from `signoff sim signoff/ldo.toml loop --corner CORNER` and the same for load_step at each corner (the margins before the fix are the sweep's first line):

| Corner | Lowest phase, codes 0, 8, 15, 0.5 and 5 mA | Least phase margin, same cases | Margin at zero load, before and after | Margin at 0.05 mA, before and after |
|---|---|---|---|---|
| tt | -168.5 deg | 51.5 deg | 1.8 and 8.9 deg | 11.0 and 28.3 deg |
| ss_cold | -165.5 deg | 50.9 deg | 3.9 and 11.9 deg | 16.8 and 33.2 deg |
| ff_hot | -171.9 deg (code 0, 0.5 mA) | 52.1 deg | -0.9 and 5.8 deg | 4.1 and 22.0 deg |

The capacitor also speeds the response to a load step, since the divider no longer delays FB. The undershoot for 0.5 to 5 mA in 100 ns is now 57.1, 58.2 and 57.2 mV at tt, ss_cold and ff_hot, against 72.2, 72.3 and 74.7 mV in the clean-clone CI run of commit f86ed71, and the overshoot 63.0, 68.3 and 58.0 mV. The zero-load and 0.05 mA margins stay printed as stretch rows, far from 45 deg. The case with ff devices and bcs passives at -20 C and VIN 2.5 V is now the crossing ff_cold_lv in the crossings record.
