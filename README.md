# armfast-ldo

armfast-ldo is a capless low-dropout regulator IP for the column ADC bank of an image sensor on IHP SG13G2. It turns the 2.8 V analog rail (2.5 to 3.0 V) into 1.8 V and carries 0.5 to 5 mA into 100 pF of on-chip cap_cmim, from -20 to 85 C. Its main figure is the output undershoot when a whole row of column comparators turns on, a 0.5 to 5 mA step with 100 ns edges.

The error amplifier drives the PMOS pass gate through a dynamically biased shunt-feedback buffer. The buffer is a PMOS source follower in its own n-well whose output resistance is cut by an NMOS shunt mirror. Two sense fingers of the pass array feed 1/50 of the load current into the gate node, so the buffer current, and with it the gate pole, rises with the load while the follower that loads the amplifier stays small. Every device is an sg13_hv MOS or a kit passive.

A four-bit trim moves the output in steps of about 0.5 % (9 mV), from 1.730 V at code 0 to 1.865 V at code 15, with code 8 as the untrimmed output. The divider is a tapped rppd string, and a tree of NMOS switches connects the selected tap to FB. The trim logic (rtl/ldo_trim.sv), in the kit's standard cells on the 1.2 V logic rail, synchronises the requested code and steps the output one code a clock toward it on four Gray-coded select lines.

```
 VIN ─┬────────────┬────────────────────┬──────────────────┬──────────────┐
      │            │                    │                  │              │
  ┌───┴─────┐ ┌────┴───────────┐   ┌────┴──────────┐  ┌────┴──────────┐   │
  │ldo_bias │ │ldo_error_amp   │N1 │ldo_buffer     │  │ldo_pass       │   │
EN┤const-gm ├─┤PMOS-in folded  ├───┤PMOS follower  ├──┤100 unit       │   │
  │EN rx    │ │cascode, Cc,    │   │shunt mirror   │  │fingers + 2    │   │
  │start-up │ │soft start      │   │K = 3          │  │sense fingers  │   │
  └───┬─────┘ └──┬──────┬──────┘   └───────┬───────┘  └──┬─────┬──────┘   │
      │ VBP, ENA │VREF  │FB   Cc from VSENSE   gate ─────┴─────┘ sense    │
      └──────────┘      │                                │ VOUT (force)   │
                  ┌─────┴───────┐                  ┌─────┴─────┐          │
                  │ldo_divider  ├──── VSENSE ──────┤ldo_cout   │          │
                  │rppd, 2/3    │                  │cmim 100 pF│          │
                  └─────────────┘                  └───────────┘          │
```

ldo_core holds the bias, error amplifier, buffer and pass array, and it is drawn (doc/layout.md): a gdstk script places the kit's KLayout PCells and wires them, and the core is DRC and LVS clean. ldo_regulator adds the tapped divider, the tap selector with its select receivers (ldo_trim_mux) and the output capacitor, which stay schematic, and ties VSENSE to VOUT at the capacitor. The top level armfast_ldo adds the trim logic, whose gate netlist `make logic` builds from the RTL.

| Pin | Level | Notes |
|---|---|---|
| VIN | 2.5 to 3.0 V | analog rail |
| VSS | 0 V | ground and substrate |
| VOUT | 1.8 V | 0.5 to 5 mA, 100 pF on chip |
| VREF | 1.2 V | the benches drive it through 10 kOhm |
| EN | 1.2 V logic | high enables, received on VIN |
| VDDL | 1.08 to 1.32 V | the trim logic's supply |
| RSTN | VDDL logic | low resets the code to 8 |
| CLK | VDDL logic | 0.5 to 2 MHz, 1 MHz nominal; the code steps once a period |
| TRIM0 to TRIM3 | VDDL logic | requested trim, two's complement from -8 to +7 codes, held static by the chip's register bank |

## Results

