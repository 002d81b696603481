# Layout design failures

## Fingers drawn on top of each other
The first pass array failed DRC on twelve rule groups, with contact bars and gate spacing errors far outside the array. The MOS PCells draw small 0.3 um Activ squares beside the device's Activ, and the script took the first Activ shape it found as the device's extent, so each group was placed 0.9 um after the last. The device's Activ is now the union of every Activ shape of the PCell (class Mos in layout/geometry.py), and the array came out DRC and LVS clean.

## Bent resistors failed LVS on length
The soft-start rhigh (300 um) and the bias rppd (85 um) are drawn with bends. The kit's LVS reads the drawn length, 312.46 um and 88.67 um, against the straight lengths in the netlists, and failed both. The netlists now give each resistor in its PCell's own form (l of one segment and b bends), whose effective length in the model is within 0.03 % of the old one. A plain ngspice operating point of each resistor alone at the typical corner, both forms side by side on the schematic, gave 443.69 against 443.64 kOhm and 21.913 against 21.908 kOhm.

## Stubs too close at the bias ports
The first assembled core failed DRC on Metal3 space (M3.b and M3.e) below the bias. The bias ports are 0.3 um lines at a 0.55 um pitch, and the core's stubs and vias were 0.4 um wide. The stubs and their via pads now keep the ports' own width.

## Wide Metal1 pads in the bias
Our own rule script (layout/rules.py) found two 0.20 um gaps beside 0.4 um wide Metal1 pads in the bias, under the 0.22 um that M1.e asks, which the kit's deck passed. Both were widened to 0.25 um.

## C_N1 shorted to VIN
Re-sizing the C_N1 plate shorted N1 to VIN and turned the loop into positive feedback. The design note "Layout loads on the loop and the C_N1 balance" has the case and its fix.
