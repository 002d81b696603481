# Second output: failures and fixes

The second channel (ldo_channel2) is the first channel's amplifier, buffer and pass array at their own sizes, with VOUT2 fed straight back to the amplifier, and it takes its bias current from the shared VBN through a leg that EN2 switches. These are the failures we met while building it, each with its cause and fix.

## VBN moved by the first channel's enable

### What failed
The first run of cross_enable (tt, schematic channel 2 with the extracted core) moved VOUT2 by 41 mV when EN fell and rose under 2 mA, against the 10 mV cross-regulation row. VBN itself moved by about 50 mV on each EN edge.

### Cause
In the drawn core VBN runs beside the first channel's own enable and bias lines. The extracted core gives it 8.75 fF to ENB, 6.6 fF to VBPL and 2 fF to ENA, while VBN itself is a high-impedance gate node of the bias mirror, holding little more than the gates it feeds. Each edge of EN therefore couples straight onto the second channel's bias leg, its tail current steps, and VOUT2 follows. Changing the first channel's switched leg did not help, because the coupling is in the wiring, not in the leg.

### Fix
A 4 pF cap_cmim (52 um side) from VBN to VSS inside ldo_channel2, drawn in its layout. With it the EN edges moved VOUT2 by 6.2 mV, and EN2's edges moved VOUT by 3.3 mV rising and 0.8 mV falling (was 7.6 mV), at tt (signoff sim of cross_enable and out2_startup). The capacitor slows VBN's recovery after the bias starts, which the start-up rows of both channels include.

## Soft start that draws at most 1 uA from VREF

### What failed
The built soft start connected a discharged 4 pF through 400 kOhm to the shared VREF, about 3 uA at the first instant, which dips VREF behind its 10 kOhm and with it the other output. The first resize, 1.3 MOhm with 1.2 pF for the same 1.6 us, gives 0.92 uA at tt, but rhigh falls by about a third at ff_hot with bcs passives, so that current rises to about 1.4 uA there (scaled from the drawn resistor's values at tt and ff_hot, not simulated).

### Fix
2.0 MOhm (rhigh 0.5 um wide, 30 stripes of 20.3 um) with 0.78 pF, again near 1.6 us. The resistor reads 2.0 MOhm at tt and 1.33 MOhm at ff_hot, so the first instant draws 0.6 uA and 0.9 uA. Both channels use it, and the rows soft_start_vref_current and vout2_soft_start_vref_current measure the peak current through the reference's 10 kOhm after EN and after EN2 rise.

## Switch at the reference's end of the soft-start resistor

### What failed
With the 2.0 MOhm resistor the first runs of the two current rows read 13.8 uA after EN (cross_enable) and 13.7 uA after EN2 (out2_startup), at tt on the extracted core and channel 2. The current was a spike about 3 ns wide at the instant the channel became ready, 40 fC in all, and it pulled VREF down by 137 mV behind its 10 kOhm.

### Cause
The switch sat between VREF and the resistor, and the discharge held the resistor's far end at 0 V until ready, so the whole resistor, with its stray capacitance to the substrate and its wiring, waited at 0 V. Closing the switch charged that capacitance, about 33 fF, straight from VREF through the switch alone. The resistor limited only the current into the ramp capacitor behind it.

### Fix
The switch now sits between the resistor and the ramp capacitor, so the resistor and its stray capacitance stay at VREF while the switch is open, and at ready every charge from VREF passes through the resistor's 2.0 MOhm. Redrawn in the amplifier's layout script for both channels (the resistor's right end on the VREF track, the switch's right strip on the vrefs bar). After the change the row after EN read 0.571 uA at tt (signoff sim of cross_enable).

## Operating point with EN2 low
With EN2 low the EN2 receiver's stack carries no current, and the operating point of the extracted core failed at ss_cold (VIN 2.5 V) and at tt (VIN 3.0 V, 5 mA), falling back to an unsettled transient. Every analog configuration now sets rshunt = 1e12 with reltol = 1e-4, as en_trip already did for EN low, which lets the operating point converge. The shunts draw picoamperes against the microamperes read by any row.

## Budget bench: two copies on one enable net

### What failed
In the first clean-clone CI run of the second output the budget bench stopped at every corner: copy 20 of its 40 amplifier copies read FB 200 mV from VREF with its tail current at zero, so its servo could not settle.

### Cause
Each copy names its nets by appending its number, and the bias's new EN2 outputs were named ena2{k}. Copy 0's ena2 net, ena20, was then also copy 20's ena net, so copy 0's EN2 receiver, with EN2 low, held copy 20's amplifier disabled.

### Fix
The copies name the second channel's enables ena2_{k} and enb2_{k}. With it the budget bench met its row at tt, ss_cold and ff_hot (21.1 mV, `signoff sim signoff/ldo.toml budget` at each corner), and again in the clean-clone CI run of commit 0351e4e.
