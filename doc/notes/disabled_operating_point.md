# Operating point with EN low in the whole regulator

## What failed
With the whole regulator, the first runs of bias_startup (3 of 10 mismatch samples at tt) and of en_trip (tt, VIN 3.0 V) stopped because ngspice found no operating point with EN low. Gmin stepping, source stepping and the transient fallback all failed. regulate converged only through the transient fallback.

## Cause
With EN low most nodes of the error amplifier were set by leakage alone: the tail, the folding nodes and the mirror gates. A transient from power-up settles them without trouble, but the DC solver is marginal there, and removing any one of several unrelated devices made it converge or fail.

## Fix
- The tail and the mirror gate node of the error amplifier are now held at VIN by small PMOS switches while disabled, and N1 is held at VIN until the amplifier is ready.
- regulate and bias_startup now start with VIN ramping from 0 V (uic), then raise EN, as a chip powers up, so the disabled state comes from a transient.
- en_trip needs a DC sweep from EN low. It sets rshunt = 1e12 (1 pA/V at each node, against the receiver's 0.26 uA pull-up), which lets the disabled operating point converge without moving the trip point.

Result: every run of both benches gave its figure at all three corners and over mismatch (signoff run, schematic).
