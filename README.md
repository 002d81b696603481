# armfast-ldo

armfast-ldo is a capless low-dropout regulator IP for the column ADC bank of an image sensor on IHP SG13G2. It turns the 2.8 V analog rail (2.5 to 3.0 V) into 1.8 V and carries 0.5 to 5 mA into 100 pF of on-chip cap_cmim, from -20 to 85 C. Its main figure is the output undershoot when a whole row of column comparators turns on, a 0.5 to 5 mA step with 100 ns edges.

The error amplifier drives the PMOS pass gate through a dynamically biased shunt-feedback buffer. The buffer is a PMOS source follower in its own n-well whose output resistance is cut by an NMOS shunt mirror. Sense fingers of the pass array feed 1/100 of the load current into the gate node, so the buffer current, and with it the gate pole, rises with the load while the follower that loads the amplifier stays small. Every device is an sg13_hv MOS or a kit passive.

```
 VIN ─┬────────────┬────────────────────┬──────────────────┬──────────────┐
      │            │                    │                  │              │
  ┌───┴─────┐ ┌────┴───────────┐   ┌────┴──────────┐  ┌────┴──────────┐   │
  │ldo_bias │ │ldo_error_amp   │N1 │ldo_buffer     │  │ldo_pass       │   │
EN┤const-gm ├─┤PMOS-in folded  ├───┤PMOS follower  ├──┤100 unit       │   │
  │EN rx    │ │cascode, Cc,    │   │shunt mirror   │  │fingers + 1    │   │
  │start-up │ │soft start      │   │K = 3          │  │sense finger   │   │
  └───┬─────┘ └──┬──────┬──────┘   └───────┬───────┘  └──┬─────┬──────┘   │
      │ VBP, ENA │VREF  │FB   Cc from VSENSE   gate ─────┴─────┘ sense    │
      └──────────┘      │                                │ VOUT (force)   │
                  ┌─────┴───────┐                  ┌─────┴─────┐          │
                  │ldo_divider  ├──── VSENSE ──────┤ldo_cout   │          │
                  │rppd, 2/3    │                  │cmim 100 pF│          │
                  └─────────────┘                  └───────────┘          │
```

ldo_core holds the bias, error amplifier, buffer and pass array. The top level armfast_ldo adds the divider and the output capacitor and ties VSENSE to VOUT at the capacitor.

## Results

Every figure below comes from the schematic (hand-written netlists in netlist/, with the kit's junction areas and estimated wire loads) and was made by `make test`, which runs `signoff run signoff/ldo.toml` over the corners tt, ss_cold and ff_hot, with the fixed-seed mismatch runs at tt. No layout exists yet, so rows that the specification judges on the extracted layout are met on the schematic only. The kit computes each MOS junction area and perimeter from w and ng (as, ad, ps and pd are left at 0), and each net between devices carries a cparasitic with its estimated wire capacitance stated beside it.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Output through enable, start-up and load steps | 1.755 to 1.845 V | 1.7972 V | ss_cold |
| Output over line, load and corners | 1.755 to 1.845 V | 1.7984 V | ss_cold, 2.5 V, 5 mA |
| Output over line, load and mismatch (20 samples) | 1.755 to 1.845 V | 1.7817 to 1.8174 V | tt |
| Undershoot, 0.5 to 5 mA in 100 ns | at most 150 mV (stretch 80) | 69.9 mV | ss_cold |
| Overshoot, 5 to 0.5 mA in 100 ns | at most 150 mV | 72.1 mV | ss_cold |
| Settling to 18 mV after each edge | at most 2 us | 0.19 us | ss_cold |
| Phase margin, Tian's method, 0.5 and 5 mA | at least 45 deg | 48.4 deg | ss_cold, 5 mA |
| PSRR at 10 kHz, 5 mA | at least 40 dB | 61.5 dB | ss_cold |
| PSRR at 1 MHz, 5 mA (stretch) | at least 20 dB | 28.8 dB | ss_cold |
| Start-up error 20 us after EN | at most 1 % | 0.20 % | ss_cold, 5 mA |
| Start-up overshoot | at most 5 % | below 0.001 % | every corner and sample |
| Bias within 5 % after EN | at most 10 us | 2.9 us | ss_cold |
| Quiescent current at 0.5 mA | at most 180 uA | 156.9 uA | tt |
| Output noise, 10 Hz to 1 MHz (reported) | none | 209 uVrms | tt |
| EN trip point (own row) | 0.45 to 0.95 V | 0.577 to 0.779 V | ff_hot 2.5 V, ss_cold 3.0 V |

The model row (model undershoot against the transistors) has no figure yet. The full table with every row, the project's own rows and the bench run times is in the datasheet.

## Status

The last line of `signoff run signoff/ldo.toml` today is SIGNOFF OPEN: every binding row is met on the schematic, and what is not built yet stands in signoff/pending, which CI prints. These parts are still to come: the drawn and extracted core with its own configuration, the Verilog-A model and its bench, the error budget, the planted faults, and the run at the crossings of the specification's ranges.

## Tools

The project needs the sign-off command `signoff`, installed on the machine and not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib.

## Use

| Command | What it does |
|---|---|
| `make` | every bench once at tt through `signoff sim`, then the table of results (build/table.tt.md) |
| `make test` | the gm/ID tables, pytest, and `signoff run` on each configuration in signoff/ (the test command of CI) |
| `make tables` | the gm/ID tables in tables/, from ngspice sweeps (generated by armfast/gmid.py, not committed) |
| `make plots` | the datasheet figures in doc/figures/ from the last `signoff run` (generated by doc/plots.py) |
| `python3 -m armfast.gmid show pmos tt 1 12 --id 10e-6` | one sizing point from the tables |

CI runs `bash .ci/run`, which installs what it uses, prints signoff/pending and calls `make test`. The whole `.ci/run` on a clean clone with an empty HOME took 91 s on this 8-core machine (the packages were already installed), of which `make test` took 85 s and the sign-off spec check 78 s.

## Tree

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a file |
| benches/ | ngspice testbenches, their fixture, and post.py, which turns each run's waveforms into figures |
| armfast/ | measurements (waveform reader, load edges, start-up, Tian's loop gain, PSRR) and the gm/ID tables |
| signoff/ | ldo.toml, the locked ldo.limits.toml, and pending |
| tests/ | pytest; tests/cases/ holds the inputs we wrote, with the decks that made them |
| doc/ | datasheet, design review table, design notes, figures |
