# VOUT benches on the whole analog

## What was wrong
Every VOUT bench ran ldo_regulator alone. The shared VBN then lacked channel 2's 4 pF decoupling and its switched bias leg, and the EN2 receiver was absent, so the rows did not measure the product.

## Change
Every VOUT bench now runs ldo_dual with EN2 low, and armfast_ldo where the logic acts (quiescent current and the trim transient). The loop bench cannot use ldo_dual as one instance, because Tian's probe must break the loop inside it, so it places ldo_dual's instances itself around the probe. The bias start-up bench reads VBN inside ldo_dual as the flattened net xdut.vbn. VOUT2 carries its minimum load of 0.2 mA, which draws nothing while EN2 is low.

The VOUT2 load follows the ldo_dual instance in every deck. Placed before it, its two mirror devices took the first mismatch draws and shifted every draw of the core, which moved the accuracy run's VOUT sigma from 7.9 to 5.0 mV only because the samples were different ones.

## Figures that moved
Runs by hand with `signoff sim` at tt on the extracted cells, one bench at a time, before and after the change. Both columns ran on the circuit before the holds of the design note "Operating point with a channel, a receiver or the bias disabled" and with rshunt; the spec checks after the holds are in the datasheet.

| Figure | ldo_regulator alone | ldo_dual, EN2 low | Cause |
|---|---|---|---|
| bias start-up, within 5 % after EN | 0.17 us | 0.86 us | channel 2's 4 pF on VBN; the same with the power-up ramp deck (0.86 us) |
| PSRR at 1 MHz, 5 mA (stretch row) | 47.40 dB | 41.90 dB | channel 2 shares VBN; with channel 2 on a VBN of its own the figure was 47.43 dB |
| PSRR at 10 kHz, 5 mA | 56.82 dB | 56.80 dB | |
| output noise, 10 Hz to 1 MHz | 233.3 uVrms | 231.2 uVrms | the 4 pF filters VBN above about 300 kHz |
| start-up error 20 us after EN, 5 mA | 0.00244 % | 0.00270 % | |
| undershoot, 0.5 to 5 mA | 57.109 mV | 57.104 mV | |

The accuracy, operating-point, budget and trim-search figures did not move at the printed digits. The drop of PSRR at 1 MHz is the product's own behaviour and comes with channel 2 on the shared VBN: with channel 2 on a VBN of its own the figure was 47.43 dB, and with its enable lines driven from ideal sources but VBN shared it was 41.88 dB. Its path has not been traced further. The row is a stretch row with a 20 dB minimum and stays met.
