# Drawn core

ldo_core is drawn by layout/ldo_core.py with gdstk. Every device is one of the kit's KLayout PCells (library SG13_dev: pmosHV, nmosHV, cmim, rppd, rhigh), made one at a time by layout/pcells.py inside KLayout and read back as plain cells. The scripts place and wire them with explicit coordinates. Each block has its own file and is checked on its own before the core is assembled. The divider and the output capacitor stay schematic. `make gds` writes build/gds/ldo_core.gds and one GDS for each block, none of which is committed.

![The drawn core](figures/ldo_core.png)

The figure is drawn from build/gds/ldo_core.gds by layout/plot.py (`make figure`).

## Floorplan

The error amplifier takes the left of the core. On the right the pass array sits at the bottom, the buffer over it and the bias over that. A channel 14 um wide between the two columns carries N1, the bias and enable lines and two Metal5 straps for VIN and VSS, which gather the Metal4 rails of every block. The buffer is placed at the height where its N1 input faces the amplifier's N1 output, so N1 crosses the channel in one straight Metal3 run.

| Block | File | Size | Area |
|---|---|---|---|
| ldo_pass | layout/pass_array.py | 69.6 x 34.8 um | 2,425 um2 |
| ldo_error_amp | layout/error_amp.py | 122.0 x 82.0 um | 10,004 um2 |
| ldo_buffer | layout/buffer.py | 63.2 x 17.4 um | 1,101 um2 |
| ldo_bias | layout/bias.py | 47.1 x 32.0 um | 1,507 um2 |
| ldo_core | layout/ldo_core.py | 204.8 x 100.0 um | 20,483 um2 |

Areas are the bounding boxes that signoff reports, for the blocks in `make blocks` and for the core in `signoff run signoff/ldo_core.toml`. The core's area is the reported row core_area.

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Edge |
|---|---|---|
| VIN | Metal5 | top of the VIN strap in the channel |
| VSS | Metal5 | top of the VSS strap in the channel |
| VOUT | Metal4 | rail along the bottom of the pass array |
| VSENSE | Metal3 | bottom, below the channel |
| FB | Metal3 | bottom, under the amplifier |
| VREF | Metal3 | top, over the amplifier |
| EN | Metal4 | right |
| EN2 | Metal4 | right |
| VBN | Metal4 | right |
| ENA2 | Metal4 | right |
| ENB2 | Metal4 | right |

## Matching

- Pass array: two rows of 53 unit fingers (10 um by 0.45 um), each with two dummy fingers at both ends. The upper row is the lower one turned by 180 degrees about the array's centre, so the two sense fingers are point-symmetric about it and a linear gradient in either direction cancels in the sense ratio. One poly bar in the channel between the rows joins every gate, and Metal2 bars over each row collect VIN and VOUT.
- Input pair: two cross-coupled rows, A B B A over B A A B, with dummies at both ends of each row.
- Folding sinks: two cross-coupled rows, d a a b b d over d b b a a d. PMOS mirror: one row, d a a b b b b a a d.
- Cascodes of each side placed side by side, with their own dummies.
- Buffer: the follower in its own n-well tied to the gate node, 7.9 um from the VIN well. The shunt mirror is one row, S S S D D S S S, with a dummy at each end. The fd hold XMZF and the inverter's XMIN share one two-finger device beyond the right dummy, inside the mirror's ring, and XMIP stands over XMEN with its gate joined to XMEN's in poly. The mirror's drain bar reaches the GATE bus on Metal3, so ENA and enl pass under it on Metal2, and the GATE port begins over the hold pair, where the pass array's gate rises into it.
- Bias: the PMOS mirror A A B B B B A A and the NMOS pair with XMN1 centred between the halves of XMN2, dummies at the ends. The EN2 receiver's stack stands in a row with the EN receiver's and the start-up stack, and its pull-down and inverters sit in the same logic columns as those of EN. XMGP2 and the gn hold XMGK share one two-finger device, and gn has its own line in the bus.
- Bias leg of the amplifier: the PMOS diode XMLD in the row of the local bias mirrors it feeds, and its NMOS unit XMLN on its switch just outside the tail well.
- Holds of the amplifier: XMZE and XMZC share one two-finger device in the NMOS ring over the upper sink row, whose dummy blob gives their VSS. XMHPA with XMHPB, and XMHC with XMHL, are two two-finger devices in the VIN well under the mirror. pa and pb rise to the mirror's bars on Metal3, and the leg reaches XMLN on a trunk of its own.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit deck, each block | `make blocks` (`signoff run layout/blocks.toml --only drc,lvs`) | no violation |
| LVS, each block | same | match |
| DRC and LVS of the core, extraction, undershoot on the extracted core, planted fault | `signoff run signoff/ldo_core.toml` | SIGNOFF PASS |
| LU.b and wide-line spacing, own script | `make rules` (layout/rules.py) | pass, farthest N+ 15.0 um from a tie |

