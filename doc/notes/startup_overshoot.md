# Start-up overshoot of 24 %

## What failed
The first whole-circuit start-up run (startup bench, tt, 0.5 mA) rose from 0 to 2.2 V within about 100 ns of the bias coming up and settled at 1.8 V, an overshoot of 24 % against the 5 % limit. At 5 mA it was 17 %.

## Cause
The output was not slewing at I_tail / Cc, as planned. While the bias ramps, the folding sinks of the error amplifier conduct before its wide-swing PMOS mirror, whose 1.4 pF of gate capacitance follows slowly. Cascode B then pulls N1 down with most of the 20 uA sink current, the follower takes the pass gate with it, and the Cc loop cannot hold a 20 uA imbalance. The disable switch on the gate was released with EN and is much weaker than the shunt mirror, so it did not help.

## Fix
The error amplifier now sequences its own start. A sixth of the unit bias current charges 1 pF, and two inverters give a ready signal about 2 us after the bias flows. Until ready, a PMOS holds N1 at VIN (pass off) and the reference input of the pair is held at 0 V. After ready, the reference reaches the pair through a 400 kOhm rhigh and 4 pF soft-start RC (1.6 us), so the output follows an exponential ramp well below the slew limit. The series NMOS switch keeps the chip's reference unloaded while disabled.

Result after the fix (startup bench, schematic, tt, signoff sim): overshoot below 1e-6 %, error 20 us after EN 0.006 %, at both loads and over 10 mismatch samples.
