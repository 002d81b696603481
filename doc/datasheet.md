# armfast-ldo datasheet

armfast-ldo is a capless 1.8 V low-dropout regulator for the column ADC bank of an image sensor on IHP SG13G2. A PMOS-input folded-cascode error amplifier with current-buffer compensation drives a 100-finger PMOS pass array through a dynamically biased shunt-feedback buffer, and the output carries 100 pF of on-chip cap_cmim. Two sense fingers of the pass array feed 1/50 of the load current into the buffer, so its output resistance at the pass gate falls as the load rises. No external capacitor and no trim are needed.

The figures on this page come from one run, `signoff run signoff/ldo.toml` as `make test` calls it, at the corners below, with 20 mismatch samples for the output and 10 for start-up at every corner and 10 for the bias at tt, all with fixed seeds. In that run ldo_core is the extracted layout (Magic's wiring capacitance, no wire resistance), while the divider, the output capacitor and the top level are schematic. A figure that comes from the Verilog-A model or from a schematic block run says so. The drawn core is described in the layout note (doc/layout.md).

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VIN | supply | 2.5 to 3.0 V | analog rail, 2.8 V typical |
| VSS | ground | 0 V | also the substrate |
| VOUT | output | 1.8 V | 0.5 to 5 mA, with 100 pF on chip |
| VREF | input | 1.2 V | high impedance; the benches drive it through 10 kOhm |
| EN | input | 1.2 V logic | high enables; received on VIN |

With EN low the pass gate is held at VIN, the bias is off and the regulator draws leakage only. After EN rises the bias current is within 5 % of its final value in 2.3 us at tt and 3.0 us at ss_cold, the amplifier waits about 2 us more for its own bias to settle, and the output then follows a 1.6 us soft-start ramp of the reference.

## Operating conditions

| Quantity | Range |
|---|---|
| VIN | 2.5 to 3.0 V |
| Temperature | -20 to 85 C |
| Load current | 0.5 to 5 mA, edges of 100 ns or slower |
| Load capacitance | none needed beyond the on-chip 100 pF |
| VREF | 1.2 V from a source of up to 10 kOhm |
| EN high level | 1.08 to 1.32 V |

The benches run at three corners. The crossings of the ranges (fast and hot at 2.5 V, slow and cold at 3.0 V, and the passives against the transistors) were run outside CI and are recorded in doc/crossings.md.

| Corner | Process | VIN | Temperature | Passives | EN high level |
|---|---|---|---|---|---|
| tt | tt | 2.8 V | 27 C | typical | 1.2 V |
| ss_cold | ss | 2.5 V | -20 C | wcs | 1.08 V |
| ff_hot | ff | 3.0 V | 85 C | bcs | 1.32 V |

## Electrical characteristics

Min and max are taken over the three corners and every condition and sample named; typ is tt. The source is E for the extracted core in the transistor benches, S for a schematic block run, and M for the Verilog-A model.

| Parameter | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Output voltage | VIN 2.5 and 3.0 V, 0.5 and 5 mA | 1.7983 V | 1.7989 to 1.7995 V | 1.7998 V | 1.755 to 1.845 V | E |
| Output voltage with mismatch | as above, 20 samples a corner | 1.7790 V | 1.7791 to 1.8140 V | 1.8150 V | 1.755 to 1.845 V | E |
| Output voltage in the regulate run | enable, start-up, 0.5 and 5 mA | 1.7971 V | 1.7990 to 1.7995 V | 1.7998 V | 1.755 to 1.845 V | E |
| Undershoot | 0.5 to 5 mA in 100 ns | 66.9 mV | 67.1 mV | 69.0 mV | at most 150 mV (stretch 80) | E |
| Overshoot | 5 to 0.5 mA in 100 ns | 58.9 mV | 65.4 mV | 73.2 mV | at most 150 mV | E |
| Settling to 18 mV | after each edge | 0.10 us | 0.11 to 0.18 us | 0.18 us | at most 2 us | E |
| Phase margin | 0.5 / 5 mA | 55.1 deg | 60.2 / 55.5 deg | 61.7 deg | at least 45 deg | E |
| Unity-gain frequency of the loop | 0.5 / 5 mA | 13.2 / 42.4 MHz | 13.6 / 46.0 MHz | 13.6 / 48.6 MHz | | E |
| Gain margin | 0.5 / 5 mA | 14.9 dB | 22.4 / 15.2 dB | 22.8 dB | | E |
| PSRR | 10 kHz, 5 mA | 60.2 dB | 68.3 dB | 72.7 dB | at least 40 dB | E |
| PSRR | 1 MHz, 5 mA | 32.0 dB | 33.7 dB | 35.0 dB | at least 20 dB (stretch) | E |
| Start-up error | 20 us after EN, with mismatch | below 0.0001 % | 0.007 % | 0.25 % | at most 1 % | E |
| Start-up overshoot | with mismatch | 0 % | below 0.001 % | below 0.001 % | at most 5 % | E |
| Bias start-up | within 5 % after EN | 1.8 us | 2.3 us | 3.0 us | at most 10 us | E |
| Quiescent current | 0.5 mA load, tt only | | 159.9 uA | | at most 180 uA | E |
| Output noise | 10 Hz to 1 MHz, 5 mA | 197 uVrms | 209 uVrms | 222 uVrms | reported | E |
| Output noise density | 100 kHz, 5 mA | 197 nV/rtHz | 213 nV/rtHz | 227 nV/rtHz | reported | E |
| EN trip point | VIN 2.5 and 3.0 V | 0.577 V | 0.67 to 0.71 V | 0.779 V | 0.45 to 0.95 V | E |
| Model undershoot against the transistors | 0.5 to 5 mA in 100 ns | 5.1 % | 6.4 % | 8.2 % | at most 20 % | M against E |
| Error budget, linear sum | see below | 25.9 mV | 26.0 mV | 26.0 mV | at most 45 mV (stretch) | S and E |
| Core area | drawn ldo_core, bounding box | | 20,483 um2 | | reported | layout |

The loop gain, broken at VOUT, behaves as p2 (s + w_u) / s^2 between the dominant poles and the zero at w_u, so its phase comes close to -180 deg near 2 to 3 MHz, where |T| is still large (lowest -175.3 deg at ff_hot, 0.5 mA), and rises to the margin quoted at the crossover. The sign-off tool's own table (build/signoff/ldo/spec/table.md after `make test`) has every row with its least and greatest value.

At 100 kHz the largest noise contributors are the two folding sinks of the amplifier (xea.xmsa and xea.xmsb, 20 % each of the density squared at every corner), then one PMOS mirror device (xea.xmpb, 16 to 17 %) at tt and ss_cold, or the soft-start resistor (xea.xrss, 17 %) at ff_hot. Each of the sinks and mirror devices carries about 20 uA at a gm/ID of 5 to 7, against gm1 of about 24 uS, so the amplifier's own current devices set the noise. The full ranking of each corner is in the noise bench's run folder (noise_contributors.txt).

Checks added from the design review, at every corner:

| Check | Limit | Worst | Worst at |
|---|---|---|---|
| VOUT with VIN up and EN low | within 50 mV of 0 V | 3.2 uV | ff_hot |
| Lowest VOUT from power-up to regulation | at least -0.3 V | -2.7 mV | ff_hot |
| N1 at DC | at least 0.45 V | 0.583 V | ss_cold 2.5 V 5 mA |
| Lowest N1 during the load steps | at least 0.45 V | 0.573 V | ss_cold |
| Output-branch sink, VDS less VDSAT | at least 0 V | 53 mV | ss_cold 2.5 V 5 mA |
| Output-branch cascode, VDS less VDSAT | at least 0 V | 205 mV | ss_cold 2.5 V 5 mA |
| Follower drain current | at least 1 uA | 15.7 uA | ss_cold 3.0 V 0.5 mA |
| Sense current over the load (reported) | none | 1.97 to 2.19 % | tt, 20 samples |
| Pass gate against VIN at 1 MHz (reported) | none | 0.07 to 0.12 dB | every corner |

The device figures come from benches/operating.py, which finds each device of the extracted netlist by its model and terminal nets.

## Error budget

The budget bench (benches/budget.py) takes each term at the corner that the run sets. The amplifier's offset comes from one fixed-seed mismatch run of 40 schematic copies of the amplifier with its bias, each with N1 held at the regulator's own N1 level and FB servoed to zero output current. The divider term comes from 40 mismatch copies of the divider. Line and load regulation come from operating points of the whole regulator with the extracted core. The offset is referred to the output by 1/beta, and each mismatch term is 3 sigma.

| Term | tt | ss_cold | ff_hot | Plan's allocation |
|---|---|---|---|---|
| Amplifier offset, input sigma | 5.21 mV | 5.10 mV | 5.25 mV | 4 mV |
| Amplifier offset at the output, 3 sigma | 23.4 mV | 22.9 mV | 23.6 mV | 20 mV |
| Divider ratio, sigma | 0.036 % | 0.036 % | 0.036 % | 0.05 % |
| Divider at the output, 3 sigma | 1.9 mV | 1.9 mV | 1.9 mV | 5 mV |
| Load regulation, 0.5 to 5 mA | 0.49 mV | 0.72 mV | 0.42 mV | 8 mV |
| Line regulation, 2.5 to 3.0 V | 0.14 mV | 0.28 mV | 0.08 mV | 4 mV |
| Linear sum (the row error_budget) | 26.0 mV | 25.9 mV | 26.0 mV | at most 45 mV |
| Root-sum-square of the same terms | 23.5 mV | 23.0 mV | 23.7 mV | |
| Systematic error at 0.5 mA, reported beside | 0.47 mV | 0.96 mV | 0.17 mV | part of 8 mV |

The reference error is excluded, as the specification states. The offset term is above its allocation by about 3.5 mV, and the other terms are well inside theirs, so the sum keeps 19 mV of margin. The 40-copy offset sigma is good to about 11 %; the whole regulator's own mismatch run (20 samples a corner, the row vout_mismatch) shows an output sigma of 8.1 to 8.5 mV, which agrees with 1.5 times the amplifier-alone figure. The folding sinks dominate it, as they dominate the noise.

## Behavioural model

model/armfast_ldo.va is a continuous-time Verilog-A model with the ports of armfast_ldo, compiled by OpenVAF (`make model` writes build/model/armfast_ldo.osdi). It has no cross, timer, transition, idtmod or absdelay. Its equations follow the circuit:

- The pair's differential current is i_limit tanh(gm1 (V(FB) - V(VREFS) - offset) / i_limit). Half of it reaches N1 through the PMOS mirror pole, and all of it through the folding-node pole. N1 has r_out1 to its rest level, c_n1 to ground and c_n1_vin to VIN.
- The Cc current from VOUT enters the cascode source (g_sb, c_sb), and gm_c V(sb) reaches N1.
- The buffer drives the gate with g_ob (V(gate) - A V(N1) - level), where g_ob, the follower gain A, the level and the pull-up limit i_up are fitted at 0.5 and 5 mA and follow the pass current in between. A rising gate gets at most i_up, which includes the sense current.
- The pass device is a power law I = I_light ((VSG - v0) / (VSG_light - v0))^a, so its gm follows the load; its output conductance lambda I and its gate charge (a fast capacitance that follows the load, plus a slow branch behind a resistor, and c_gd to VOUT) are fitted at both loads.
- The divider, its lag at FB (c_fb), the output capacitor, the soft-start time constant on VREF, the EN threshold, the quiescent current and the sense current drawn from VIN are parameters.
- The trim select lines SEL0 to SEL3 follow the ports of armfast_ldo. Each is read through a smooth threshold at sel_trip (0.6 V), and the Gray code is decoded with a continuous XOR. Code c moves (c - 8) segments of r_segment (1.2 kOhm) from below FB to above it, so r_top and r_bottom are the two sides at code 8, and all lines low give the untrimmed model exactly.

The model bench (benches/model.py) makes the parameters at each corner. It simulates the amplifier, the buffer with the pass array at both loads, the divider and the output capacitor as schematic blocks, reads the wire capacitance of n1 and gate from the extracted netlist, and takes the offset and the quiescent current from the settled output and supply current of the transistor run. It then runs the same load step on the transistors and on the model, and prints both undershoots and their difference as a magnitude. At tt the fit gives gm1 = 23.5 uS, Cc = 0.40 pF, a mirror pole at 15.7 MHz, an output resistance of the buffer of 728 Ohm at 0.5 mA and 413 Ohm at 5 mA, and a pass exponent of 2.51. How the fit reached its present form is in doc/notes/model_fit.md.

| Corner | Transistors | Model | Difference |
|---|---|---|---|
| tt | 67.1 mV | 71.4 mV | 6.4 % |
| ss_cold | 69.0 mV | 72.6 mV | 5.1 % |
| ff_hot | 66.9 mV | 72.4 mV | 8.2 % |

On the schematic core at tt (`signoff sim signoff/ldo.toml model --corner tt --schematic`) the model gave 64.2 mV against 68.3 mV, a difference of 6.1 %. The overshoot of the falling edge is printed beside and agrees within 10 % (65.4 against 70.3 mV at tt).

For a chip-level simulation, load the compiled model in ngspice with `osdi 'build/model/armfast_ldo.osdi'` in .spiceinit and instantiate it as an N device with the ports of armfast_ldo and the four select lines, here tied to VSS for code 8:

```
.include armfast_ldo.card
NLDO vin 0 vout vref en 0 0 0 0 armfast_ldo_fit
```

armfast_ldo.card is the .model line that the model bench writes into its run folder for each corner (build/signoff/ldo/spec/model/CORNER/). The model is fitted for the load step, the settled output and the supply current between 0.5 and 5 mA at the corner's own VIN. It is not fitted for PSRR, line transients, noise, mismatch, start-up from VIN, or loads outside 0.5 to 5 mA, and gives the enable and soft start only in outline.

## Figures

![Load steps at the three corners](figures/load_step.png)

![Model against transistors for the rising load step](figures/model.png)

![Loop gain at both loads and three corners](figures/loop.png)

![PSRR at 5 mA](figures/psrr.png)

![Start-up at 5 mA](figures/startup.png)

![Output noise density at 5 mA](figures/noise.png)

![The drawn core](figures/ldo_core.png)

The first six are drawn by doc/plots.py from the run folders of `signoff run signoff/ldo.toml` (`make plots`), and the core by layout/plot.py from its GDS (`make figure`).

## Bench run times

Wall time of `signoff sim signoff/ldo.toml BENCH --corner tt --samples 0` on the extracted core, on this 8-core machine, each bench's runs at tt in parallel. The noise, model and budget times were taken after the contributors, the model and the budget were added. The whole `signoff run signoff/ldo.toml` of this design took 8.7 minutes, including the two planted circuit faults.

| Bench | Runs at tt | Time |
|---|---|---|
| regulate | 1 | 92.0 s |
| accuracy | 4 | 4.6 s |
| operating | 6 | 5.4 s |
| load_step | 1 | 46.9 s |
| loop | 2 | 5.8 s |
| psrr | 1 | 5.2 s |
| startup | 2 | 44.3 s |
| bias_startup | 1 | 29.9 s |
| quiescent | 1 | 8.2 s |
| noise | 1 | 5.7 s |
| en_trip | 2 | 10.3 s |
| model | 1 | 34.6 s |
| budget | 1 | 69.8 s |

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project and must turn a passing row into a failing one.

| Fault | Slip | Caught by | Figure moved for the model |
|---|---|---|---|
| sense_drains_on_vout (ldo_core.toml) | sense fingers' drains strapped to the VOUT bars in the layout | LVS | |
| cout_unit_length | every output capacitor unit 6.45 um long instead of 64.5 um | phase margin, -11.4 deg at ff_hot and 5 mA | c_out_pf |
| divider_unit_length | every divider unit 46.1 um long instead of 461 um | quiescent current, 206.1 uA | r_top, r_bottom and iq_ua |

## Not run

- No mismatch run of the loop, the load step or the model, since no row asks for one.
- The extraction has no wire resistance and no well junctions.
- The model is compared with the transistors on the load step only.
- Noise is an integral of .noise with the devices as ngspice models them; no measured data stands behind it.
- The divider and the output capacitor are not drawn, so their figures are schematic with the kit's models.