Our own rule script measures LU.b (every part of an N+ area outside a well within 20 um of a contacted substrate tie) and the wide-line spacing rules on Metal1 to Metal5 and TopMetal2 on the merged, flattened layout. Its tests draw small layouts into a temporary folder (tests/cases/draw_rule_cases.py), one that passes and one that breaks each rule, and a missing, garbled or empty GDS fails. On those cases the kit's deck, run once outside CI, flagged only two of the wide-to-wide spacing errors, so the script is not a copy of the deck. It also found two 0.20 um gaps beside 0.4 um Metal1 pads in the bias that the deck passed, since widened to 0.25 um.

The planted layout fault (tests/faults/sense_drains_on_vout.patch) straps the sense fingers' drains to the pass array's VOUT bars instead of their pads. It fails LVS of the core.

## Extraction

signoff/ldo.toml carries the layout key for ldo_core with parasitics = "c", so every bench of the specification simulates the core as Magic extracts it. `signoff extract signoff/ldo_core.toml ldo_core` gives 282 devices, each finger on its own, and 269 wiring capacitors. The extraction gives wiring capacitance only: no wire resistance and no well junctions. Device figures (the sink and cascode margins, the follower and sense currents) come from benches/operating.py, which finds each device in the extracted netlist by its model and terminal nets, because the extractor renumbers devices.

## Wiring resistance

Because the extraction carries no wire resistance, no simulation sees the drop in the pass array's wiring. doc/ir_drop.py solves that network from the drawn GDS: the Metal2 bars over each row, the Metal3 end buses, the Metal4 rails and the VIN path from the Metal5 strap, with every finger drawing an equal share of 5 mA plus the sense current, and each via array at the kit's largest via resistance (20 Ohm a cut). Metal2 to Metal5 are taken at 125 mOhm/sq, the kit's largest sheet resistance at 25 C raised to 85 C by its temperature coefficient. The current-density limits are the kit's (2 mA/um of width on Metal2 to Metal5 and 0.4 mA a via, for 11 years at 105 C). The figures below come from `python3 doc/ir_drop.py` on build/gds/ldo_core.gds as drawn now.

| Path | Worst drop | Highest density | Limit |
|---|---|---|---|
| VIN, strap to a finger's source | 11.3 mV | 1.28 mA/um in the Metal4 stub and the Metal5 bar beside it, 1.25 mA/um in the first Metal3 bus | 2 mA/um |
| VOUT, a finger's drain to the rail, rail joined at both ends | 7.5 mV | 1.25 mA/um at each rail end | 2 mA/um |
| VOUT, rail joined at one end only | 11.0 mV | 2.50 mA/um in the rail beyond the first bus | 2 mA/um |
| Via2, Via3, Via4 | | 0.16 mA a cut | 0.4 mA |

The first drawn core fed VIN to the pass array through its 2 um Metal4 stub alone, which carried 2.55 mA/um at 5 mA. A Metal5 bar in parallel from the strap to the first bus, with its own Via4 array, now halves that. The VOUT rail is the core's output port, so the chip must join it at both ends or along its length. Joined at one end, its last few um carry the whole load at 2.5 mA/um, and the datasheet says so.

The sources of the pass fingers sit 9.7 to 11.2 mV below the VIN port, and the two sense fingers 11.1 and 10.5 mV below it. At gm/ID of 5.1 /V at 5 mA, the sense pair's mean VSG is 0.5 mV lower than the mean pass finger's, which moves the sense ratio by -0.11 %. That is small against the sense share's spread over mismatch. The drops lie inside the loop, because the divider and VSENSE take VOUT at the core's port, so they do not move the output or the load regulation there. Together they take about 20 mV from the pass device's headroom. The load regulation at the load itself depends on the chip's wiring from the VOUT rail, which is outside this IP.

