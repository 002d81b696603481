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
| receiver pull-up | 4 sg13_hv_pmos in series, gates on VSS | 0.3 by 10 um each, the longest valid PMOS |
| receiver pull-down | 1 sg13_hv_nmos | 0.5 by 2 um, 100 times the stack at full drive |
| restoring inverter | 1 PMOS, 1 NMOS | 1 by 0.5 um and 0.5 by 0.5 um |
| leaf switches (SEL0) | 16 sg13_hv_nmos | 0.7 by 0.45 um |
| second level (SEL1) | 8 sg13_hv_nmos | 1.0 by 0.45 um |
| third level (SEL2) | 4 sg13_hv_nmos | 1.4 by 0.45 um |
| FB level (SEL3) | 2 sg13_hv_nmos | 2.0 by 0.45 um |

The block holds 58 MOS. The stack was cut from eight devices to four because the trip point stays well inside 0.45 to 0.95 V and a high line draws only 0.4 to 0.7 uA. At code 8 every line is low and the receivers draw nothing.

The switches are NMOS only. Every tap sits near 1.2 V, where a PMOS with its well on VIN passes about 1/170 of the NMOS current at ss and -20 C (935 kOhm against 5.7 kOhm for 1 um), so a complementary gate would double the capacitance for no useful conduction. A switch selected by a low line is gated by the receiver's own node (inv), and one selected by a high line by the inverter output (buf). With a second inverter for the low side the operating-point search of the whole regulator failed in 37 of 42 runs (codes 0, 8 and 15, three corners, VIN 2.5 and 3.0 V, 0.5 and 5 mA), and 26 of them silently fell back to an unsettled transient state or gave no result. With the receiver node as the gate it converged in all 224 runs of every code, corner, VIN and load, and in 180 runs with mismatch (10 seeds).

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
The trip point is the select level at which buf crosses VIN/2 in a DC sweep of SEL0.

| Corner | Trip at VIN 2.5 V | Trip at VIN 3.0 V | Current of one high line, 2.5 / 3.0 V |
|---|---|---|---|
| tt | 0.730 V | 0.774 V | 0.40 / 0.61 uA |
| ss_cold | 0.800 V | 0.840 V | 0.42 / 0.66 uA |
| ff_hot | 0.641 V | 0.687 V | 0.37 / 0.56 uA |

### Loop
Tian's probe at the VOUT force pin, as the loop bench places it, with the same post-processing. Phase margin in degrees, 0.5 mA and 5 mA.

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

## Open problem: the falling select edge
A one-code step in the whole regulator at 0.5 mA (8 to 9 on SEL0 and 8 to 7 on SEL3, and back) moved VOUT by one step of 9.0 mV at every corner. On the rising line the output went at most 6.8 mV beyond the two plateaus. On the falling line it went 32 to 86 mV beyond them, which fails the trim transient limit of 15 mV.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| SEL0 rises (8 to 9) | 0.6 mV | 1.0 mV | 1.5 mV |
| SEL0 falls (9 to 8) | 56.8 mV | 31.9 mV | 71.7 mV |
| SEL3 rises (8 to 7) | 5.5 mV | 4.9 mV | 6.8 mV |
| SEL3 falls (7 to 8) | 69.2 mV | 86.3 mV | 64.1 mV |

When a line falls, inv rises slowly through the stack. buf falls as soon as inv passes the inverter's threshold (about 1.1 V), which turns the old switch off, but the new switch conducts only once inv is above about 2.1 V, some 50 ns later. During that gap FB floats, the charge of the switch that turned off is left on it, and the loop follows the wrong FB. Two attempts did not help:

- A PMOS keeper from VIN to inv, gated by buf, shortens the gap, but its positive feedback broke the operating point at tt and ss_cold.
- A second inverter with weak devices (0.3 by 10 um) for the low side converged, but its slow edges left up to 78 mV.

A fix needs both switches of a selector to change together from one fast edge, without the receiver's state jumping between steps of the operating-point search. The transient above is a check of our own with ideal select edges, not the trim transient bench.
