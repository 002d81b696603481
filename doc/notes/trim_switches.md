# Trim divider and tap switches

## Design
The feedback divider is a string of rppd units from VOUT to VSS, a top resistor, 16 equal segments and a bottom resistor, with 16 taps (T0 at the top, T15 at the bottom). Code c connects tap Tc to FB, so VOUT = VREF x R_total / R_below(c) with R_below(c) = (16 - c) s + R_bot. The bottom resistor is built from two units of the top resistor and eight segment units, so R_below(8) is exactly twice R_above(8) whatever the sheet resistance, end resistance and temperature do, and code 8 keeps the ratio of the signed-off divider.

| Part | Units | Value at tt, 27 C |
|---|---|---|
| top resistor | 1 rppd, 1 um by 429.4 um | 110.4 kOhm |
| segment s | 1 rppd, 1 um by 4.4 um, 16 in the string | 1.2 kOhm |
| bottom resistor | 2 top units and 8 segment units | 230.4 kOhm |
| dummies | 2 long units, 2 segment units | at the row ends |
| total | | 360 kOhm, 5 uA at 1.8 V |

The lengths come from the kit's rppd model, which gives 257 Ohm per um of a 1 um wide unit plus about 70 Ohm of end terms at tt and 27 C. One segment is 0.5% of the output.

ldo_trim_mux receives the four select lines on VIN and routes one tap to FB through a tree of two-way selectors, one level for each line (SEL0 at the taps, SEL3 at FB).

| Block | Devices | Sizes and reason |
|---|---|---|
| receiver pull-up | 1 sg13_hv_pmos, gate on VSS | 0.3 by 10 um, the longest valid PMOS |
| receiver pull-down | 1 sg13_hv_nmos | 1 by 1 um, sets the trip point near 0.75 V |
| inverter, high side | 1 PMOS, 1 NMOS | 1 by 0.5 um and 0.5 by 0.5 um |
| inverter, low side | 1 PMOS, 1 NMOS | 1 by 0.5 um and 0.5 by 0.5 um |
| leaf switches (SEL0) | 16 sg13_hv_nmos | 0.7 by 0.45 um |
| second level (SEL1) | 8 sg13_hv_nmos | 1.0 by 0.45 um |
| third level (SEL2) | 4 sg13_hv_nmos | 1.4 by 0.45 um |
| FB level (SEL3) | 2 sg13_hv_nmos | 2.0 by 0.45 um |

The block holds 54 MOS. Each receiver's weak node drives only the first inverter, and two inverters give both sides of every selector fast edges of opposite sense. On each step one switch of a selector turns on as the other turns off, so their gate charges cancel at FB, and FB is never left floating. Four high lines draw 4.2 to 8.8 uA through their pull-ups (about 1 to 2.2 uA a line), and at code 8 every line is low and the receivers draw nothing.

The switches are NMOS only. Every tap sits near 1.2 V, where a PMOS with its well on VIN passes about 1/170 of the NMOS current at ss and -20 C (935 kOhm against 5.7 kOhm for 1 um), so a complementary gate would double the capacitance for no useful conduction. A switch selected by a high line is gated by the first inverter's output (buf), and one selected by a low line by the second inverter's output (low).

Every node of the tree hangs on a tap through an on switch, because each selector at a level conducts on one side. The junctions and gates of all 30 switches therefore load the string, at about 80 kOhm, while the path resistance from tap to FB only adds to the source resistance seen by the capacitance at FB. Each level's width goes as about 1/sqrt(number of switches), which minimises the total width for a given path resistance.

## Selection
The select lines carry SEL = gray(code) xor 1100. The leaf reached by select value v (SEL3 to SEL0) is wired to the tap of the code that produces it.

| Code | gray(code) | SEL3..0 | Leaf v | Tap |
|---|---|---|---|---|
| 0 | 0000 | 1100 | 12 | T0 |
| 1 | 0001 | 1101 | 13 | T1 |
| 2 | 0011 | 1111 | 15 | T2 |
| 3 | 0010 | 1110 | 14 | T3 |
| 4 | 0110 | 1010 | 10 | T4 |
| 5 | 0111 | 1011 | 11 | T5 |
| 6 | 0101 | 1001 | 9 | T6 |
| 7 | 0100 | 1000 | 8 | T7 |
| 8 | 1100 | 0000 | 0 | T8 |
| 9 | 1101 | 0001 | 1 | T9 |
| 10 | 1111 | 0011 | 3 | T10 |
| 11 | 1110 | 0010 | 2 | T11 |
| 12 | 1010 | 0110 | 6 | T12 |
| 13 | 1011 | 0111 | 7 | T13 |
| 14 | 1001 | 0101 | 5 | T14 |
| 15 | 1000 | 0100 | 4 | T15 |

