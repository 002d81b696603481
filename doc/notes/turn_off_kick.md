# Output kick when a channel is disabled

## What failed
With the holds of the disabled state in place (design note "Operating point with a channel, a receiver or the bias disabled"), VOUT2 jumped when EN2 fell. In out2_startup EN2 rises at 1 us and falls at 25 us. On the extracted cells of commit 43a3815 at ff_hot, VOUT2 at 2 mA rose from 1.1996 V to 1.595 V at 25.18 us, which the bench reads as a start-up overshoot of 32.96 % against the 5 % limit of vout2_startup_overshoot. At 0.2 mA it read 18.64 %.

The first channel had the same kick, which no row measures. In cross_enable, where EN falls at 1 us with 0.5 mA on VOUT, VOUT rose from 1.7995 V to 2.240 V at tt, 2.006 V at ss_cold and 2.907 V at ff_hot, about 200 ns after the edge.

## Cause
ENA falls slowly behind the receiver's weak pull-up, in about 90 ns from 90 % to 10 % at ff_hot. XMHC pulls vbpc to VIN once ENA is a threshold below VIN, which turns the PMOS cascodes XMQA and XMQB off. The folding sinks keep most of their bias until ENB rises and XMZE clears vbne, so cascode B goes on pulling N1 down with nothing to feed it from above. XMHOLD holds N1 at VIN only after ENB has cleared the ready capacitor and rdyb and rdya have switched. In that gap the follower and the shunt pull the pass gate down, and the pass array dumps charge into the output capacitor.

The out2_startup run at ff_hot and 2 mA, repeated by hand from its run folder with N1 and the gate saved, shows it on the extracted channel 2 of 43a3815. N1 fell from 1.442 V to 1.185 V and the gate from 2.008 V to 1.842 V, and ENB crossed 1.5 V at 25.18 us, the time of N1's minimum.

## Fix
XMHN1, a PMOS of 2/0.5 um from N1 to VIN with its gate on ENA, holds N1 at VIN from the same edge that turns the cascodes off. It is sized as XMHOLD, which already overrides the amplifier's current into N1. ENA is high while the channel runs and during the ready delay, so XMHN1 is off then and the start-up sequence is unchanged. It sits in ldo_error_amp, so both channels have it.

In the layout XMHN1 stands over XMHOLD at the right end of the PMOS band of both amplifiers. Its two strips join XMHOLD's N1 and VIN strips in Metal1, and its gate takes ENA on a Metal2 line from the ENA track, between the rdya line and the pa bar. The block sizes are unchanged. DRC and LVS of each block (`make blocks`), our own rule script (`make rules`) and `signoff run` of ldo_core and of ldo_channel2 passed, the last two with SIGNOFF PASS.

## Results
Every figure below comes from `signoff sim signoff/ldo.toml` on the extracted ldo_core and ldo_channel2, with the divider, the output capacitors and the levels above as schematic, nominal devices unless noted. Before is commit 43a3815, after is commit 6c7f16e, which adds XMHN1.

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| out2_startup | ff_hot | overshoot at 0.2 mA and 2 mA | 18.644 %, 32.957 % | 0.039461 %, 0.027388 % |
| out2_startup | ff_hot | VOUT2 peak after EN2 falls, 2 mA (settled 1.19957 V) | 1.5949 V | 1.1999 V |
| out2_startup, by hand | ff_hot | N1 and gate minimum after EN2 falls, 2 mA | 1.185 V, 1.842 V | 1.442 V, 2.008 V |
| out2_startup | tt | overshoot at 0.2 mA and 2 mA | operating point fell back | 0.06914 %, 0.057644 % |
| out2_startup | ss_cold | overshoot at 0.2 mA and 2 mA | not run | operating point fell back |
| out2_startup, by hand with nodesets | ss_cold | overshoot at 0.2 mA and 2 mA | not run | 0.122401 %, 0.154737 % |
| cross_enable | tt | VOUT2 shift, EN falling and rising (row cross_vout2_on_en) | 6.4006, 7.4246 mV | 6.3046, 7.3979 mV |
| cross_enable | ss_cold | same | 5.0907, 6.1101 mV | 5.1102, 6.0867 mV |
| cross_enable | ff_hot | same | 7.6437, 8.5907 mV | 7.5144, 8.5921 mV |
| cross_enable | tt, ss_cold, ff_hot | VOUT peak after EN falls, from its dat file | 2.240, 2.006, 2.907 V | 1.8004, 1.8003, 1.8003 V |
| noise | tt | output noise, 10 Hz to 1 MHz | 231.24 uVrms | 231.24 uVrms |
| startup | tt | error at 0.5 mA and 5 mA | 0.0026965 %, 0.0026973 % | 0.0026979 %, 0.0026987 % |
| startup | tt | overshoot at 0.5 mA and 5 mA | 2.1945e-06 %, 2.1737e-06 % | 2.188e-06 %, 2.2058e-06 % |
| load_step | tt | undershoot, overshoot | 57.152 mV, 63.823 mV | 57.598 mV, 64.259 mV |
| load_step | tt | settling, N1 minimum | 0.131 us, 1.0737 V | 0.13119 us, 1.0736 V |
| op_states | tt, ss_cold, ff_hot | every state of EN and EN2 converged | not run | 12 of 12 |

The by-hand rows repeat the bench's run.sp outside the sign-off. The ss_cold rows add the nodesets on the EN2 receiver's stack that out2_startup gained in commit 80e431d, where the operating point with VIN through 1 Ohm and EN2 low is described as an open case. The noise ranking places XMHN1 at 0.011 nV/rtHz at 100 kHz, as XMHOLD. The load step moved by about 0.45 mV, which we put down to the few fF that XMHN1's drain and wiring add on N1, and did not separate further.

Over mismatch we ran out2_startup at ff_hot only (10 samples at 2 mA). In every sample VOUT2 stayed within 0.37 mV of its settled value after EN2 fell. Seven samples read 0.0257 % to 0.0302 %. In samples 2, 5 and 9 the operating point fell back ('source stepping failed'), so the mismatch rows have no value at ff_hot. Repeated by hand, samples 2 and 5 converge with either channel's XMHN1 removed from the extracted netlist, and with the nodesets of 80e431d samples 5 and 9 converge (0.0265 % and 0.0279 %) while sample 2 still falls back. Without XMHN1 the same operating point fell back at tt (nominal, 43a3815) and at ss_cold (nominal, XMHN1 removed by hand), so these fall-backs are the open case of the resistive supply, which XMHN1 shifts between samples and corners rather than creates.

## Not run
- out2_startup over mismatch at tt and ss_cold, and before the fix at ss_cold.
- The five crossings, and the whole sign-off of signoff/ldo.toml.
- The layout figures were not drawn again, since XMHN1 is 1.2 by 2 um and does not show at their scale.
