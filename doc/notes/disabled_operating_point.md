# Operating point with a channel, a receiver or the bias disabled

## Earlier failure with EN low
The first runs of bias_startup and en_trip on the whole regulator found no operating point with EN low, because the tail, the folding nodes and the mirror gates of the error amplifier were set by leakage alone. The tail and the mirror gate node got PMOS holds to VIN while disabled, bias_startup and regulate start from a VIN ramp, and en_trip, and later every bench through the sign-off's options, added rshunt = 1e12 (1 TOhm from every node to ground).

## What failed without rshunt
With rshunt removed, `op` of ldo_dual on the extracted ldo_core and ldo_channel2 fell back to a transient operating point ('Transient op started', after 'gmin stepping failed' and 'source stepping failed'), which settles nowhere near the regulated state. The op_states bench (VOUT at 0.5 mA, VOUT2 at 0.2 mA, both through the fixtures' mirrors) showed it on the layout of commit 538a3cf.

| Case | Runs | Fell back |
|---|---|---|
| tt, ss_cold, ff_hot and the five crossings, every state of EN and EN2 | 32 | 4: ss_cold and ff_cold_lv, each with EN high and EN2 low and with both low (VOUT 1.687 V from the transient at ss_cold) |
| tt, ss_cold, ff_hot, EN low or EN high with EN2 low, 0.5 and 5 mA, nominal and 10 mismatch samples | 132 | 49 |

## Cause, node by node
Each disabled diode or switch node was set by picoamperes. We found them by solving the operating point twice, with 1 TOhm from every node to VSS and then to VIN, and listing the nodes that moved by more than 5 mV. The runs used the extracted netlists of 538a3cf, and the nodes of the second and third rows below showed up only after the first holds had been added to that netlist as text.

| Node | Where | Why it floated | Moved (tt unless noted) |
|---|---|---|---|
| leg | amplifier bias leg, between XMLS and XMLN | XMLS off, XMLN carries nothing | 0.01 to 2.71 V |
| vbne | sink bias diode XMNB | XMB1 off, so the diode carries nothing | 0.04 to 0.18 V |
| vbnc | cascode bias diode XMNC | as vbne | 0.07 to 0.25 V |
| fd | shunt diode XMD of the buffer | follower off | 0.15 to 0.18 V, 0.02 to 0.31 V at ss_cold |
| gn | NAND of the bias enable, between XMGN1 and XMGN2 | with EN2 high XMGN2 is off | 2.18 to 2.74 V |
| vbpc | PMOS cascode bias diode XMPC | XMB3 off once vbne is held | 2.06 to 2.50 V at ss_cold |
| pa, pb | PMOS mirror, between each mirror device and its cascode | both off once a and vbpc are at VIN | 0.86 to 2.80 V |
| VOUT2 | output of channel 2, both enables low, no load | VBN at VSS turns XMBL off, and the pass leakage (3 nA) has no path | 2.997 V at ff_hot |

## Fix
Every node above is held at a rail by a device that conducts only while its block is disabled. They are sized as the existing holds and inverters.

| Device | Block | Holds | To | Gate | Size |
|---|---|---|---|---|---|
| XMHL | error amplifier | leg | VIN | ENA | PMOS 1/0.5 um |
| XMZE | error amplifier | vbne | VSS | ENB | NMOS 1/0.5 um |
| XMZC | error amplifier | vbnc | VSS | ENB | NMOS 1/0.5 um |
| XMHC | error amplifier | vbpc | VIN | ENA | PMOS 1/0.5 um |
| XMHPA, XMHPB | error amplifier | pa, pb | VIN | ENA | PMOS 1/0.5 um each |
| XMZF | buffer | fd | VSS | enl | NMOS 0.5/0.5 um |
| XMIP, XMIN | buffer | enl, the inverse of ENA | | ENA | PMOS 1/0.5 um, NMOS 0.5/0.5 um |
| XMGK | bias | gn | VIN | enx2 | PMOS 1/0.5 um |
| XMOFF | ldo_channel2 | VOUT2 | VSS | ENB | NMOS 0.3/2 um |

The buffer takes only ENA, and its ports are used as they are by the model's block deck, so it makes enl with its own inverter. XMGK holds gn at VIN while EN2 is high, where it draws nothing because ona is at VIN then. XMOFF discharges VOUT2 once EN2 falls, and with no load and both enables low it held VOUT2 at 74 uV at ff_hot (op_states deck with the VOUT2 mirror unfed, extracted). Both channels and the bias are drawn with the new devices, and DRC and LVS are clean (layout/ldo_core.py, layout/ldo_channel2.py, the note on the drawn core).

rshunt left the sign-off's options and the decks of en_trip and sel_trip, which now run ldo_dual with EN2 low. The decks that hold the logic's standard cells (quiescent, quiescent2, trim) keep their own. The analog configurations of the drawn core and the drawn channel dropped theirs too.

## Results
All runs are `signoff sim` on the extracted ldo_core and ldo_channel2 of commit cf5cf2f, with the divider, the capacitors and the top level as schematic.

| Case | Runs | Fell back |
|---|---|---|
| op_states at tt, ss_cold, ff_hot and the five crossings, every state of EN and EN2 | 32 | none |
| EN high, EN2 low, 0.5 and 5 mA, three corners, nominal and 10 mismatch samples | 66 | none |
| EN high, EN2 low, VOUT2 at 0.2 and 2 mA, three corners, nominal and 10 samples | 66 | none |
| EN and EN2 low, 0.5 and 5 mA, three corners, nominal and 10 samples | 66 | 6 (tt 3, ss_cold 2, ff_hot 1) |
| en_trip, sel_trip at tt, ss_cold and ff_hot, VIN 2.5 and 3.0 V | 12 | en_trip at tt and VIN 3.0 V, at the sweep point of the trip |

At tt the enabled figures are those of the design before the holds, which ran with rshunt: quiescent 167.117 uA and 167.117 uA, vout2_quiescent 98.6825 uA and 98.6826 uA, VOUT 1.7989 to 1.7996 V against 1.7989 to 1.7995 V, VOUT2 1.1992 to 1.1997 V both, undershoot 57.109 mV and 57.157 mV. The EN trip at tt reads 0.67293 V at VIN 2.5 V in both, and 0.70488 V against 0.70507 V at 3.0 V, where the later run fell back at the trip.

## Open
Three cases still fall back, and one tried fix was not taken. Both pass through the EN receivers at the edge of their decision, and no node of either is left to leakage.

- Both enables low, over mismatch. In every run we traced with ngdebug, ngspice's plain Newton iteration on this deck ended in NaN (reported at node vref), and every run's log shows the operating point found by gmin stepping. Under the stepping's conductance the receivers' 0.26 uA pull-up stacks lose, so the stepping starts with both receivers reading EN high and the circuit running, and the receivers turn over near 2e-8 S (1.3 to 2.2e-8 S in every failing run). With both enables low the whole circuit turns off in that step, and the stepping fails in about one run in ten; with EN high and EN2 low it never failed in 132 runs.
- EN high and EN2 low with VIN fed through 1 Ohm, as the cross-regulation benches feed it. With 5 mA on VOUT and VOUT2's mirror fed, the operating point falls back at tt and ss_cold and converges at ff_hot (bench op_supply, row op_resistive_supply, on the extracted cells after the holds). Dynamic gmin stepping stalls near 2.15e-12 S. It converges with EN2 high, and with VIN fed directly. The EN2 receiver's eight-device pull-up stack carries no current while EN2 is low: 10 GOhm test resistors from its seven inner nodes and its output to VSS, added by hand to the extracted netlist, made the same deck converge, while one on a single inner node did not. A shorter stack would raise the receiver's current while EN2 is high, where the VOUT2 quiescent row has 1.3 uA of room, Until the receiver is changed, out2_startup starts from nodesets that put those eight nodes at VIN, and the row stays open.
- A sink on each receiver's output while the bias runs was tried and drawn, and not taken. An NMOS of 0.3/10 um from enx and from enx2 to VSS with its gate on VBN (DRC and LVS clean in the bias block) draws 51 to 105 nA through the stack while its enable is low (ss_cold to ff_hot, 72 nA at tt; operating points of the extracted cells by hand) and holds the receiver's output 0.16 to 0.38 V below VIN. With it, op_supply converged at tt, ss_cold and ff_hot, the op_states rows passed at the three corners, and the EN trip at tt was unchanged (0.67288 and 0.70488 V), all with `signoff sim` on the extracted cells. But the channel-2 configuration, whose bench takes the core as its schematic, then failed its VOUT2 row at ss_cold, VIN 2.5 V and 2 mA: the operating point fell back to a transient one, which stopped at 1.128 V. On that netlist at ss_cold every enable state fell back with the sinks, and so did it with the sink's drain and source both on VSS and only its gate on VBN, or with a sink of four devices in series, a sink of half the length, a sink behind a switch on ENB2, or a sink on the stack's middle node; with the same device's gate on VSS it converged as before. ngdebug shows dynamic gmin stepping stalling at 2.27e-7 S, a fold of the stepping rather than a floating node: from a nodeset of the solution without the sink, the deck with the sink converged at once to VOUT 1.79905 V and VOUT2 1.1994 V. So at ss_cold the schematic core's operating point turns on any load on VBN, and the sink was taken out until the stepping's fold is understood.
- en_trip at tt and VIN 3.0 V. The sweep point at the trip turns on the bias, whose zero state must be left at a single step, and it falls back there. The figure still agrees with the run with rshunt to 0.2 mV.

We tried, on the extracted netlist with the devices added as text and not drawn, a receiver stack of four devices (1 fall-back in 74 runs with both enables low, at twice the receivers' static current), a two-device stack with its gates on EN (1 in 74, and it moves the EN trip), a longer start-up stack (4 in 230) and a weaker pull-up of the bias enable (6 in 74). None reached zero, and the first two cost current or move the trip, so none was taken.

Because of the first case the start-up and bias start-up benches keep their power-up ramp of VIN (uic), so their disabled state comes from a transient and not from an operating point.

## Mismatch runs in the whole spec check, and the nodesets
The first whole spec check of signoff/ldo.toml without rshunt and without the sink (13:46 on 2026-12-25, extracted cells, three corners, every sample) stopped at six runs: accuracy at ss_cold, 0.5 mA, 3.0 V, sample 10 and out2_accuracy at ss_cold, 0.2 mA, 3.0 V, sample 5, where gmin stepping, source stepping and the transient fall-back all failed, the first iteration reporting a singular matrix at the inner nodes of the divider's rppd resistors; and four out2_startup runs (tt sample 5, ss_cold sample 3, ff_hot samples 2 and 10), which fell back to a transient op although the deck starts the EN2 receiver's stack from nodesets. The op_states rows passed at every corner in the same run.

Each of the six decks, re-run by hand as its operating point only:

| Change to the deck | Runs that converged without a fall-back |
|---|---|
| none | 0 of 6 |
| the sink of the section above, as text in the extracted core | 6 of 6 |
| a PMOS sink of 0.3/2 um from each receiver's output to VSS with its gate on VBP, as text | 6 of 6 |
| `.nodeset v(vout)=1.8` (with the receiver's nodesets where the deck has them) | 6 of 6 |
| `.nodeset v(vout)=1.8` with the receiver's nodesets removed from out2_startup | 4 of 6 |
| `.option noopiter` | 4 of 6 |
| `.option gminsteps=20` | 0 of 6 |
| rshunt=1e12, as before | 6 of 6 |

out2_accuracy runs both enables high, where the EN2 receiver's stack does carry current, so the receivers are not the only cause: over mismatch, ngspice's homotopy on the whole analog fails in a few runs in a hundred whatever the enable state. The PMOS sink, which cannot pull the receiver's output below VBP plus a threshold, also converged the schematic core at ss_cold in every state where the NMOS sink did not. It was then drawn (XMRS and XMQS, 0.3/2 um, above the stack tracks with their gates on the VBP track; the blocks' DRC and LVS and both analog configurations passed), but on the extracted cells op_supply still fell back at tt and ss_cold, and op_states with EN low and EN2 high, which had converged, fell back at ff_hot (`signoff sim`, 2026-12-25). So it was not taken either. The three benches that run the operating point over mismatch start it from the outputs' regulated values: accuracy (`v(vout)=1.8`), out2_accuracy (`v(vout)=1.8 v(vout2)=1.2`) and out2_startup (`v(vout)=1.8` besides the receiver's nodesets). A nodeset only starts Newton's iteration; the solution must still satisfy the circuit, and the figures are read from it as before. The op_states rows keep checking the four enable states without nodesets, at every corner but without mismatch.

With those nodesets the second whole spec check (14:40 on 2026-12-25) still stopped at three out2_startup runs (ff_hot sample 3, ss_cold samples 6 and 9), the state of op_supply: EN high, EN2 low, VIN through 1 Ohm. More nodesets moved the failures between samples (on VIN: 2 of 3 converged; on VOUT2 and VREF: 2 of 3; with `noopiter`: 2 of 3). Writing the 1 Ohm as a current-controlled source converged these three and the four of the first check, but stopped both nominal runs at ff_hot. The bench now lets the 1 Ohm in over the first 0.3 us of the transient, so its operating point is the accuracy bench's state with VIN fed directly, and the supply current and the shift of VOUT are read from 0.5 and 1 us, after the 5.5 mV step on VIN has settled. With that, out2_startup ran every nominal and mismatch run at the three corners (`signoff sim`, 15:35). The row op_resistive_supply keeps the resistor and stays open.
