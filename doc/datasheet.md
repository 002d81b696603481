# armfast-ldo datasheet

armfast-ldo is a capless 1.8 V low-dropout regulator for the column ADC bank of an image sensor on IHP SG13G2. A PMOS-input folded-cascode error amplifier with current-buffer compensation drives a 100-finger PMOS pass array through a dynamically biased shunt-feedback buffer, and the output carries 100 pF of on-chip cap_cmim. Two sense fingers of the pass array feed 1/50 of the load current into the buffer, so its output resistance at the pass gate falls as the load rises. No external capacitor is needed. A four-bit trim moves the output in steps of about 0.5 % about its untrimmed value at code 8, the reset code, at which every row of the specification is measured.

The figures on this page come from `signoff run signoff/ldo.toml` as `make test` calls it in the clean-clone CI run of commit f86ed71, at the corners below, with 20 mismatch samples for the output and 10 for start-up at every corner and 10 for the bias at tt, all with fixed seeds. In that run ldo_core is the extracted layout (Magic's wiring capacitance, no wire resistance), while the divider, the tap selector, the output capacitor and the top levels are schematic, and the trim logic is the kit's standard cells from their SPICE netlists. A figure that comes from the Verilog-A model or from a schematic block run says so. The drawn core is described in the layout note (doc/layout.md).

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VIN | supply | 2.5 to 3.0 V | analog rail, 2.8 V typical |
| VSS | ground | 0 V | also the substrate |
| VOUT | output | 1.8 V | 0.5 to 5 mA, with 100 pF on chip |
| VREF | input | 1.2 V | high impedance; the benches drive it through 10 kOhm |
| EN | input | 1.2 V logic | high enables; received on VIN |
| VDDL | supply | 1.08 to 1.32 V | the trim logic's supply, the chip's 1.2 V core rail |
| RSTN | input | VDDL logic | low resets the code to 8 |
| CLK | input | VDDL logic | 0.5 to 2 MHz, 1 MHz nominal; the code steps once a period |
| TRIM0 to TRIM3 | input | VDDL logic | requested trim, two's complement, -8 to +7 codes about code 8; held static by the chip's register bank |

The VOUT port of the drawn core is a Metal4 rail along the bottom of the pass array. The chip must join it at both ends or along its length: joined at one end only, the rail's last few um carry the whole load at 2.5 mA/um, above the kit's 2 mA/um (doc/layout.md, section Wiring resistance). The select lines of the trim are received on VIN as EN is, so with VDDL off or the lines at 0 V the code is 8.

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
| VDDL | 1.08 to 1.32 V |
| CLK | 0.5 to 2 MHz |

The load must stay at 0.5 mA or above. Below it the loop's margin falls away: on the extracted core at the three corners (loop bench, stretch row phase_margin_light_load of `signoff run signoff/ldo.toml`) the phase margin is 4.1 to 16.8 deg at 0.05 mA and -0.9 to 3.9 deg at zero load, where the loop at ff_hot is unstable. The row is printed so that a later change can aim at it.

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
| Output voltage | VIN 2.5 and 3.0 V, 0.5 and 5 mA | 1.7983 V | 1.7989 to 1.7996 V | 1.7998 V | 1.755 to 1.845 V | E |
| Output voltage with mismatch | as above, 20 samples a corner | 1.7789 V | 1.7789 to 1.8149 V | 1.8159 V | 1.755 to 1.845 V | E |
| Output voltage in the regulate run | enable, start-up, 0.5 and 5 mA | 1.7971 V | 1.7990 to 1.7995 V | 1.7998 V | 1.755 to 1.845 V | E |
| Undershoot | 0.5 to 5 mA in 100 ns | 72.2 mV | 72.3 mV | 74.7 mV | at most 150 mV (stretch 80) | E |
| Overshoot | 5 to 0.5 mA in 100 ns | 60.3 mV | 68.7 mV | 78.1 mV | at most 150 mV | E |
| Settling to 18 mV | after each edge | 0.09 us | 0.10 to 0.19 us | 0.21 us | at most 2 us | E |
| Phase margin | 0.5 / 5 mA | 55.2 deg | 67.0 / 55.6 deg | 67.3 deg | at least 45 deg | E |
| Unity-gain frequency of the loop | 0.5 / 5 mA | 12.9 / 42.7 MHz | 13.9 / 46.4 MHz | 13.9 / 49.1 MHz | | E |
| Gain margin | 0.5 / 5 mA | 14.9 dB | 22.4 / 15.2 dB | 22.8 dB | | E |
| PSRR | 10 kHz, 5 mA | 60.8 dB | 71.2 dB | 79.6 dB | at least 40 dB | E |
| PSRR | 1 MHz, 5 mA | 39.5 dB | 39.5 dB | 40.3 dB | at least 20 dB (stretch) | E |
| Start-up error | 20 us after EN, with mismatch | below 0.0001 % | 0.007 % | 0.25 % | at most 1 % | E |
| Start-up overshoot | with mismatch | 0 % | below 0.001 % | below 0.001 % | at most 5 % | E |
| Bias start-up | within 5 % after EN | 1.8 us | 2.3 us | 3.0 us | at most 10 us | E |
| Quiescent current | 0.5 mA load, code 8, trim logic present and in reset, tt only | | 159.9 uA | | at most 180 uA | E |
| Output noise | 10 Hz to 1 MHz, 5 mA | 199 uVrms | 211 uVrms | 224 uVrms | reported | E |
| Output noise density | 100 kHz, 5 mA | 199 nV/rtHz | 215 nV/rtHz | 228 nV/rtHz | reported | E |
| EN trip point | VIN 2.5 and 3.0 V | 0.577 V | 0.67 to 0.71 V | 0.779 V | 0.45 to 0.95 V | E |
| Model undershoot against the transistors | 0.5 to 5 mA in 100 ns | 4.9 % | 6.5 % | 8.1 % | at most 20 % | M against E |
| Error budget, linear sum | see below | 24.0 mV | 24.5 mV | 24.7 mV | at most 45 mV (stretch) | S and E |
| Core area | drawn ldo_core, bounding box | | 20,483 um2 | | reported | layout |

The loop gain, broken at VOUT, behaves as p2 (s + w_u) / s^2 between the dominant poles and the zero at w_u, so its phase comes close to -180 deg near 2 to 3 MHz, where |T| is still large (lowest -180.1 deg at ff_hot, 0.5 mA, see the section Trim), and rises to the margin quoted at the crossover. The sign-off tool's own table (build/signoff/ldo/spec/table.md after `make test`) has every row with its least and greatest value.

At 100 kHz the largest noise contributors are the two folding sinks of the amplifier (xea.xmsa and xea.xmsb, 20 % each of the density squared at every corner), then one PMOS mirror device (xea.xmpb, 15 to 17 %) at tt and ss_cold, or the soft-start resistor (xea.xrss, 17 %) at ff_hot. Each of the sinks and mirror devices carries about 20 uA at a gm/ID of 5 to 7, against gm1 of about 24 uS, so the amplifier's own current devices set the noise. The full ranking of each corner is in the noise bench's run folder (noise_contributors.txt).

Checks added from the design review, at every corner:

| Check | Limit | Worst | Worst at |
|---|---|---|---|
| VOUT with VIN up and EN low | within 50 mV of 0 V | 3.2 uV | ff_hot |
| Lowest VOUT from power-up to regulation | at least -0.3 V | -2.7 mV | ff_hot |
| N1 at DC | at least 0.45 V | 0.583 V | ss_cold 2.5 V 5 mA |
| Lowest N1 during the load steps | at least 0.45 V | 0.572 V | ss_cold |
| Output-branch sink, VDS less VDSAT | at least 0 V | 53 mV | ss_cold 2.5 V 5 mA |
| Output-branch cascode, VDS less VDSAT | at least 0 V | 205 mV | ss_cold 2.5 V 5 mA |
| Follower drain current | at least 1 uA | 15.7 uA | ss_cold 3.0 V 0.5 mA |
| Sense current over the load (reported) | none | 1.97 to 2.19 % | tt, 20 samples |
| Pass gate against VIN at 1 MHz (reported) | none | 0.07 to 0.12 dB | every corner |

The device figures come from benches/operating.py, which finds each device of the extracted netlist by its model and terminal nets.

## Trim

A four-bit trim moves the output in steps of about 0.5 % so that the chip can take out the untrimmed error together with the reference's own error. The divider is a top resistor, a string of 16 equal rppd segments and a bottom resistor. Code c connects tap c to FB through a tree of NMOS switches, one level for each select line, so VOUT = VREF x R_total / R_below(c). The bottom resistor is built from two units of the top resistor and eight segment units, so code 8 keeps the ratio of 2/3 exactly and every row of the specification is measured there. The divider, the receivers and the switches are schematic. The design note on the trim switches (doc/notes/trim_switches.md) gives their sizes.

ldo_trim (rtl/ldo_trim.sv) holds the code. After RSTN is low the code is 8. TRIM passes a two-flop synchroniser, and the target, TRIM xor 1000, is taken only when two successive samples agree, so a register bank at zero asks for code 8 and a word caught while it changes never becomes a target. While the target differs from the code, the code moves one step toward it on each rising CLK edge. The logic drives four select lines, SEL = gray(code) xor 1100, straight from its registers, so all lines low is code 8 and each step moves exactly one line. A TRIM change is first stepped at the fifth rising CLK edge after it. The logic is synthesised into the kit's standard cells by the stock OpenROAD flow's own synthesis (`make logic`), and the whole-circuit runs simulate that gate netlist on the kit's standard-cell SPICE netlists.

| Register | Width | Reset | Function |
|---|---|---|---|
| sync_first, sync_second | 4 | 0 | synchroniser of TRIM |
| sample | 4 | 0 | the previous synchronised sample |
| request | 4 | 0 | the last sample that two successive samples agreed on |
| sel | 4 | 0 (code 8) | the applied code in Gray code xor 1100, driven onto SEL0 to SEL3 |

### Code table

VOUT at each code at 0.5 mA, from the trim search on the extracted core (bench trim_search, nominal run at each corner, in the clean-clone CI run of commit f86ed71). TRIM is the word that asks for the code.

| Code | TRIM3..0 | SEL3..0 | VOUT at tt | ss_cold | ff_hot | Step at tt |
|---|---|---|---|---|---|---|
| 0 | 1000 | 1100 | 1.7303 V | 1.7300 V | 1.7305 V |  |
| 1 | 1001 | 1101 | 1.7387 V | 1.7383 V | 1.7388 V | 8.36 mV |
| 2 | 1010 | 1111 | 1.7471 V | 1.7467 V | 1.7473 V | 8.44 mV |
| 3 | 1011 | 1110 | 1.7556 V | 1.7552 V | 1.7558 V | 8.53 mV |
| 4 | 1100 | 1010 | 1.7642 V | 1.7638 V | 1.7645 V | 8.61 mV |
| 5 | 1101 | 1011 | 1.7729 V | 1.7725 V | 1.7732 V | 8.69 mV |
| 6 | 1110 | 1001 | 1.7817 V | 1.7813 V | 1.7820 V | 8.79 mV |
| 7 | 1111 | 1000 | 1.7906 V | 1.7901 V | 1.7909 V | 8.86 mV |
| 8 | 0000 | 0000 | 1.7995 V | 1.7990 V | 1.7998 V | 8.96 mV |
| 9 | 0001 | 0001 | 1.8086 V | 1.8081 V | 1.8089 V | 9.05 mV |
| 10 | 0010 | 0011 | 1.8177 V | 1.8172 V | 1.8181 V | 9.13 mV |
| 11 | 0011 | 0010 | 1.8270 V | 1.8264 V | 1.8273 V | 9.24 mV |
| 12 | 0100 | 0110 | 1.8363 V | 1.8357 V | 1.8367 V | 9.32 mV |
| 13 | 0101 | 0111 | 1.8457 V | 1.8451 V | 1.8461 V | 9.42 mV |
| 14 | 0110 | 0101 | 1.8552 V | 1.8546 V | 1.8556 V | 9.52 mV |
| 15 | 0111 | 0100 | 1.8648 V | 1.8642 V | 1.8653 V | 9.62 mV |

### Trimming the output

The chip measures VOUT at code 8 with its ADC, computes n = round((1.8 V - VOUT) / 9 mV), limits it to -8 to +7, and writes n as a two's-complement word into the register that drives TRIM. The logic then steps the output one code a CLK period to its target, so the column ADC can keep converting while it moves. The steps differ by a few percent across the range (0.46 to 0.53 % of VOUT), so a second reading after the write and a correction of one code reach the best code. The trim search finds the best code within 5 mV of 1.8 V at every corner, over 20 mismatch samples a corner, and with the reference 2 % off at tt.

### Trim rows

| Row | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Trim step | each code c to c + 1, nominal | 0.464 % | 0.465 to 0.534 % | 0.536 % | 0.25 to 0.75 % of VOUT | E, S |
| Trim step with mismatch | 20 samples a corner | 0.452 % | | 0.545 % | 0.25 to 0.75 % | E, S |
| Code 15 above code 8 | nominal and 20 samples a corner | 3.620 % | 3.628 % | 3.668 % | at least 3.3 % | E, S |
| Code 0 below code 8 | nominal and 20 samples a corner | 3.833 % | 3.848 % | 3.891 % | at least 3.5 % | E, S |
| Best code against 1.8 V | nominal | 0.16 mV | 0.47 mV | 0.96 mV | within 5 mV | E, S |
| Best code against 1.8 V with mismatch | 20 samples a corner | 0.24 mV | | 4.57 mV | within 5 mV | E, S |
| Best code against 1.8 V, reference 2 % off | VREF 1.176 and 1.224 V, tt | | 0.47 to 0.48 mV (codes 12 and 4) | | within 5 mV | E, S |
| Phase margin at the end codes | codes 0 and 15, 0.5 / 5 mA | 55.0 deg | 65.4 to 68.0 / 55.5 to 55.7 deg | 68.0 deg | at least 45 deg | E, S |
| Lowest phase below the crossover | codes 0, 8 and 15, 0.5 mA (reported) | -180.2 deg | -176.3 to -175.8 deg | | | E, S |
| Select receiver trip point | VIN 2.5 and 3.0 V | 0.657 V | 0.741 to 0.781 V | 0.844 V | 0.45 to 0.95 V | E, S |
| Supply current of four high select lines | code 2 against code 8, VIN 2.5 and 3.0 V (reported) | 4.2 uA | 4.6 to 8.1 uA | 8.8 uA | | E, S |
| Trim transient, lines high after reset | TRIM at zero | 0 | 0 | 0 | 0 | E, S, L |
| Trim transient, steps | write of 4 codes up, then 8 down, 1 MHz | 8.67 mV | 8.69 to 9.33 mV | 9.35 mV | 4.5 to 13.5 mV, one a period | E, S, L |
| Trim transient, periods that moved | the two writes | 4 and 8 | 4 and 8 | 4 and 8 | 4 and 8 | E, S, L |
| Trim transient, output beyond the plateaus | the two writes | 3.8 mV | 5.0 mV | 6.8 mV | at most 15 mV | E, S, L |
| Logic bench on the model | failures, unknown outputs after reset | | 0 and 0 | | 0 and 0 | M, RTL |
| Flow, router DRC, KLayout DRC (density aside), antenna nets and pins | ldo_trim | | 0, 0, 0, 0 | | 0 | flow |
| Flow, setup slack at 2 MHz | slow / fast Liberty, 5 % derate | | 398.8 / 399.4 ns | | at least 0 | flow |
| Flow, hold slack | slow / fast Liberty, 5 % derate | | 0.313 / 0.100 ns | | at least 0 | flow |

E is the extracted core, S the schematic divider, tap selector and top level, L the trim logic as the kit's standard cells from their SPICE netlists (no layout), M the Verilog-A model, RTL the logic in Icarus, and flow the stock OpenROAD flow's own checks and an OpenSTA report on its final database with extracted parasitics. The logic bench drives the RTL through d_cosim against the model with a register bank at zero, writes up and down, a walk through all 16 codes up and down (so every select line toggles), TRIM bits that change 2 ns either side of a clock edge, and reset asserted mid-walk. It counts a failure for a code other than the reference model's, a step that moves more than one line, a VOUT step the wrong way or outside 0.25 to 0.75 %, and a move toward a word that was never held for two samples.

The tap switches add capacitance at FB and along the divider, which deepens the phase dip below the crossover at 0.5 mA. At ff_hot it now reaches -180.2 deg while the loop gain is still well above 1, so the loop is conditionally stable there, with its margin at the crossover unchanged. The same lag raises the margin at 0.5 mA by about 7 deg and the undershoot by about 5 mV against the signed-off untrimmed regulator.

## Error budget

The budget bench (benches/budget.py) takes each term at the corner that the run sets. The amplifier's offset comes from one fixed-seed mismatch run of 40 schematic copies of the amplifier with its bias, each with N1 held at the regulator's own N1 level and FB servoed to zero output current. The divider term comes from 40 mismatch copies of the divider. Line and load regulation come from operating points of the whole regulator with the extracted core. The offset is referred to the output by 1/beta, and each mismatch term is 3 sigma.

| Term | tt | ss_cold | ff_hot | Plan's allocation |
|---|---|---|---|---|
| Amplifier offset, input sigma | 4.94 mV | 4.91 mV | 4.86 mV | 4 mV |
| Amplifier offset at the output, 3 sigma | 22.2 mV | 22.1 mV | 21.9 mV | 20 mV |
| Divider ratio at code 8, sigma | 0.030 % | 0.030 % | 0.030 % | 0.05 % |
| Divider at the output, 3 sigma | 1.6 mV | 1.6 mV | 1.6 mV | 5 mV |
| Load regulation, 0.5 to 5 mA | 0.49 mV | 0.72 mV | 0.42 mV | 8 mV |
| Line regulation, 2.5 to 3.0 V | 0.14 mV | 0.28 mV | 0.08 mV | 4 mV |
| Linear sum (the row error_budget) | 24.5 mV | 24.7 mV | 24.0 mV | at most 45 mV |
| Root-sum-square of the same terms | 22.3 mV | 22.2 mV | 21.9 mV | |
| Systematic error at 0.5 mA, reported beside | 0.47 mV | 0.96 mV | 0.17 mV | part of 8 mV |

The reference error is excluded, as the specification states. The offset term is above its allocation by about 2 mV, and the other terms are well inside theirs, so the sum keeps 20 mV of margin. The amplifier is unchanged, but its offset term moved from 22.9 to 23.6 mV to the figures above. The divider's copies in the same deck now hold 27 resistors each instead of 5, so the fixed seed falls on other draws, and the 40-copy sigma is good to only about 11 %. The whole regulator's own mismatch run (20 samples a corner, the row vout_mismatch) shows an output sigma of 8.1 to 8.5 mV, which agrees with 1.5 times the amplifier-alone figure. The folding sinks dominate it, as they dominate the noise.

## Behavioural model

model/armfast_ldo.va is a continuous-time Verilog-A model of the regulator without its trim logic, with the ports of ldo_regulator (VIN, VSS, VOUT, VREF, EN and SEL0 to SEL3), compiled by OpenVAF (`make model` writes build/model/armfast_ldo.osdi). It has no cross, timer, transition, idtmod or absdelay. Its equations follow the circuit:

- The pair's differential current is i_limit tanh(gm1 (V(FB) - V(VREFS) - offset) / i_limit). Half of it reaches N1 through the PMOS mirror pole, and all of it through the folding-node pole. N1 has r_out1 to its rest level, c_n1 to ground and c_n1_vin to VIN.
- The Cc current from VOUT enters the cascode source (g_sb, c_sb), and gm_c V(sb) reaches N1.
- The buffer drives the gate with g_ob (V(gate) - A V(N1) - level), where g_ob, the follower gain A, the level and the pull-up limit i_up are fitted at 0.5 and 5 mA and follow the pass current in between. A rising gate gets at most i_up, which includes the sense current.
- The pass device is a power law I = I_light ((VSG - v0) / (VSG_light - v0))^a, so its gm follows the load; its output conductance lambda I and its gate charge (a fast capacitance that follows the load, plus a slow branch behind a resistor, and c_gd to VOUT) are fitted at both loads.
- The divider, its lag at FB (c_fb), the output capacitor, the soft-start time constant on VREF, the EN threshold, the quiescent current and the sense current drawn from VIN are parameters.
- Each trim select line is read through a smooth threshold at sel_trip (0.6 V), and the Gray code is decoded with a continuous XOR. Code c moves (c - 8) segments of r_segment (1.2 kOhm) from below FB to above it, so r_top and r_bottom are the two sides at code 8, and all lines low give the untrimmed model exactly.

The model bench (benches/model.py) makes the parameters at each corner. It simulates the amplifier, the buffer with the pass array at both loads, the divider and the output capacitor as schematic blocks, reads the wire capacitance of n1 and gate from the extracted netlist, and takes the offset and the quiescent current from the settled output and supply current of the transistor run. It then runs the same load step on the transistors and on the model, and prints both undershoots and their difference as a magnitude. At tt the fit gives gm1 = 23.5 uS, Cc = 0.40 pF, a mirror pole at 15.7 MHz, an output resistance of the buffer of 728 Ohm at 0.5 mA and 413 Ohm at 5 mA, and a pass exponent of 2.51. How the fit reached its present form is in doc/notes/model_fit.md.

| Corner | Transistors | Model | Difference |
|---|---|---|---|
| tt | 67.1 mV | 71.4 mV | 6.4 % |
| ss_cold | 69.0 mV | 72.6 mV | 5.1 % |
| ff_hot | 66.9 mV | 72.4 mV | 8.2 % |

On the schematic core at tt (`signoff sim signoff/ldo.toml model --corner tt --schematic`) the model gave 64.2 mV against 68.3 mV, a difference of 6.1 %. The overshoot of the falling edge is printed beside and agrees within 10 % (65.4 against 70.3 mV at tt).

For a chip-level simulation, load the compiled model in ngspice with `osdi 'build/model/armfast_ldo.osdi'` in .spiceinit and instantiate it as an N device with the ports of ldo_regulator, here with the four select lines tied to VSS for code 8 (the logic's own model is its RTL, which ngspice can run through d_cosim as the logic bench does):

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

![Trim transient with the logic at transistor level](figures/trim.png)

![The drawn core](figures/ldo_core.png)

The first seven are drawn by doc/plots.py from the run folders of `signoff run signoff/ldo.toml` in the clean-clone CI run of commit a4b13f4 (`make plots`), and the core by layout/plot.py from its GDS (`make figure`).

## Bench run times

The table gives, for each bench, its runs in one `signoff run signoff/ldo.toml` over the three corners with every mismatch sample and `at` point, their summed run time and the longest single run, from the run folders of the clean-clone CI run of commit a4b13f4 on this 8-core machine. In that run the trim search held each code 0.7 us, and seven of its mismatch runs failed their settling check at code 0, which now gets 2 us and the other codes 0.8 us, so its time has since grown by about a tenth. Every run uses one ngspice thread and the sign-off runs them side by side.

| Bench | Runs | Summed time | Longest run |
|---|---|---|---|
| regulate | 3 | 429 s | 147 s |
| accuracy | 252 | 563 s | 4 s |
| operating | 58 | 179 s | 5 s |
| load_step | 3 | 166 s | 63 s |
| loop | 24 | 117 s | 9 s |
| psrr | 3 | 9 s | 3 s |
| startup | 66 | 3,657 s | 86 s |
| bias_startup | 13 | 435 s | 42 s |
| quiescent | 1 | 30 s | 30 s |
| noise | 3 | 23 s | 10 s |
| en_trip | 6 | 48 s | 14 s |
| sel_trip | 6 | 44 s | 9 s |
| model | 3 | 159 s | 59 s |
| budget | 3 | 306 s | 111 s |
| trim_search | 65 | 1,428 s | 34 s |
| trim | 3 | 1,646 s | 578 s |
| logic | 1 | 4 s | 4 s |
| flow | 1 | 124 s | 124 s |
| all | 514 | 9,367 s | |

The spec check of ldo.toml took 1,530 s in that run. The start-up rows of the specification (66 transients) take 39 % of the time, the trim transients and the trim search another 33 %, and the trim transient is the longest single run.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project and must turn a passing row into a failing one.

| Fault | Slip | Caught by | Figure moved for the model |
|---|---|---|---|
| sense_drains_on_vout (ldo_core.toml) | sense fingers' drains strapped to the VOUT bars in the layout | LVS | |
| cout_unit_length | every output capacitor unit 6.45 um long instead of 64.5 um | phase margin, -11.4 deg at ff_hot and 5 mA | c_out_pf |
| divider_unit_length | every long divider unit 42.94 um long instead of 429.4 um | quiescent current, 184.3 uA | r_top, r_bottom and iq_ua |
| request_without_agreement (logic) | the request register takes every synchronised sample, without the two-sample agreement | logic bench, 75 failures | |

## Not run

- No mismatch run of the loop, the load step or the model, since no row asks for one.
- The extraction has no wire resistance and no well junctions. The drop in the pass array's wiring is computed from the GDS instead (doc/layout.md).
- The model is compared with the transistors on the load step only, at code 8.
- Noise is an integral of .noise with the devices as ngspice models them; no measured data stands behind it.
- The divider, the tap selector with its receivers, and the output capacitor are not drawn, so their figures are schematic with the kit's models. The trim logic's own GDS comes from the flow and is not placed in the macro; its cells are simulated from the kit's SPICE netlists without layout, and the flow's LVS is not run (it fails as installed).
- The trim logic runs at transistor level in the trim transient and the quiescent bench only. The other benches drive the select lines low through 1 kOhm, as the logic in reset does, because the logic's 82 cells make a transient about 4.5 times longer (a start-up run took 35 s alone and 160 s with the cells present), and the regulate bench took 849 s with them against about 95 s without.
- The trim search runs at 0.5 mA and the corner's VIN only. The trim transient runs at 0.5 mA and 1 MHz only.
- The second 1.2 V output is not built (signoff/pending).
