# armfast-ldo datasheet

armfast-ldo is a capless 1.8 V low-dropout regulator for the column ADC bank of an image sensor on IHP SG13G2. A PMOS-input folded-cascode error amplifier with current-buffer compensation drives a 100-finger PMOS pass array through a dynamically biased shunt-feedback buffer, and the output carries 100 pF of on-chip cap_cmim. Two sense fingers of the pass array feed 1/50 of the load current into the buffer, so its output resistance at the pass gate falls as the load rises. No external capacitor is needed. A four-bit trim moves the output in steps of about 0.5 % about its untrimmed value at code 8, the reset code, at which every row of the specification is measured. A second output, VOUT2, gives 1.2 V for 0.2 to 2 mA into 50 pF from a second channel with its own enable, EN2, sharing the bias and VREF (section Second output).

The figures of the section Electrical characteristics come from `signoff run signoff/ldo.toml --only spec` of commit 832f76c on this 8-CPU machine (2026-12-25, 15:35; the same circuit and benches as the commit that carries this page), at the corners below, with 20 mismatch samples for the output and 10 for start-up at every corner, 10 for the bias at tt, and 10 for VOUT2 and its start-up at every corner, all with fixed seeds; a figure marked 0351e4e, and every other section that names that commit, comes from the clean-clone CI run of commit 0351e4e, before the holds that let the operating point converge without rshunt and before every VOUT bench ran the whole analog (the design note "CI time" compares the rows of both runs). In that run ldo_core and ldo_channel2 are the extracted layouts (Magic's wiring capacitance, no wire resistance), while the divider, the tap selector, the output capacitors and the top levels are schematic, and the trim logic is the kit's standard cells from their SPICE netlists. A figure that comes from the Verilog-A model or from a schematic block run says so. The drawn core is described in the layout note (doc/layout.md).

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
| EN2 | input | 1.2 V logic | high enables the second output; received on VIN |
| VOUT2 | output | 1.2 V | 0.2 to 2 mA, with 50 pF on chip |

The VOUT port of the drawn core is a Metal4 rail along the bottom of the pass array. The chip must join it at both ends or along its length: joined at one end only, the rail's last few um carry the whole load at 2.5 mA/um, above the kit's 2 mA/um (doc/layout.md, section Wiring resistance). The select lines of the trim are received on VIN as EN is, so with VDDL off or the lines at 0 V the code is 8.

With EN and EN2 low both pass gates are held at VIN, the bias is off and the regulator draws leakage only. The bias runs while either enable is high, and each channel takes its bias through a leg that its own enable switches. After EN rises the bias current is within 5 % of its final value in 0.17 us at tt and 0.24 us at worst (bench bias_startup, on ldo_regulator without the second channel's 4 pF on VBN), the amplifier waits about 2 us more for its own bias to settle, and the output then follows a 1.6 us soft-start ramp of the reference, which draws at most 0.87 uA from VREF.

## Operating conditions

| Quantity | Range |
|---|---|
| VIN | 2.5 to 3.0 V |
| Temperature | -20 to 85 C |
| Load current | 0.5 to 5 mA, edges of 100 ns or slower |
| Load capacitance | none needed beyond the on-chip 100 pF |
| VREF | 1.2 V from a source of up to 10 kOhm |
| EN and EN2 high level | 1.08 to 1.32 V |
| VOUT2 load current | 0.2 to 2 mA, edges of 100 ns or slower |
| VDDL | 1.08 to 1.32 V |
| CLK | 0.5 to 2 MHz |

The load must stay at 0.5 mA or above. Below it the loop's margin falls away: on the extracted core at the three corners (loop bench, stretch row phase_margin_light_load of `signoff run signoff/ldo.toml`) the phase margin is 27.9 to 34.6 deg at 0.05 mA and 8.9 to 10.4 deg at zero load. VOUT2 must carry 0.2 mA or more for the same reason: its margin is 29.9 to 37.4 deg at 0.02 mA and 13.2 to 14.6 deg at zero load (stretch row vout2_phase_margin_light_load). Both rows are printed so that a later change can aim at them.

The benches run at three corners. The crossings of the ranges (fast and hot at 2.5 V, slow and cold at 3.0 V, fast and cold at 2.5 V with bcs passives, and the passives against the transistors) were run outside CI before the second output and are recorded in doc/crossings.md.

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
| Output voltage with mismatch | as above, 20 samples a corner | 1.7777 V | 1.7777 to 1.8173 V | 1.8173 V | 1.755 to 1.845 V | E |
| Output voltage in the regulate run | enable, start-up, 0.5 and 5 mA | 1.7980 V | 1.7990 to 1.7995 V | 1.7998 V | 1.755 to 1.845 V | E |
| Undershoot | 0.5 to 5 mA in 100 ns | 57.6 mV | 57.6 mV | 58.7 mV | at most 150 mV (stretch 80) | E |
| Overshoot | 5 to 0.5 mA in 100 ns | 59.8 mV | 64.3 mV | 69.5 mV | at most 150 mV | E |
| Settling to 18 mV | after each edge | 0.11 us | 0.11 to 0.13 us | 0.14 us | at most 2 us | E |
| Phase margin | 0.5 / 5 mA | 51.5 deg | 54.0 / 52.1 deg | 54.0 deg | at least 45 deg | E |
| Unity-gain frequency of the loop | 0.5 / 5 mA | 15.7 / 42.7 MHz | 16.3 / 46.4 MHz | 16.5 / 49.1 MHz | | E, 0351e4e |
| Gain margin | 0.5 / 5 mA | 14.7 dB | 22.2 / 15.0 dB | 22.6 dB | | E, 0351e4e |
| PSRR | 10 kHz, 5 mA | 53.0 dB | 56.8 dB | 60.7 dB | at least 40 dB | E |
| PSRR | 1 MHz, 5 mA | 39.3 dB | 42.0 dB | 46.6 dB | at least 20 dB (stretch) | E |
| Start-up error | 20 us after EN, with mismatch | below 0.0001 % | 0.002 to 0.003 % | 0.14 % | at most 1 % | E |
| Start-up overshoot | with mismatch | 0 % | below 0.001 % | below 0.001 % | at most 5 % | E |
| Bias start-up | within 5 % after EN | 0.68 us | 0.83 to 0.89 us | 1.33 us | at most 10 us | E |
| Quiescent current | 0.5 mA load, code 8, trim logic present and in reset, second channel present with EN2 low, tt only | | 167.1 uA | | at most 180 uA | E |
| Output noise | 10 Hz to 1 MHz, 5 mA | 215 uVrms | 231 uVrms | 249 uVrms | reported | E |
| Output noise density | 100 kHz, 5 mA | 245 nV/rtHz | 273 nV/rtHz | 293 nV/rtHz | reported | E, 0351e4e |
| EN trip point | VIN 2.5 and 3.0 V | 0.577 V | 0.67 to 0.71 V | 0.779 V | 0.45 to 0.95 V | E |
| Soft-start current from VREF | peak, after EN | 0.41 uA | 0.57 uA | 0.87 uA | at most 1 uA (own row) | E |
| Model undershoot against the transistors | 0.5 to 5 mA in 100 ns | 4.7 % | 5.9 % | 7.5 % | at most 20 % | M against E |
| Error budget, linear sum | see below | 23.1 mV | 23.3 mV | 23.4 mV | at most 45 mV (stretch) | S and E |
| Core area | drawn ldo_core, bounding box | | 20,483 um2 | | reported | layout |

The loop gain, broken at VOUT, behaves as p2 (s + w_u) / s^2 between the dominant poles and the zero at w_u, so its phase comes close to -180 deg near 2 to 3 MHz, where |T| is still large, and rises to the margin quoted at the crossover. A 0.25 pF capacitor from VOUT to FB in the divider puts a zero near the divider's own pole and holds that dip at -175 deg or above (row loop_low_phase, see the section Trim). The sign-off tool's own table (build/signoff/ldo/spec/table.md after `make test`) has every row with its least and greatest value.

At 100 kHz the largest noise contributor is now the soft-start resistor (xea.xrss, 40 to 49 % of the density squared), then the two folding sinks of the amplifier (xea.xmsa and xea.xmsb, 12 to 14 % each). The resistor grew from 400 kOhm to 2.0 MOhm so that the soft start draws under 1 uA from the shared VREF, and with 0.78 pF its noise reaches the pair's gate up to about 100 kHz; the integrated noise at tt is 231 uVrms (233 uVrms in the run of 0351e4e), against 211 uVrms in the CI run of commit f86ed71, before the resistor and the divider's feedforward capacitor changed. The row is reported only. The full ranking of each corner is in the noise bench's run folder (noise_contributors.txt).

Checks added from the design review, at every corner:

| Check | Limit | Worst | Worst at |
|---|---|---|---|
| VOUT with VIN up and EN low | within 50 mV of 0 V | 3.2 uV | ff_hot |
| Lowest VOUT from power-up to regulation | at least -0.3 V | -3.1 mV | ff_hot |
| N1 at DC | at least 0.45 V | 0.582 V | ss_cold 2.5 V 5 mA |
| Lowest N1 during the load steps | at least 0.45 V | 0.573 V | ss_cold |
| Output-branch sink, VDS less VDSAT | at least 0 V | 53 mV | ss_cold 2.5 V 5 mA |
| Output-branch cascode, VDS less VDSAT | at least 0 V | 202 mV | ss_cold 2.5 V 5 mA |
| Follower drain current | at least 1 uA | 16.2 uA | ss_cold 3.0 V 0.5 mA |
| Sense current over the load (reported) | none | 1.98 to 2.17 % | tt, 20 samples |
| Pass gate against VIN at 1 MHz (reported) | none | 0.06 to 0.11 dB | every corner |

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

From the clean-clone CI run of commit 0351e4e.

| Row | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Trim step | each code c to c + 1, nominal | 0.464 % | 0.465 to 0.534 % | 0.536 % | 0.25 to 0.75 % of VOUT | E, S |
| Trim step with mismatch | 20 samples a corner | 0.453 % | | 0.548 % | 0.25 to 0.75 % | E, S |
| Code 15 above code 8 | nominal and 20 samples a corner | 3.618 % | 3.629 % | 3.669 % | at least 3.3 % | E, S |
| Code 0 below code 8 | nominal and 20 samples a corner | 3.829 % | 3.849 % | 3.885 % | at least 3.5 % | E, S |
| Best code against 1.8 V | nominal | 0.17 mV | 0.48 mV | 0.97 mV | within 5 mV | E, S |
| Best code against 1.8 V with mismatch | 20 samples a corner | 0.05 mV | | 4.47 mV | within 5 mV | E, S |
| Best code against 1.8 V, reference 2 % off | VREF 1.176 and 1.224 V, tt | | 0.47 to 0.48 mV (codes 12 and 4) | | within 5 mV | E, S |
| Phase margin at the end codes | codes 0 and 15, 0.5 and 5 mA | 51.0 deg | 51.6 to 54.1 deg | 54.1 deg | at least 45 deg | E, S |
| Lowest phase below the crossover | codes 0, 8 and 15, 0.5 and 5 mA (own rows) | -169.5 deg | -167.4 to -151.3 deg | -142.2 deg | at least -175 deg | E, S |
| Select receiver trip point | VIN 2.5 and 3.0 V | 0.657 V | 0.741 to 0.781 V | 0.844 V | 0.45 to 0.95 V | E, S |
| Supply current of four high select lines | code 2 against code 8, VIN 2.5 and 3.0 V (reported) | 4.2 uA | 4.6 to 8.1 uA | 8.8 uA | | E, S |
| Trim transient, lines high after reset | TRIM at zero | 0 | 0 | 0 | 0 | E, S, L |
| Trim transient, steps | write of 4 codes up, then 8 down, 1 MHz | 8.67 mV | 8.69 to 9.33 mV | 9.35 mV | 4.5 to 13.5 mV, one a period | E, S, L |
| Trim transient, periods that moved | the two writes | 4 and 8 | 4 and 8 | 4 and 8 | 4 and 8 | E, S, L |
| Trim transient, output beyond the plateaus | the two writes | 0.03 mV | 0.12 mV | 0.87 mV | at most 15 mV | E, S, L |
| Logic bench on the model | failures, unknown outputs after reset | | 0 and 0 | | 0 and 0 | M, RTL |
| Flow, router DRC, KLayout DRC (density aside), antenna nets and pins | ldo_trim | | 0, 0, 0, 0 | | 0 | flow |
| Flow, setup slack at 2 MHz | slow / fast Liberty, 5 % derate | | 398.8 / 399.4 ns | | at least 0 | flow |
| Flow, hold slack | slow / fast Liberty, 5 % derate | | 0.313 / 0.100 ns | | at least 0 | flow |

E is the extracted core, S the schematic divider, tap selector and top level, L the trim logic as the kit's standard cells from their SPICE netlists (no layout), M the Verilog-A model, RTL the logic in Icarus, and flow the stock OpenROAD flow's own checks and an OpenSTA report on its final database with extracted parasitics. The logic bench drives the RTL through d_cosim against the model with a register bank at zero, writes up and down, a walk through all 16 codes up and down (so every select line toggles), TRIM bits that change 2 ns either side of a clock edge, and reset asserted mid-walk. It counts a failure for a code other than the reference model's, a step that moves more than one line, a VOUT step the wrong way or outside 0.25 to 0.75 %, and a move toward a word that was never held for two samples.

The divider's 80 kOhm source resistance and the tap switches, with the capacitance at FB, lag the feedback between 1 and 5 MHz, where the loop's phase is already near -180 deg. Without the capacitor from VOUT to FB the dip reached -180.15 deg at ff_hot, 0.5 mA, while the loop gain was still about 24 dB, so the loop was only conditionally stable. With 0.25 pF the lowest phase was -171.9 deg at ff_hot, code 0, 0.5 mA, and -171.7 deg at the crossing ff_cold_lv (ff devices, bcs passives, -20 C, VIN 2.5 V), from `signoff sim signoff/ldo.toml loop` at each corner and `make crossings` before the second output; in the clean-clone CI run of commit 0351e4e it is -169.5 deg there. The capacitor costs about 4 deg of margin at the crossover and cuts the undershoot by about 15 mV. The sweep that chose it is in the design note "Phase dip below the crossover".

## Second output

VOUT2 gives 1.2 V for the column bank's second rail, 0.2 to 2 mA into 50 pF of on-chip cap_cmim. Its channel, ldo_channel2, is the first channel's error amplifier, buffer and pass array at its own sizes, with VOUT2 fed straight back to the amplifier (feedback factor 1, no divider and no trim): Cc 22 um and C_N1 12 um a side, a pull-up of 60 um in 10 fingers, 24 unit pass fingers with sense fingers of 5 um (a ratio of 1:24). The higher loop gain of unity feedback is met by a larger Cc and C_N1, which hold the crossover. It takes its bias from the shared bias through a leg that EN2 switches, runs its own ready delay and soft start, and holds its gate at VIN while EN2 is low. A 4 pF capacitor on VBN keeps the first channel's enable edges, which couple onto VBN in the core's wiring, off VOUT2, and a 2.5 uA sink is the output's only load when nothing else draws. VOUT2 equals VREF plus the channel's offset, so it carries VREF's own error and is not trimmed.

Figures from the clean-clone CI run of commit 0351e4e, with ldo_core and ldo_channel2 extracted, at the three corners; VIN comes through 1 Ohm in the load-step, start-up and cross-regulation benches. The limits are the project's own rows for the second output.

| Parameter | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| VOUT2 | VIN 2.5 and 3.0 V, 0.2 and 2 mA | 1.1988 V | 1.1992 to 1.1997 V | 1.1999 V | 1.170 to 1.230 V | E |
| VOUT2 with mismatch | as above, 10 samples a corner | 1.1903 V | 1.1906 to 1.2077 V | 1.2079 V | 1.170 to 1.230 V | E |
| Channel 2's N1 | as above | 0.523 V | 0.72 to 1.67 V | | at least 0.45 V | E |
| Undershoot | 0.2 to 2 mA in 100 ns | 59.8 mV | 60.8 mV | 63.1 mV | at most 100 mV | E |
| Overshoot | 2 to 0.2 mA in 100 ns | 64.5 mV | 69.6 mV | 75.8 mV | at most 100 mV | E |
| Settling to 12 mV | after each edge | 0.12 us | 0.13 to 0.15 us | 0.16 us | at most 2 us | E |
| Phase margin | 0.2 / 2 mA | 50.3 deg | 52.5 / 51.7 deg | 53.3 deg | at least 45 deg | E |
| Unity-gain frequency | 0.2 / 2 mA | 13.2 / 34.9 MHz | 13.8 / 37.9 MHz | 14.4 / 40.2 MHz | | E |
| Lowest phase below the crossover | 0.2 and 2 mA | -168.4 deg | -166.9 / -151.6 deg | | at least -175 deg | E |
| PSRR | 10 kHz, 2 mA | 55.0 dB | 58.6 dB | 61.7 dB | at least 40 dB | E |
| Start-up error | 20 us after EN2, VOUT at 5 mA, with mismatch | below 0.0001 % | 0.0014 to 0.0017 % | 0.063 % | at most 1 % | E |
| Start-up overshoot | with mismatch | 0.03 % | 0.09 to 0.12 % | 0.22 % | at most 5 % | E |
| Soft-start current from VREF | peak, after EN2 | 0.41 uA | 0.57 uA | 0.87 uA | at most 1 uA | E |
| Quiescent current of the channel and bias | 0.2 mA, EN low, first channel present, tt only | | 98.7 uA | | at most 100 uA | E |
| Model undershoot against the transistors | 0.2 to 2 mA in 100 ns | 1.0 % | 1.3 % | 2.5 % | at most 20 % | M against E |
| Phase margin below the specified load (stretch) | 0.02 mA / zero load | 29.9 / 13.2 deg | 34.0 / 13.8 deg | 37.4 / 14.6 deg | at least 45 deg | E |

With both channels on, the first channel's own supply current at 0.5 mA and the second's at 2 mA add up; the channel's share of the supply current, with EN high and VOUT at 5 mA, is 88.5 uA at 0.2 mA and 163.8 uA at 2 mA at tt (bench out2_startup in the same run). The rise of 75 uA is the sense current, 1/24 of the extra 1.8 mA.

### Cross-regulation

With VIN fed through 1 Ohm, every corner:

| Disturbance | Output watched | Worst move | Limit |
|---|---|---|---|
| VOUT stepped 0.5 to 5 mA and back in 100 ns | VOUT2 at 0.2 mA | 0.23 mV | at most 10 mV |
| VOUT2 stepped 0.2 to 2 mA and back in 100 ns | VOUT at 0.5 mA | 0.09 mV | at most 10 mV |
| EN2 rising and falling | VOUT at 5 mA, VOUT2 at 0.2 and 2 mA | 5.0 mV | at most 10 mV |
| EN falling and rising | VOUT2 at 2 mA | 6.9 mV | at most 10 mV |

The two channels share VIN, VSS, VREF and the bias. A load step moves the other output only through the 1 Ohm and the shared rails. The enable edges move it mainly through VBN, which the first channel's enable lines couple onto in the drawn core, and through VREF, which each soft start now charges through 2.0 MOhm. The design note "Second output: failures and fixes" gives the failures met on the way.

## Error budget

The budget bench (benches/budget.py) takes each term at the corner that the run sets. The amplifier's offset comes from one fixed-seed mismatch run of 40 schematic copies of the amplifier with its bias, each with N1 held at the regulator's own N1 level and FB servoed to zero output current. The divider term comes from 40 mismatch copies of the divider. Line and load regulation come from operating points of the whole regulator with the extracted core. The offset is referred to the output by 1/beta, and each mismatch term is 3 sigma.

| Term | tt | ss_cold | ff_hot | Plan's allocation |
|---|---|---|---|---|
| Amplifier offset, input sigma | 4.14 mV | 4.07 mV | 4.17 mV | 4 mV |
| Amplifier offset at the output, 3 sigma | 18.7 mV | 18.3 mV | 18.8 mV | 20 mV |
| Divider ratio at code 8, sigma | 0.034 % | 0.034 % | 0.034 % | 0.05 % |
| Divider at the output, 3 sigma | 1.8 mV | 1.8 mV | 1.8 mV | 5 mV |
| Load regulation, 0.5 to 5 mA | 0.49 mV | 0.72 mV | 0.41 mV | 8 mV |
| Line regulation, 2.5 to 3.0 V | 0.15 mV | 0.30 mV | 0.09 mV | 4 mV |
| Linear sum (the row error_budget) | 21.1 mV | 21.1 mV | 21.1 mV | at most 45 mV |
| Root-sum-square of the same terms | 18.7 mV | 18.4 mV | 18.9 mV | |
| Systematic error at 0.5 mA, reported beside | 0.50 mV | 0.99 mV | 0.19 mV | part of 8 mV |

From the clean-clone CI run of commit 0351e4e, with the extracted core. In an earlier clean-clone CI run of the second output the bench stopped at every corner: the 20th copy's enable net, ena20, was also copy 0's ena2 net, so copy 20 was held disabled and its servo did not settle. The copies now name the second channel's enables ena2_0 and so on.

The reference error is excluded, as the specification states. Every term is inside its allocation, and the sum keeps 24 mV of margin. The offset term fell from 22.2 mV in the CI run of commit f86ed71 to 18.7 mV at tt: each copy's amplifier now holds its own switched bias leg and the copies hold the second channel's enable receiver, so the fixed seed falls on other draws, and the 40-copy sigma is good to only about 11 %. The whole regulator's own mismatch run (20 samples a corner, the row vout_mismatch, in the same run) shows an output sigma of 7.7 to 7.9 mV, above 1.5 times the amplifier-alone figure (6.2 mV), so the 40-copy offset term may read low by about a fifth; with the whole regulator's sigma the sum would be about 26 mV, still inside 45 mV. The folding sinks dominate it, as they dominate the amplifier's share of the noise.

## Behavioural model

model/armfast_ldo.va is a continuous-time Verilog-A model of both outputs without the trim logic, with the ports of ldo_dual (VIN, VSS, VOUT, VREF, EN, SEL0 to SEL3, EN2 and VOUT2), compiled by OpenVAF (`make model` writes build/model/armfast_ldo.osdi). It has no cross, timer, transition, idtmod or absdelay. Its equations follow the circuit:

- The pair's differential current is i_limit tanh(gm1 (V(FB) - V(VREFS) - offset) / i_limit). Half of it reaches N1 through the PMOS mirror pole, and all of it through the folding-node pole. N1 has r_out1 to its rest level, c_n1 to ground and c_n1_vin to VIN.
- The Cc current from VOUT enters the cascode source (g_sb, c_sb), and gm_c V(sb) reaches N1.
- The buffer drives the gate with g_ob (V(gate) - A V(N1) - level), where g_ob, the follower gain A, the level and the pull-up limit i_up are fitted at 0.5 and 5 mA and follow the pass current in between. A rising gate gets at most i_up, which includes the sense current.
- The pass device is a power law I = I_light ((VSG - v0) / (VSG_light - v0))^a, so its gm follows the load; its output conductance lambda I and its gate charge (a fast capacitance that follows the load, plus a slow branch behind a resistor, and c_gd to VOUT) are fitted at both loads.
- The divider, its lag at FB (c_fb), the output capacitor, the soft-start time constant on VREF, the EN threshold, the quiescent current and the sense current drawn from VIN are parameters.
- The second output expands the same equations (one macro for both channels) with its own parameters, suffixed _2, with FB at VOUT2 and no divider; the pair's input capacitance joins its output capacitor, and the 2.5 uA sink on VOUT2 fades out below about 50 mV.
- Each trim select line is read through a smooth threshold at sel_trip (0.6 V), and the Gray code is decoded with a continuous XOR. Code c moves (c - 8) segments of r_segment (1.2 kOhm) from below FB to above it, so r_top and r_bottom are the two sides at code 8, and all lines low give the untrimmed model exactly.

The model bench (benches/model.py) makes the parameters at each corner. It simulates the amplifier, the buffer with the pass array at both loads, the divider and the output capacitor as schematic blocks, reads the wire capacitance of n1 and gate from the extracted netlist, and takes the offset and the quiescent current from the settled output and supply current of the transistor run. It fits the second channel the same way from its own block runs at 0.2 and 2 mA, with channel 2's instance sizes read from the schematics, and its offset and supply current from a whole-circuit run of ldo_dual with both extracted channels. It then runs the same load steps on the transistors and on the model, 0.5 to 5 mA on VOUT and 0.2 to 2 mA on VOUT2, and prints both undershoots of each output and their difference as a magnitude. At tt the fit gives gm1 = 23.5 uS, Cc = 0.40 pF, a mirror pole at 13.7 MHz, an output resistance of the buffer of 728 Ohm at 0.5 mA and 413 Ohm at 5 mA, and a pass exponent of 2.51; for channel 2, Cc = 0.73 pF, 1,525 Ohm at 0.2 mA and 597 Ohm at 2 mA, and a pass exponent of 2.36. How the fit reached its present form is in doc/notes/model_fit.md.

| Corner | VOUT: transistors | model | difference | VOUT2: transistors | model | difference |
|---|---|---|---|---|---|---|
| tt | 57.1 mV | 60.5 mV | 5.9 % | 60.7 mV | 61.5 mV | 1.3 % |
| ss_cold | 58.2 mV | 61.0 mV | 4.7 % | 63.0 mV | 64.6 mV | 2.5 % |
| ff_hot | 57.5 mV | 61.8 mV | 7.5 % | 59.7 mV | 60.4 mV | 1.0 % |

From the clean-clone CI run of commit 0351e4e, extracted channels. The overshoot of the falling edge is printed beside and agrees within 7 % on both outputs (63.8 against 67.8 mV on VOUT and 69.6 against 71.4 mV on VOUT2 at tt).

For a chip-level simulation, load the compiled model in ngspice with `osdi 'build/model/armfast_ldo.osdi'` in .spiceinit and instantiate it as an N device with the ports of ldo_dual, here with the four select lines tied to VSS for code 8 (the logic's own model is its RTL, which ngspice can run through d_cosim as the logic bench does):

```
.include armfast_ldo.card
NLDO vin 0 vout vref en 0 0 0 0 en2 vout2 armfast_ldo_fit
```

armfast_ldo.card is the .model line that the model bench writes into its run folder for each corner (build/signoff/ldo/spec/model/CORNER/). The model is fitted for the load step, the settled output and the supply current between 0.5 and 5 mA at the corner's own VIN. It is not fitted for PSRR, line transients, noise, mismatch, start-up from VIN, cross-regulation (the model's channels share no bias, VIN impedance or VREF loading), or loads outside 0.5 to 5 mA and 0.2 to 2 mA, and gives the enable and soft start only in outline.

## Figures

![Load steps at the three corners](figures/load_step.png)

![Model against transistors for the rising load step](figures/model.png)

![Loop gain at both loads and three corners](figures/loop.png)

![PSRR at 5 mA](figures/psrr.png)

![Start-up at 5 mA](figures/startup.png)

![Output noise density at 5 mA](figures/noise.png)

![Trim transient with the logic at transistor level](figures/trim.png)

![The drawn core](figures/ldo_core.png)

![The drawn second channel](figures/ldo_channel2.png)

The first six are drawn by doc/plots.py from the run folders of `signoff run signoff/ldo.toml` in the clean-clone CI run of commit 0351e4e (`make plots`), and the core and channel 2 by layout/plot.py from their GDS (`make figure`).

## Bench run times

The two tables give, for each bench, its runs in one `signoff run signoff/ldo.toml --only spec` over the three corners with every mismatch sample and `at` point, their summed run time and the longest single run, written by doc/run_times.py from the run folders (each run's time is the span of its folder's file times). Both ran on this 8-CPU machine on 2026-12-25, one after the other with nothing else running, each with the sign-off's default of eight runs side by side: commit 832f76c from 15:35, and commit 538a3cf, in a worktree with its own build/venv, GDS and gate netlist, from 16:11. Every run uses one ngspice thread, and the model bench runs up to three decks at once inside its one slot.

Commit 538a3cf (spec check 1,804 s):

| Bench | Runs | Summed time | Longest run |
|---|---|---|---|
| regulate | 3 | 428 s | 143 s |
| accuracy | 252 | 613 s | 4 s |
| load_step | 3 | 139 s | 49 s |
| loop | 24 | 86 s | 5 s |
| psrr | 3 | 7 s | 2 s |
| startup | 66 | 3,905 s | 81 s |
| bias_startup | 13 | 473 s | 47 s |
| quiescent | 1 | 48 s | 48 s |
| operating | 58 | 131 s | 4 s |
| noise | 3 | 26 s | 9 s |
| en_trip | 6 | 60 s | 12 s |
| model | 3 | 271 s | 94 s |
| budget | 3 | 512 s | 197 s |
| sel_trip | 6 | 33 s | 9 s |
| trim_search | 65 | 1,281 s | 26 s |
| trim | 3 | 2,333 s | 802 s |
| flow | 1 | 130 s | 130 s |
| logic | 1 | 2 s | 2 s |
| out2_accuracy | 132 | 531 s | 7 s |
| out2_loop | 12 | 68 s | 7 s |
| out2_psrr | 3 | 10 s | 3 s |
| quiescent2 | 1 | 44 s | 44 s |
| out2_startup | 36 | 1,858 s | 66 s |
| cross_load | 3 | 364 s | 128 s |
| cross_enable | 3 | 173 s | 60 s |
| all | 704 | 13,526 s | |

Commit 832f76c (spec check 2,017 s):

| Bench | Runs | Summed time | Longest run |
|---|---|---|---|
| trim | 3 | 2,208 s | 762 s |
| budget | 3 | 497 s | 180 s |
| model | 3 | 381 s | 141 s |
| cross_load | 3 | 465 s | 195 s |
| load_step | 3 | 262 s | 109 s |
| flow | 1 | 132 s | 132 s |
| regulate | 3 | 88 s | 31 s |
| startup | 66 | 4,961 s | 90 s |
| out2_startup | 36 | 891 s | 37 s |
| trim_search | 65 | 1,428 s | 29 s |
| bias_startup | 13 | 376 s | 41 s |
| cross_enable | 3 | 74 s | 31 s |
| quiescent | 1 | 26 s | 26 s |
| quiescent2 | 1 | 17 s | 17 s |
| loop | 24 | 223 s | 14 s |
| out2_loop | 12 | 88 s | 10 s |
| noise | 3 | 71 s | 31 s |
| en_trip | 6 | 188 s | 60 s |
| sel_trip | 6 | 70 s | 23 s |
| operating | 58 | 261 s | 8 s |
| accuracy | 252 | 1,161 s | 23 s |
| out2_accuracy | 132 | 581 s | 8 s |
| psrr | 3 | 15 s | 7 s |
| out2_psrr | 3 | 12 s | 4 s |
| logic | 1 | 3 s | 3 s |
| op_states | 12 | 61 s | 8 s |
| op_supply | 3 | 125 s | 102 s |
| all | 719 | 14,666 s | |

The summed time is 1.08 times that of 538a3cf, against the half that the design review's finding SO4 asks, so ci_time stays in signoff/pending. The maximum steps of the long transients saved what their trials showed (regulate, out2_startup, cross_enable, the quiescent benches and bias_startup together from 3,024 to 1,472 s), but every VOUT bench now runs the whole analog with channel 2 present, which about doubles the short benches, the op_states and op_supply benches add 15 runs, and the start-up keeps its 5 ns step, because every larger cap stopped some runs on the power-up ramp (design note "CI time", attempt 2). In the earlier clean-clone CI run of commit 0351e4e on another machine the spec check took 3,412 s and its runs summed to 26,938 s; the same start-up deck at tt and 5 mA (with a 20 ns print step) took 21 s alone, 27 s four at a time and 114 s eight at a time there, so eight runs at once did half the work of four. On this machine four runs side by side were slower than eight on the whole check: in the clean-clone CI run of commit 239ef56 with `-j 4`, 21 of the 27 benches had started after 2,820 s, against 2,017 s for the whole check at eight (design note "CI time", attempt 3), so the Makefile leaves the number to the sign-off.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project and must turn a passing row into a failing one.

| Fault | Slip | Caught by | Figure moved for the model |
|---|---|---|---|
| sense_drains_on_vout (ldo_core.toml) | sense fingers' drains strapped to the VOUT bars in the layout | LVS | |
| cout_unit_length | every output capacitor unit 6.45 um long instead of 64.5 um | phase margin, -11.4 deg at ff_hot and 5 mA | c_out_pf |
| divider_unit_length | every long divider unit 42.94 um long instead of 429.4 um | quiescent current, 184.3 uA | r_top, r_bottom and iq_ua |
| request_without_agreement (logic) | the request register takes every synchronised sample, without the two-sample agreement | logic bench, 75 failures | |
| sense2_on_vout | channel 2's sense pin typed VOUT instead of VOUT2 where ldo_dual joins the outputs, so channel 2 regulates the 1.8 V output against VREF | row vout2, VOUT2 falls to 0 V | |

## Not run

- No mismatch run of the loop, the load step or the model, since no row asks for one.
- The extraction has no wire resistance and no well junctions. The drop in the pass array's wiring is computed from the GDS instead (doc/layout.md).
- The model is compared with the transistors on the load step only, at code 8.
- Noise is an integral of .noise with the devices as ngspice models them; no measured data stands behind it.
- The divider, the tap selector with its receivers, and the output capacitor are not drawn, so their figures are schematic with the kit's models. The trim logic's own GDS comes from the flow and is not placed in the macro; its cells are simulated from the kit's SPICE netlists without layout, and the flow's LVS is not run (it fails as installed).
- The trim logic runs at transistor level in the trim transient and the quiescent bench only. The other benches drive the select lines low through 1 kOhm, as the logic in reset does, because the logic's 82 cells make a transient about 4.5 times longer (a start-up run took 35 s alone and 160 s with the cells present), and the regulate bench took 849 s with them against about 95 s without.
- The trim search runs at 0.5 mA and the corner's VIN only. The trim transient runs at 0.5 mA and 1 MHz only.
- The VOUT benches run ldo_dual (armfast_ldo where the logic acts) with channel 2 present and EN2 low; only the cross-regulation benches and the op_states rows run VOUT with channel 2 enabled.
- No noise, line-transient or mismatch run of the load step, the loop or the model on VOUT2, since no row asks for one.
- The model's two channels share no bias, VREF loading or supply impedance, so it gives no cross-regulation.
- The crossings of the ranges (doc/crossings.md) predate the second output, the switched bias legs and the 2.0 MOhm soft start. A `make crossings` with both outputs on 2026-12-25 ran only ss_cold_hv and ff_hot_lv before it was stopped; at ss_cold_hv 2 of 10 bias start-up mismatch runs stopped on the VIN ramp and 2 of 20 runs of the operating bench fell back on their operating point, and every other gated row met (design review, SO5).
