# Layout loads on the loop and the C_N1 balance

## The case
On the schematic the phase margin at 5 mA was 48.4 deg at ss_cold, with the crossover near 40 MHz, and the best balance of C_N1 between ff_hot at 0.5 mA and ss_cold at 5 mA was near 48 deg. The drawn core adds capacitance on the gate bus, N1, the Cc node sb and the follower's n-well, and 50 fF more on N1 costs 7.7 deg at ff_hot and 0.5 mA, so the layout could take the extracted core below 45 deg.

## Widening the window
The pass array was re-cut with two sense fingers of its own unit beside the 100 pass fingers (1:50 instead of 1:100), which doubles the sense current into the gate node at 5 mA for 5 uA more at 0.5 mA. On the schematic with the old wire loads this moved the margins to 55.1 and 54.9 deg at tt, 58.1 and 54.8 deg at ss_cold, and 48.5 and 55.6 deg at ff_hot (0.5 and 5 mA, loop bench, `signoff sim signoff/ldo.toml loop`). The weak case became ff_hot at 0.5 mA, which a smaller C_N1 helps.

## Loads from the layout
The blocks were drawn before the loads were known, so the loads below were read from the extraction (`signoff extract signoff/ldo_core.toml ldo_core`, wiring capacitance only) rather than estimated from the floorplan.

| Net | Schematic wire load | Extracted wiring |
|---|---|---|
| N1 | 30 fF to VSS | 18.8 fF, of it 6.0 fF to VSS, 3.8 fF to the gate and 2.2 fF to sb |
| gate | 60 fF to VSS | 175.8 fF, mostly to VIN and VOUT (the pass array alone gives 113 fF) |
| sb | 15 fF to VSS | 27.2 fF |
| VSENSE | none | 8.3 fF |

N1 is short because the amplifier's output leaves its right edge at the height of the buffer's input, so it crosses the channel between them in one straight Metal3 run of about 14 um. The follower's n-well is 67.8 um2 with 32.9 um of edge. Its junction to the substrate is not in the extracted netlist (the extraction gives wiring only), and at the usual 0.1 fF/um2 and 0.5 fF/um it is about 25 fF on the gate node, which carries about 5 pF of pass gate. The 200 fF sensitivity on the gate (1.5 deg) makes that negligible.

## Re-balance on the extracted core
With the layout key in signoff/ldo.toml the loop bench runs the extracted core. C_N1 (XCN1, a square cap_cmim) was stepped on the loop bench at tt, ss_cold and ff_hot, the netlist and layout/error_amp.py together:

| C_N1 side | tt 0.5 / 5 mA | ss_cold 0.5 / 5 mA | ff_hot 0.5 / 5 mA | Worst |
|---|---|---|---|---|
| 8.4 um | 61.0 / 50.5 | 60.8 / 50.2 | 60.3 / 51.3 | 50.2 |
| 9.5 um | 61.1 / 53.9 | 61.9 / 53.6 | 57.9 / 54.8 | 53.6 |
| 10.0 um | 60.2 / 55.5 | 61.7 / 55.1 | 55.8 / 56.4 | 55.1 |
| 10.5 um | 58.7 / 56.9 | 61.0 / 56.5 | 53.2 / 57.9 | 53.2 |

The extracted N1 wiring is smaller than the schematic estimate, so the balance moved to a larger plate than the 8.4 um found on the schematic. The core keeps 10.0 um (about 0.16 pF). The worst margin on the extracted core is 55.1 deg at ss_cold and 5 mA, and the undershoot stays at 67 to 69 mV.

## A failure on the way
The first step to a 9.5 um plate gave a loop gain of -180 deg at 10 Hz on every corner, that is positive feedback. The plate's Metal5 had grown into the island that carries its TopMetal1 strap, which was drawn at a fixed place for the 8.4 um plate, so N1 was shorted to VIN. LVS of the core said so at once (`signoff run signoff/ldo_core.toml --only drc,lvs`), but signoff/ldo.toml simulates whatever it extracts without an LVS check of its own. The strap, its island and the far-rim drop to N1 now follow the plate's side, and every step of the table above passed DRC and LVS before its loop run. CI runs ldo_core.toml, whose LVS guards the netlist that ldo.toml simulates.
