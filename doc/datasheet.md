# armfast-ldo datasheet

armfast-ldo is a capless 1.8 V low-dropout regulator for the column ADC bank of an image sensor on IHP SG13G2. A PMOS-input folded-cascode error amplifier with current-buffer compensation drives a 100-finger PMOS pass array through a dynamically biased shunt-feedback buffer, and the output carries 100 pF of on-chip cap_cmim. No external capacitor and no trim are needed.

Every figure on this page comes from the extracted layout of ldo_core (Magic's wiring capacitance, no wire resistance), with the divider, the output capacitor and the top level as schematic, unless it says otherwise. The run that made it is `signoff run signoff/ldo.toml`, part of `make test`, at the corners below, with 20 mismatch samples for the output and 10 for start-up at every corner and 10 for the bias at tt, all with fixed seeds. The drawn core is described in the layout note (doc/layout.md).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VIN | supply | 2.5 to 3.0 V | analog rail, 2.8 V typical |
| VSS | ground | 0 V | also the substrate |
| VOUT | output | 1.8 V | 0.5 to 5 mA, with 100 pF on chip |
| VREF | input | 1.2 V | high impedance; the benches drive it through 10 kOhm |
| EN | input | 1.2 V logic | high enables; received on VIN |

With EN low the pass gate is held at VIN, the bias is off and the regulator draws leakage only. After EN rises the bias current is within 5 % of its final value in 2.3 us at tt and 3.0 us at ss_cold (bias_startup, extracted), the amplifier waits about 2 us more for its own bias to settle, and the output then follows a 1.6 us soft-start ramp of the reference.

## Corners

| Corner | Process | VIN | Temperature | Passives | EN high level |
|---|---|---|---|---|---|
| tt | tt | 2.8 V | 27 C | typical | 1.2 V |
| ss_cold | ss | 2.5 V | -20 C | wcs | 1.08 V |
| ff_hot | ff | 3.0 V | 85 C | bcs | 1.32 V |

## Electrical characteristics

Worst value over the corners and samples named, from the extracted core.

| Parameter | Condition | Limit | tt | Worst | Worst at |
|---|---|---|---|---|---|
| Output voltage, regulate run | enable, start-up, 0.5 and 5 mA | 1.755 to 1.845 V | 1.7990 to 1.7995 V | 1.7971 V | ss_cold |
| Output voltage, operating point | VIN 2.5 and 3.0 V, 0.5 and 5 mA | 1.755 to 1.845 V | 1.7989 to 1.7996 V | 1.7983 V | ss_cold 2.5 V 5 mA |
| Output voltage with mismatch | 20 samples a corner, VIN 2.5 and 3.0 V, both loads | 1.755 to 1.845 V | 1.7791 to 1.8140 V | 1.7790 V | ss_cold 2.5 V 5 mA |
| Undershoot | 0.5 to 5 mA in 100 ns | at most 150 mV | 67.1 mV | 69.0 mV | ss_cold |
| Overshoot | 5 to 0.5 mA in 100 ns | at most 150 mV | 65.4 mV | 73.2 mV | ss_cold |
| Settling to 18 mV | after each edge | at most 2 us | 0.18 us | 0.18 us | tt |
| Phase margin | 0.5 and 5 mA | at least 45 deg | 60.2 / 55.5 deg | 55.1 deg | ss_cold 5 mA |
| Unity-gain frequency of the loop | 0.5 / 5 mA | | 13.6 / 46.0 MHz | | |
| Gain margin | 0.5 and 5 mA | | 22.4 / 15.2 dB | 14.9 dB | ff_hot 5 mA |
| Lowest loop phase below the UGF (reported) | 0.5 and 5 mA | | -171.9 deg | -175.3 deg | ff_hot 0.5 mA |
| PSRR | 10 kHz, 5 mA | at least 40 dB | 68.3 dB | 60.2 dB | ss_cold |
| PSRR (stretch) | 1 MHz, 5 mA | at least 20 dB | 33.7 dB | 32.0 dB | ss_cold |
| Start-up error | 20 us after EN, 0.5 and 5 mA, with mismatch | at most 1 % | 0.007 % | 0.25 % | ss_cold 5 mA |
| Start-up overshoot | 0.5 and 5 mA, with mismatch | at most 5 % | below 0.001 % | below 0.001 % | every corner |
| Bias start-up | within 5 % after EN | at most 10 us | 2.3 us | 3.0 us | ss_cold |
| Quiescent current | 0.5 mA load | at most 180 uA | 159.9 uA | 159.9 uA | tt only |
| Output noise | 10 Hz to 1 MHz, 5 mA, .noise | reported | 209 uVrms | 222 uVrms | ff_hot |
| EN trip point | VIN 2.5 and 3.0 V | 0.45 to 0.95 V | 0.67 to 0.71 V | 0.577 V | ff_hot 2.5 V |
| Sense current over the load | 0.5 and 5 mA | reported | 2.01 to 2.08 % | 1.99 to 2.13 % | every corner |
| Core area | drawn ldo_core, bounding box | reported | 20,483 um2 | | |

Broken at VOUT the loop gain behaves as p2 (s + w_u) / s^2 between the dominant poles and the zero at w_u, so its phase comes close to -180 degrees near 2 to 3 MHz, where |T| is still large, then rises to the margin quoted at the crossover. The lowest phase is reported, so any further loss there is seen. The sign-off tool's own table (build/signoff/ldo/spec/table.md after `make test`) has every row with its least and greatest value.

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
| Pass gate against VIN at 1 MHz (reported) | none | 0.07 to 0.12 dB | every corner |

The device figures (sink and cascode margins, follower and sense currents) come from benches/operating.py, which finds each device of the extracted netlist by its model and terminal nets. The crossings of the ranges are recorded in doc/crossings.md, from `make crossings` on the extracted core.

## Figures

![Load steps at the three corners](figures/load_step.png)

![Loop gain at both loads and three corners](figures/loop.png)

![Start-up at 5 mA](figures/startup.png)

![The drawn core](figures/ldo_core.png)

The load step, loop and start-up figures are drawn by doc/plots.py from the run folders of `signoff run signoff/ldo.toml` on the extracted core (`make plots`), and the core by layout/plot.py from its GDS (`make figure`).

## Bench run times

Wall time of `signoff sim signoff/ldo.toml BENCH --corner tt --samples 0` on the extracted core, on this 8-core machine, each bench's runs at tt in parallel. The whole `signoff run signoff/ldo.toml` of the same design took 9.6 minutes, most of it in the start-up and bias mismatch transients at every corner.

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
| noise | 1 | 4.6 s |
| en_trip | 2 | 10.3 s |

## Not yet characterised

- The Verilog-A model and the model row, and the error budget.
- The planted circuit faults.
- Phase margin and the load steps have no mismatch run, since no row asks for one.
- The extraction has no wire resistance and no well junctions.