Each leaf selector joins two adjacent taps, so it can sit beside them.

## Measured figures
All figures are from plain ngspice runs of the schematic: the divider and the tree alone with VOUT forced at 1.8 V, and the whole regulator with the schematic core (ldo_core, the new divider, ldo_trim_mux and ldo_cout), with each select line driven from vlogic or 0 V through 1 kOhm. The extracted core was not run.

### Divider and tree
FB was read at every code with VOUT at 1.8 V, and the output that the loop would set is VREF x 1.8 V / V(FB). The codes are in order at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output at code 0 | 1.7307 V | 1.7309 V | 1.7306 V |
| output at code 15 | 1.8653 V | 1.8652 V | 1.8655 V |
| steps | 0.483 to 0.518% | 0.482 to 0.517% | 0.484 to 0.519% |
| code 0 and code 15 against code 8 | -3.85% and +3.63% | -3.84% and +3.62% | -3.86% and +3.64% |
| V(FB) / VOUT at code 8 | 0.666666032 | 0.666666033 | 0.666666023 |
| same for the signed-off divider | 0.666666033 | 0.666666033 | 0.666666033 |
| resistance tap to FB, codes 0 to 15 | 13.9 to 12.4 kOhm | 24.4 to 18.3 kOhm | 12.7 to 11.7 kOhm |
| capacitance at FB, taps held | 11.6 fF | 11.4 fF | 11.7 fF |
| capacitance of the whole block, all pins together | 62.9 fF | 61.6 fF | 63.2 fF |
| lag of FB at 10 MHz, codes 0 to 15 | 32.2 to 37.8 deg | 34.5 to 40.2 deg | 30.1 to 35.3 deg |
| lag of T8 at 10 MHz, string alone | 22.5 deg | 24.2 deg | 20.7 deg |

The code 8 ratio lies about 1 ppm below 2/3 in both the new and the signed-off divider, by the same amount to 1e-9. It does not move with gmin, so it comes from the rppd model's bias dependence, which the signed-off figures already contain. The ratio of the string alone equals the old one to within 3e-10 at every corner. At ff_hot the tree's leakage moves FB by a further 1e-8 of VOUT.

The resistance from tap to FB is above the aim of 10% of the divider's 80 kOhm (8 kOhm) at ss_cold. We chose the widths from the loop instead. In the regulator an ideal 8 kOhm or 25 kOhm in series with FB changed the lowest phase below the crossover by only 0.3 or 0.8 deg at ff_hot and 0.5 mA, while the capacitance of the tree cost about 4 deg. Uniform switches of 3 um, which meet 8 kOhm, took that lowest phase to -185.8 deg against -181.2 deg for the sizes above.

### Receiver
The trip point is the select level at which each receiver's buf crosses VIN/2 while the four lines are swept together, from the sel_trip bench in `signoff run signoff/ldo.toml` on the extracted core. The current is the supply current that the four high lines add at code 2 against code 8, from the same bench, and includes the divider's own small change.

| Corner | Trip at VIN 2.5 V | Trip at VIN 3.0 V | Four high lines, 2.5 / 3.0 V |
|---|---|---|---|
| tt | 0.741 V | 0.781 V | 4.6 / 8.1 uA |
| ss_cold | 0.807 V | 0.844 V | 5.0 / 8.8 uA |
| ff_hot | 0.657 V | 0.701 V | 4.2 / 7.3 uA |

### Loop
These loop figures come from the first cut's runs on the schematic core, with the receivers' first form, which does not change the switches' DC state. The figures on the extracted core are in the datasheet (sections Electrical characteristics and Trim). Tian's probe at the VOUT force pin, as the loop bench places it, with the same post-processing. Phase margin in degrees, 0.5 mA and 5 mA.

| Corner | Signed-off divider | Code 8 | Code 0 | Code 15 |
|---|---|---|---|---|
| tt | 56.0 / 53.2 | 62.7 / 53.4 | 61.1 / 53.2 | 63.9 / 53.5 |
| ss_cold | 57.9 / 53.0 | 63.5 / 53.2 | 62.4 / 53.0 | 64.4 / 53.5 |
| ff_hot | 50.8 / 53.9 | 58.3 / 54.1 | 55.8 / 54.0 | 60.4 / 54.2 |

