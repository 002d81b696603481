# armfast-ldo datasheet

armfast-ldo is a capless 1.8 V low-dropout regulator for the column ADC bank of an image sensor on IHP SG13G2. A PMOS-input folded-cascode error amplifier with current-buffer compensation drives a 100-finger PMOS pass array through a dynamically biased shunt-feedback buffer, and the output carries 100 pF of on-chip cap_cmim. No external capacitor and no trim are needed.

Every figure on this page comes from the schematic of ldo_core (no layout exists yet). The run that made it is `make test`, that is `signoff run signoff/ldo.toml`, at the corners below, with 20 mismatch samples for the output and 10 for start-up and bias, all at tt with fixed seeds.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VIN | supply | 2.5 to 3.0 V | analog rail, 2.8 V typical |
| VSS | ground | 0 V | also the substrate |
| VOUT | output | 1.8 V | 0.5 to 5 mA, with 100 pF on chip |
| VREF | input | 1.2 V | high impedance; the benches drive it through 10 kOhm |
| EN | input | 1.2 V logic | high enables; received on VIN |

With EN low the pass gate is held at VIN, the bias is off and the regulator draws leakage only. After EN rises the bias current is within 5 % of its final value in 2.2 us at tt and 2.9 us at ss_cold (bias_startup, schematic), the amplifier waits about 2 us more for its own bias to settle, and the output then follows a 1.6 us soft-start ramp of the reference.

## Corners

| Corner | Process | VIN | Temperature | Passives | EN high level |
|---|---|---|---|---|---|
| tt | tt | 2.8 V | 27 C | typical | 1.2 V |
| ss_cold | ss | 2.5 V | -20 C | wcs | 1.08 V |
| ff_hot | ff | 3.0 V | 85 C | bcs | 1.32 V |

## Electrical characteristics

Worst value over the corners and samples named, from the schematic.

| Parameter | Condition | Limit | tt | Worst | Worst at |
|---|---|---|---|---|---|
| Output voltage, regulate run | enable, start-up, 0.5 and 5 mA | 1.755 to 1.845 V | 1.7991 V | 1.7972 V | ss_cold |
| Output voltage, operating point | VIN 2.5 and 3.0 V, 0.5 and 5 mA | 1.755 to 1.845 V | 1.7990 V | 1.7984 V | ss_cold 2.5 V 5 mA |
| Output voltage with mismatch | 20 samples, VIN 2.5 and 3.0 V, both loads | 1.755 to 1.845 V | 1.7817 to 1.8174 V | 1.7817 V | tt 2.5 V 5 mA |
| Undershoot | 0.5 to 5 mA in 100 ns | at most 150 mV | 68.8 mV | 69.9 mV | ss_cold |
| Overshoot | 5 to 0.5 mA in 100 ns | at most 150 mV | 64.7 mV | 72.1 mV | ss_cold |
| Settling to 18 mV | after each edge | at most 2 us | 0.18 us | 0.19 us | ss_cold |
| Phase margin | 0.5 and 5 mA | at least 45 deg | 48.6 deg | 48.4 deg | ss_cold 5 mA |
| Unity-gain frequency of the loop | 0.5 / 5 mA | | 12.8 / 43.9 MHz | | |
| Gain margin | 0.5 and 5 mA | | 12.7 dB | 12.7 dB | ss_cold 5 mA |
| Lowest loop phase below the UGF (reported) | 0.5 and 5 mA | | -173.8 deg | -177.5 deg | ff_hot 0.5 mA |
| PSRR | 10 kHz, 5 mA | at least 40 dB | 69.4 dB | 61.5 dB | ss_cold |
| PSRR (stretch) | 1 MHz, 5 mA | at least 20 dB | 30.5 dB | 28.8 dB | ss_cold |
| Start-up error | 20 us after EN, 0.5 and 5 mA | at most 1 % | 0.006 % | 0.20 % | ss_cold |
| Start-up overshoot | 0.5 and 5 mA, with mismatch | at most 5 % | below 0.001 % | below 0.001 % | every corner |
| Bias start-up | within 5 % after EN | at most 10 us | 2.2 us | 2.9 us | ss_cold |
| Quiescent current | 0.5 mA load | at most 180 uA | 156.9 uA | 156.9 uA | tt only |
| Output noise | 10 Hz to 1 MHz, 5 mA, .noise | reported | 209 uVrms | 222 uVrms | ff_hot |
| EN trip point | VIN 2.5 and 3.0 V | 0.45 to 0.95 V | 0.67 to 0.71 V | 0.577 V | ff_hot 2.5 V |

Broken at VOUT the loop gain behaves as p2 (s + w_u) / s^2 between the dominant poles and the zero at w_u, so its phase comes close to -180 degrees near 2 to 3 MHz, where |T| is still 25 to 33 dB, then rises to the margin quoted at the crossover. The lowest phase is reported, so any further loss there is seen. The sign-off tool's own table (build/signoff/ldo/spec/table.md after `make test`) has every row with its least and greatest value.

Checks added from the design review, at every corner:

| Check | Limit | Worst | Worst at |
|---|---|---|---|
| VOUT with VIN up and EN low | within 50 mV of 0 V | 3.9 uV | ff_hot |
| Lowest VOUT from power-up to regulation | at least -0.3 V | -2.8 mV | ff_hot |
| N1 at DC | at least 0.45 V | 0.612 V | ss_cold 2.5 V 5 mA |
| Lowest N1 during the load steps | at least 0.45 V | 0.601 V | ss_cold |
| Output-branch sink, VDS less VDSAT | at least 0 V | 55 mV | ss_cold 2.5 V 5 mA |
| Output-branch cascode, VDS less VDSAT | at least 0 V | 231 mV | ss_cold 2.5 V 5 mA |
| Follower drain current | at least 1 uA | 15.3 uA | ss_cold 3.0 V 0.5 mA |
| Pass gate against VIN at 1 MHz (reported) | none | 0.07 to 0.12 dB | every corner |

## Figures

![Load steps at the three corners](figures/load_step.png)

![Loop gain at both loads and three corners](figures/loop.png)

![Start-up at 5 mA](figures/startup.png)

The figures are drawn by doc/plots.py from the run folders of `signoff run signoff/ldo.toml` (schematic).

## Bench run times

Wall time of `signoff sim signoff/ldo.toml BENCH --corner tt --samples 0` on this 8-core machine, each bench's runs at tt in parallel. In the whole `signoff run` of the same commit the spec check took 78 s.

| Bench | Runs at tt | Time |
|---|---|---|
| regulate | 1 | 28.8 s |
| accuracy | 4 | 2.0 s |
| load_step | 1 | 10.8 s |
| loop | 2 | 2.4 s |
| psrr | 1 | 1.6 s |
| startup | 2 | 14.4 s |
| bias_startup | 1 | 7.6 s |
| quiescent | 1 | 3.1 s |
| noise | 1 | 1.8 s |
| en_trip | 2 | 3.6 s |

## Not yet characterised

- The layout: no drawn core, so no DRC, LVS or extracted figures. Every row marked extracted in the specification is met on the schematic only.
- The Verilog-A model and the model row, and the error budget.
- The crossings that the ranges allow (slow and cold at 3.0 V, fast and hot at 2.5 V, passives against transistors) have not been run.
- Mismatch runs are at tt only, as the specification's rows ask. Phase margin and the load steps have no mismatch run.