Every figure below comes from the extracted layout of ldo_core (Magic's wiring capacitance, no wire resistance), with the divider, the tap selector, the capacitor and the top levels as schematic, and was made by `make test` in the clean-clone CI run of commit f86ed71, which runs `signoff run signoff/ldo.toml` over the corners tt, ss_cold and ff_hot with the fixed-seed mismatch runs, and `signoff run signoff/ldo_core.toml`, which judges the drawn core for DRC, LVS and the undershoot row. Device figures inside the core come from benches/operating.py, which finds each device of the extracted netlist by its nets. Three rows mix sources and say so: the model row compares the Verilog-A model with the extracted core, the budget's mismatch terms come from schematic runs of the amplifier and the divider and its regulation terms from the extracted core, and the trim transient and the quiescent current run the trim logic as the kit's standard cells from their SPICE netlists (no layout). Every row of the specification runs at code 8, the reset code.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Output through enable, start-up and load steps | 1.755 to 1.845 V | 1.7971 V | ss_cold |
| Output over line, load and corners | 1.755 to 1.845 V | 1.7983 V | ss_cold, 2.5 V, 5 mA |
| Output over line, load, corners and mismatch (20 samples a corner) | 1.755 to 1.845 V | 1.7789 to 1.8159 V | ss_cold and ff_hot |
| Undershoot, 0.5 to 5 mA in 100 ns | at most 150 mV (stretch 80) | 74.7 mV | ss_cold |
| Overshoot, 5 to 0.5 mA in 100 ns | at most 150 mV | 78.1 mV | ss_cold |
| Settling to 18 mV after each edge | at most 2 us | 0.21 us | ss_cold |
| Phase margin, Tian's method, 0.5 and 5 mA | at least 45 deg | 55.2 deg | ss_cold, 5 mA |
| PSRR at 10 kHz, 5 mA | at least 40 dB | 60.8 dB | ss_cold |
| PSRR at 1 MHz, 5 mA (stretch) | at least 20 dB | 39.5 dB | tt |
| Start-up error 20 us after EN, with mismatch | at most 1 % | 0.25 % | ss_cold, 5 mA |
| Start-up overshoot, with mismatch | at most 5 % | below 0.001 % | every corner and sample |
| Bias within 5 % after EN | at most 10 us | 3.0 us | ss_cold |
| Quiescent current at 0.5 mA, trim logic present and in reset | at most 180 uA | 159.9 uA | tt |
| Output noise, 10 Hz to 1 MHz (reported) | none | 211 uVrms | tt |
| Model undershoot against the transistors | at most 20 % | 8.1 % | ff_hot |
| Error budget, linear sum of the 3-sigma and regulation terms (stretch) | at most 45 mV | 24.7 mV | ss_cold |
| Core area (reported) | none | 20,483 um2 | drawn ldo_core |
| EN trip point (own row) | 0.45 to 0.95 V | 0.577 to 0.779 V | ff_hot 2.5 V, ss_cold 3.0 V |

The trim rows are the project's own. The trim search steps the whole regulator through the 16 codes at 0.5 mA, and the trim transient runs the whole circuit with the logic at transistor level.

| Trim row | Limit | Worst figure | Where |
|---|---|---|---|
| Each step, code c to c + 1, with 20 mismatch samples a corner | 0.25 to 0.75 % of VOUT | 0.452 to 0.545 % | every corner |
| Code 15 above code 8 | at least 3.3 % | 3.620 % | ss_cold |
| Code 0 below code 8 | at least 3.5 % | 3.833 % | ss_cold |
| Best code against 1.8 V, nominal and 20 mismatch samples a corner | within 5 mV | 4.57 mV | tt, one sample |
| Best code against 1.8 V with VREF at 1.176 and 1.224 V | within 5 mV | 0.48 mV | tt |
| Phase margin at codes 0 and 15, 0.5 and 5 mA | at least 45 deg | 55.0 deg | ss_cold, code 0, 5 mA |
| Select receiver trip point, VIN 2.5 and 3.0 V | 0.45 to 0.95 V | 0.657 to 0.844 V | ff_hot 2.5 V, ss_cold 3.0 V |
| Trim transient: lines after reset, steps of a four-up and an eight-down write | 0 lines high, 4 and 8 steps, each 4.5 to 13.5 mV | 8.67 to 9.35 mV | ss_cold, ff_hot |
| Trim transient: output beyond the plateaus | at most 15 mV | 6.8 mV | ff_hot |
| Logic bench on the model: failures, unknown outputs after reset | 0 and 0 | 0 and 0 (780 checks) | one corner |
| Trim logic through the flow: router and KLayout DRC, antenna violations | 0 | 0 | |
| Trim logic through the flow: worst setup and hold slack at slow and fast, 5 % derate | at least 0 | 0.100 ns (hold, fast) | |
| Phase margin at 0.05 mA and at zero load (stretch) | at least 45 deg | -0.9 to 16.8 deg | ff_hot, zero load |

The model row compares the Verilog-A model (model/armfast_ldo.va), whose parameters benches/model.py fits from schematic block runs and the extracted netlist's ports and labelled nets at the same corner, with the transistors on the same load step. The error budget comes from benches/budget.py. The full table with every row and the project's own rows is in the datasheet, and the runs at the crossings of the ranges are in doc/crossings.md.

## Status

The last line of `signoff run signoff/ldo.toml` and of `signoff run signoff/ldo_core.toml` is SIGNOFF PASS. Every row of the specification and every trim row is built and met at every corner, on the extracted core. The four planted faults (two in the schematic blocks around the core, one in the layout, one in the trim logic) are each caught by the row they aim at. signoff/pending holds one entry: the second 1.2 V output is not built yet.

## Tools

The project needs the sign-off command `signoff`, installed on the machine and not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, OpenVAF (which compiles the Verilog-A model), KLayout (whose kit PCells draw the devices), Magic and Netgen (which the sign-off uses for extraction and LVS), Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (for the trim logic), and Python 3 with numpy, scipy, pytest, matplotlib, gdstk and the klayout module.

## Use

| Command | What it does |
|---|---|
| `make` | the GDS, then every bench once at tt through `signoff sim`, then the table of results (build/table.tt.md) |
| `make test` | the gm/ID tables, pytest, the model build, the GDS, the own rule check, the blocks' DRC and LVS, and `signoff run` on each configuration in signoff/ (the test command of CI) |
| `make model` | build/model/armfast_ldo.osdi from model/armfast_ldo.va with OpenVAF, for chip-level decks (the model bench compiles its own copy) |
| `make gds` | build/gds/ldo_core.gds and each block's GDS, from layout/ldo_core.py (generated, not committed) |
| `make rules` | layout/rules.py on the core: LU.b and the wide-line spacing rules |
| `make blocks` | DRC and LVS of each drawn block on its own (layout/blocks.toml) |
| `make crossings` | the short benches at the crossings of the ranges, outside CI, recorded in doc/crossings.md |
| `make tables` | the gm/ID tables in tables/, from ngspice sweeps (generated by armfast/gmid.py, not committed) |
| `make plots` | the datasheet figures in doc/figures/ from the last `signoff run` (generated by doc/plots.py) |
| `make figure` | doc/figures/ldo_core.png from the GDS (generated by layout/plot.py) |
| `make logic` | build/logic/ldo_trim.sp, the trim logic as a subcircuit of the kit's standard cells, from the flow's synthesis of rtl/ldo_trim.sv (generated by armfast/gates.py, not committed) |
| `make flow` | the trim logic through the OpenROAD flow into build/flow, with its DRC, antenna and slack figures (benches/flow.py) |
| `python3 benches/trim_gates.py` | the netlist of `make logic` at transistor level in ngspice, stepping from code 8 to code 12 |
| `python3 -m armfast.gmid show pmos tt 1 12 --id 10e-6` | one sizing point from the tables |

CI runs `bash .ci/run`, which installs what it uses, prints signoff/pending and calls `make test`. The clean-clone run of commit f86ed71 with an empty HOME took 28.0 minutes on this 8-core machine (the packages were already installed), with `make test` at 1,675 s: 15 s of pytest, about 10 s for the blocks' checks, 1,531 s for the spec check of ldo.toml and 40 s for its three faults, and 57 s for the spec rows of ldo_core.toml. The spec check of ldo.toml now holds the trim search (65 runs), three trim transients with the logic at transistor level (up to 578 s each) and the flow. The datasheet lists each bench's run time.

## Tree

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a file |
| benches/ | ngspice testbenches, their fixture and its select and logic drives, post.py, which turns each run's waveforms into figures, and the command benches operating.py (device operating points), noise.py (output noise and its contributors), model.py (model fit and the two load steps), budget.py (error budget), trim_search.py (the regulator at every code), logic.py (the Icarus reset test and the self-checking bench of the logic on the model, with its decks in benches/logic/) and flow.py (the logic through the OpenROAD flow) |
| armfast/ | measurements (waveform reader, load edges, start-up, Tian's loop gain, PSRR, the trim's code table and plateaus), the logic bench's reference model and checker, the converter from the synthesised Verilog to a SPICE subcircuit, the command benches' shared steps, the netlist reader that finds devices by their nets, the model fit, the error budget's arithmetic, the noise ranking, and the gm/ID tables |
| rtl/ | the trim logic, ldo_trim, in SystemVerilog |
| model/ | the Verilog-A model of the regulator with its four select lines |
| layout/ | the gdstk layout of ldo_core, one file a block, the PCell maker, the own rule check, the block configuration and the layout plot |
| signoff/ | ldo.toml, ldo_core.toml, the locked limits files, and pending |
| crossings/ | the configuration and the record script of `make crossings` |
| flow/ | the OpenROAD flow's configuration, constraints and scripts for the trim logic |
| tests/ | pytest; tests/cases/ holds the inputs we wrote, with the decks and scripts that made them; tests/faults/ holds the planted faults |
| doc/ | datasheet, layout note, crossings record, design review table, design notes, figures |