The crossover stays at 12.2 to 13.4 MHz at 0.5 mA and 40 to 45 MHz at 5 mA. The lag that the tree adds in the divider path raises the margin at 0.5 mA. The new string with T8 tied straight to FB gave 56.5, 58.4 and 51.3 deg at 0.5 mA, so the rise comes from the tree, not from the string.

The lowest phase below the crossover gets deeper, as the design review of the plan expected for the tap switches (section Review of the later modes).

| Corner, 0.5 mA | Signed-off divider | Code 8 | Code 0 | Code 15 |
|---|---|---|---|---|
| tt | -173.0 | -177.1 | -177.4 | -176.7 |
| ss_cold | -169.9 | -173.9 | -174.2 | -173.4 |
| ff_hot | -176.8 | -181.2 | -181.5 | -180.9 |

At ff_hot the phase now dips below -180 deg where the loop gain is still well above 1, so the loop is conditionally stable there. The phase margin and the gain margin are not affected.

## Design failures

### The falling select edge
The first cut gated the low side of each selector from the receiver's own weak node (inv) and the high side from its single inverter. A one-code step in the whole regulator at 0.5 mA (8 to 9 on SEL0 and 8 to 7 on SEL3, and back, ideal select edges through 1 kOhm) moved VOUT by one step of 9.0 mV at every corner. On a rising line the output went at most 6.8 mV beyond the two plateaus, but on a falling line it went 32 to 86 mV beyond them, against the trim transient's limit of 15 mV.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| SEL0 rises (8 to 9) | 0.6 mV | 1.0 mV | 1.5 mV |
| SEL0 falls (9 to 8) | 56.8 mV | 31.9 mV | 71.7 mV |
| SEL3 rises (8 to 7) | 5.5 mV | 4.9 mV | 6.8 mV |
| SEL3 falls (7 to 8) | 69.2 mV | 86.3 mV | 64.1 mV |

Cause: when a line falls, inv rises slowly through the weak pull-up. buf falls as soon as inv passes the inverter's threshold (about 1.1 V), which turns the old switch off, but the new switch conducts only once inv is above about 2.1 V, some 50 ns later. During that gap FB floats with the charge of the switch that turned off, and the loop follows it. A PMOS keeper on inv shortened the gap but broke the operating point at tt and ss_cold, and a weak second inverter converged but left up to 78 mV.

Fix: a second inverter of normal size drives the low side, so both sides switch on fast edges of opposite sense. The same step on the extracted core then went at most 3.6, 3.5 and 6.3 mV beyond the plateaus at tt, ss_cold and ff_hot, with steps of 8.9 to 9.1 mV. The trim transient with the logic at transistor level is the row that holds it.

### The operating point behind the second inverter
With the four-device stack kept, the second inverter made the operating point fail at tt (0.5 mA, VIN 3.0 V) and at ss_cold (0.5 mA): dynamic and true gmin stepping and source stepping all failed, and ngspice's transient operating point gave VOUT of 1.775 and 1.659 V. The divider was not the cause (ideal resistors in its place failed the same way), nor was the pivot tolerance in general.

Cause: the stack's inner nodes carry no current while the line is low, so while gmin is large they sit near ground and the receiver reads a high line. As gmin falls, each receiver flips through two inverters of high gain, and the search lost its way.

Fix: one pull-up device (0.3 by 10 um) with a stronger pull-down (1 by 1 um) for the same trip point. In `signoff run signoff/ldo.toml` the accuracy bench then converged in every run at the three corners, with 20 mismatch samples a corner, and gave 1.7789 to 1.8159 V against 1.7790 to 1.8150 V for the untrimmed regulator. A high line now draws about 1 to 2.2 uA instead of about 0.4 uA.

### Operating points at other codes
A DC sweep of the code, and operating points at each code, failed wherever a step lowers a select line: the receiver's node must rise through the weak pull-up, and gmin and source stepping both failed at 5 of 16 codes and fell back to an unsettled transient state (steps of -0.97 to 2.0 % instead of 0.46 to 0.53 %). Fix: the trim search takes its operating point at code 8, where every line is low, and steps the codes in a transient, reading the settled output at the end of each and failing if it still moves by more than 50 uV. A search of 16 codes takes about 20 s on the extracted core, against 44 s for the DC sweep with its gmin stepping.

A first try at shorter holds (0.7 us a code) failed that check at code 0 in 7 of 60 mismatch runs of a clean-clone CI run, because code 0 is reached from code 8 in one jump of eight codes. Code 0 now gets 2 us and every later code, one step from the last, 0.8 us, and all 65 runs of the three corners passed (`signoff sim signoff/ldo.toml trim_search`).