## Channel 2

ldo_channel2, the second output's channel, is drawn by layout/ldo_channel2.py with the core's own block scripts at the channel's sizes: layout/error_amp.py takes the sides of Cc and C_N1, layout/buffer.py the width and fingers of the pull-up, and layout/pass_array.py the number of unit fingers and the width of the sense fingers, each as a parameter, so the two channels share one script a block. The bias stays in ldo_core, which hands VBN, ENA2 and ENB2 to the channel. The 50 pF output capacitor stays schematic.

![The drawn second channel](figures/ldo_channel2.png)

The figure is drawn from build/gds/ldo_channel2.gds by layout/plot.py (`make figure`).

The floorplan is that of ldo_core without the bias: the amplifier on the left, the pass array at the bottom right with the buffer over it, and a channel 14 um wide between them carrying N1, VBN, the enables and the two Metal5 straps. The 4 pF VBN capacitor (XCVBN, 52 um side) stands over the buffer, and the 2.5 uA minimum-load sink (XMBL) in its own substrate ring at the foot of the channel, with the output hold XMOFF beside it. ENB reaches XMOFF's gate on a Metal2 track right of the others, turning to Metal3 below the buffer's port lines.

| Block | Parameters | Size | Area |
|---|---|---|---|
| error amplifier | Cc 22 um side, C_N1 12 um side | 127.7 x 82.0 um | 10,471 um2 |
| buffer | pull-up 60 um in 10 fingers | 32.3 x 17.4 um | 562 um2 |
| pass array | 24 unit fingers, sense fingers 5 um | 38.0 x 34.8 um | 1,326 um2 |
| ldo_channel2 | | 196.6 x 108.1 um | 21,245 um2 |

The block areas are the bounding boxes of the block cells in build/gds; the channel's is the area that `signoff run signoff/ldo_channel2.toml` reports. The matching is the core's, drawn by the same code: the sense fingers point-symmetric about the pass array's centre, the input pair and the folding sinks in cross-coupled rows, the PMOS mirror interdigitated, each cascode pair side by side, and the follower in its own n-well tied to the gate node.

| Port | Layer | Edge |
|---|---|---|
| VIN, VSS | Metal5 | top of the straps in the channel |
| VOUT2 | Metal4 | rail along the bottom of the pass array |
| VSENSE2 | Metal3 | bottom, under the amplifier (FB and the Cc node, one net) |
| VREF, VBN, ENA, ENB | Metal3 | top, over the amplifier |

| Check | Command | Result |
|---|---|---|
| DRC and LVS of the channel, extraction, VOUT2 on the extracted channel | `signoff run signoff/ldo_channel2.toml` | SIGNOFF PASS |
| LU.b and wide-line spacing, own script | `make rules` | pass |

signoff/ldo.toml lists both ldo_core and ldo_channel2 as its drawn cells, so every bench that holds the second output simulates both channels and the bias as extracted, with ldo_dual, ldo_regulator and armfast_ldo above them as schematic.

## Soft-start switch

The soft start's switch sits between the rhigh resistor and the ramp capacitor, so the resistor's end is on the VREF track and the switch's other strip on the vrefs bar. The first drawing had the switch at VREF's end, and at ready VREF charged the resistor's stray capacitance through the switch alone, a spike of 13.8 uA (design note "Second output: failures and fixes"). Both channels are drawn from the same script, so both carry the change.

## Schematic changes made for LVS

The kit's LVS compares a bent resistor's length as drawn, so the two bent resistors are written in their PCell's own form. Both keep the model's effective length within 0.03 %.

| Device | Was | Is |
|---|---|---|
| XRSS (ldo_error_amp) | rhigh w=0.5u l=628.6u b=0 | rhigh w=0.5u l=20.3u b=29 (30 stripes) |
| XRB (ldo_bias) | rppd w=1u l=85u b=0 | rppd w=1u l=15.99u b=4 (5 segments) |

The estimated wire loads of the drawn blocks were removed from their netlists. The divider, the output capacitor and the top level keep theirs.
