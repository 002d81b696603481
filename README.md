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

A second output, VOUT2 at 1.2 V for 0.2 to 2 mA into 50 pF of on-chip cap_cmim, has its own enable EN2 and shares the bias and VREF. Its channel, ldo_channel2, is the same amplifier, buffer and pass array at its own sizes (subcircuit parameters, not copies), with VOUT2 fed straight back to the amplifier, so it has no divider and no trim. The bias runs while EN or EN2 is high. Each channel takes its bias through a leg that its own enable switches, so a disabled channel draws nothing from the shared bias, and each runs its own ready delay and a soft start that draws under 1 uA from VREF.

```
          ┌───────────────────────────── ldo_dual ─────────────────────────────┐
 VIN ─────┤  ldo_regulator                                                     │
 VREF ────┤  ┌─────────────────────────── ldo_core (drawn) ───┐                │
 EN ──────┼──┤ ldo_bias: EN and EN2 receivers, const-gm,      │  divider,      ├── VOUT   1.8 V
 EN2 ─────┼──┤ one switched leg a channel; channel 1          │  tap selector, │   0.5 to 5 mA
 SEL0..3 ─┼──┤ (amplifier, buffer, pass array)                │  100 pF        │
          │  └──────┬─────────────────────────────────────────┘                │
          │         │ VBN, ENA2, ENB2                                          │
          │  ┌──────┴───────── ldo_channel2 (drawn) ──────────┐                │
          │  │ amplifier at unity feedback, buffer, pass      │  50 pF         ├── VOUT2  1.2 V
          │  │ array of 24 fingers, 4 pF on VBN, 2.5 uA sink  │  (ldo_cout)    │   0.2 to 2 mA
          │  └────────────────────────────────────────────────┘                │
          └────────────────────────────────────────────────────────────────────┘
```

ldo_core holds the bias, error amplifier, buffer and pass array, and it is drawn (doc/layout.md): a gdstk script places the kit's KLayout PCells and wires them, and the core is DRC and LVS clean. ldo_regulator adds the tapped divider, the tap selector with its select receivers (ldo_trim_mux) and the output capacitor, which stay schematic, and ties VSENSE to VOUT at the capacitor. ldo_channel2 is drawn by the same block scripts, and ldo_dual joins the two with the 50 pF capacitor of VOUT2. The top level armfast_ldo adds the trim logic, whose gate netlist `make logic` builds from the RTL. ldo_dual takes ldo_core and ldo_channel2 as leaf cells, so a deck includes netlist/ldo_core.sp and netlist/ldo_channel2.sp (or their extracted netlists) before netlist/armfast_ldo.sp.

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
| EN2 | 1.2 V logic | high enables the second output, received on VIN |
| VOUT2 | 1.2 V | 0.2 to 2 mA, 50 pF on chip |

## Results

Every figure below comes from the extracted layouts of ldo_core and ldo_channel2 (Magic's wiring capacitance, no wire resistance), with the divider, the tap selector, the capacitors and the top levels as schematic, and was made by `signoff run signoff/ldo.toml --only spec` of commit 832f76c on this 8-CPU machine (2026-12-25, 15:35) over the corners tt, ss_cold and ff_hot with the fixed-seed mismatch runs; in the clean-clone CI run named in the section Use, `make test` runs the same check with `signoff run signoff/ldo_channel2.toml`, which judges the drawn channel 2 for DRC and LVS, and `signoff run signoff/ldo_core.toml`, which judges the drawn core for DRC, LVS and the undershoot row. Device figures inside the core come from benches/operating.py, which finds each device of the extracted netlist by its nets. Three rows mix sources and say so: the model rows compare the Verilog-A model with the extracted channels, the budget's mismatch terms come from schematic runs of the amplifier and the divider and its regulation terms from the extracted core, and the trim transient and the quiescent currents run the trim logic as the kit's standard cells from their SPICE netlists (no layout). Every row runs at code 8, the reset code. Every bench of VOUT runs the whole analog, ldo_dual with channel 2 present and EN2 low, and the quiescent current and the trim transient run the whole armfast_ldo; the benches of VOUT2 and of cross-regulation run ldo_dual. VOUT2's limits are the project's own rows for the second output.

| Row | VOUT limit | VOUT worst | VOUT2 limit | VOUT2 worst |
|---|---|---|---|---|
| Output over line, load and corners | 1.755 to 1.845 V | 1.7983 V (ss_cold, 2.5 V, 5 mA) | 1.170 to 1.230 V | 1.1988 V (ss_cold, 2.5 V, 2 mA) |
| Output over line, load, corners and mismatch | 1.755 to 1.845 V | 1.7777 to 1.8173 V (20 samples a corner) | 1.170 to 1.230 V | 1.1960 to 1.2056 V (10 samples a corner) |
| Output settled after enable, start-up and each load step | 1.755 to 1.845 V | 1.7980 V (ss_cold) | | |
| Undershoot, full load step in 100 ns | at most 150 mV (stretch 80) | 58.7 mV (ss_cold) | at most 100 mV | 63.6 mV (ss_cold) |
| Overshoot, full load step down in 100 ns | at most 150 mV | 69.5 mV (ss_cold) | at most 100 mV | 76.2 mV (ss_cold) |
| Settling after each edge | to 18 mV in 2 us | 0.14 us | to 12 mV in 2 us | 0.16 us |
| Phase margin, Tian's method, light and full load | at least 45 deg | 51.5 deg (ss_cold, 5 mA) | at least 45 deg | 50.6 deg (ss_cold, 2 mA) |
| Lowest phase below the crossover (own row) | at least -175 deg | -168.8 deg (ff_hot, 0.5 mA) | at least -175 deg | -168.4 deg (ff_hot, 0.2 mA) |
| PSRR at 10 kHz, full load | at least 40 dB | 53.0 dB (ss_cold) | at least 40 dB | 55.0 dB (ss_cold) |
| PSRR at 1 MHz, 5 mA (stretch) | at least 20 dB | 39.3 dB (ff_hot) | | |
| Start-up error 20 us after the enable, with mismatch | at most 1 % | 0.14 % (ss_cold) | at most 1 % | 0.062 % (ss_cold) |
| Start-up overshoot, with mismatch | at most 5 % | below 0.001 % | at most 5 % | 0.16 % (ss_cold) |
| Soft-start current from VREF (own row) | at most 1 uA | 0.87 uA (ff_hot) | at most 1 uA | 0.87 uA (ff_hot) |
| Bias within 5 % after EN | at most 10 us | 1.33 us (ss_cold; channel 2's 4 pF on VBN) | | |
| Quiescent current at light load, tt, the other channel present and disabled | at most 180 uA (0.5 mA, trim logic in reset) | 167.1 uA | at most 100 uA (0.2 mA, bias included) | 98.7 uA |
| Output noise, 10 Hz to 1 MHz (reported) | none | 231 uVrms (tt) | | |
| Model undershoot against the transistors | at most 20 % | 7.5 % (ff_hot) | at most 20 % | 2.5 % (ss_cold) |
| Error budget, linear sum (stretch) | at most 45 mV | 23.4 mV (ff_hot) | | |
| Area (reported) | none | 20,483 um2 (drawn ldo_core, with the bias) | none | 21,245 um2 (drawn ldo_channel2) |
| EN trip point (own row) | 0.45 to 0.95 V | 0.577 to 0.779 V | | |

Cross-regulation, with VIN fed through 1 Ohm, every corner (own rows, each at most 10 mV): a 0.5 to 5 mA step on VOUT moves VOUT2 by at most 0.23 mV, a 0.2 to 2 mA step on VOUT2 moves VOUT by at most 0.09 mV, EN2 rising and falling moves VOUT at 5 mA by at most 5.0 mV, and EN falling and rising moves VOUT2 at 2 mA by at most 8.6 mV.

The trim rows are the project's own. The trim search steps the whole regulator through the 16 codes at 0.5 mA, and the trim transient runs the whole circuit with the logic at transistor level.

| Trim row | Limit | Worst figure | Where |
|---|---|---|---|
| Each step, code c to c + 1, with 20 mismatch samples a corner | 0.25 to 0.75 % of VOUT | 0.459 to 0.548 % | every corner |
| Code 15 above code 8 | at least 3.3 % | 3.615 % | ss_cold, one sample |
| Code 0 below code 8 | at least 3.5 % | 3.832 % | ss_cold, one sample |
| Best code against 1.8 V, nominal and 20 mismatch samples a corner | within 5 mV | 4.42 mV | tt, one sample |
| Best code against 1.8 V with VREF at 1.176 and 1.224 V | within 5 mV | 0.47 mV | tt |
| Phase margin at codes 0 and 15, 0.5 and 5 mA | at least 45 deg | 51.3 deg | ss_cold, code 0, 5 mA |
| Lowest phase below the crossover at codes 0 and 15, 0.5 and 5 mA | at least -175 deg | -169.5 deg | ff_hot, code 0, 0.5 mA |
| Select receiver trip point, VIN 2.5 and 3.0 V | 0.45 to 0.95 V | 0.657 to 0.844 V | ff_hot 2.5 V, ss_cold 3.0 V |
| Trim transient: lines after reset, steps of a four-up and an eight-down write | 0 lines high, 4 and 8 steps, each 4.5 to 13.5 mV | 8.67 to 9.35 mV | ss_cold, ff_hot |
| Trim transient: output beyond the plateaus | at most 15 mV | 0.89 mV | ff_hot |
| Logic bench on the model: failures, unknown outputs after reset | 0 and 0 | 0 and 0 (780 checks) | one corner |
| Trim logic through the flow: router and KLayout DRC, antenna violations | 0 | 0 | |
| Trim logic through the flow: worst setup and hold slack at slow and fast, 5 % derate | at least 0 | 0.100 ns (hold, fast) | |
| Phase margin at 0.05 mA and at zero load (stretch), VOUT / VOUT2 at 0.02 mA and zero load | at least 45 deg | 8.9 deg / 13.2 deg | ff_hot, zero load |

The model rows compare the Verilog-A model (model/armfast_ldo.va), whose parameters benches/model.py fits for each channel from schematic block runs and the extracted netlists' ports and labelled nets at the same corner, with the transistors on the same load step. The error budget comes from benches/budget.py. The full table with every row and the project's own rows is in the datasheet, and the runs at the crossings of the ranges, made before the second output, are in doc/crossings.md; a run with both outputs reached two of the five crossings (design review, SO5).

## Status

Every row of the specification, every trim row and every row of the second output is built and met at every corner on the extracted core and channel 2, with every VOUT bench on the whole analog: in the spec check of commit 832f76c (2026-12-25, 15:35) 80 of the 81 items of ldo.toml passed, and the clean-clone CI run of commit 239ef56 gave the same (SIGNOFF OPEN on ldo.toml, SIGNOFF PASS on ldo_channel2.toml and ldo_core.toml). The operating point converges without rshunt and without ngspice's transient fall-back in the four states of EN and EN2 at every corner (rows op_en_*). DRC and LVS of both drawn cells are clean. The five planted faults are each caught by the row they aim at. signoff/pending holds two entries. op_resistive_supply: with EN high, EN2 low and VIN fed through 1 Ohm the operating point still falls back at tt and ss_cold, and over mismatch three benches start their operating points from nodesets (design note "Operating point with a channel, a receiver or the bias disabled"). ci_time: CI takes about an hour on this machine against the 30 minutes of the design review's finding LM4, and the spec check's summed run time is 1.08 times that of commit 538a3cf, not the half that SO4 asks (design note "CI time").

## Tools

The project needs the sign-off command `signoff`, installed on the machine and not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, OpenVAF (which compiles the Verilog-A model), KLayout (whose kit PCells draw the devices), Magic and Netgen (which the sign-off uses for extraction and LVS), Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (for the trim logic), and Python 3 with numpy, scipy, pytest, matplotlib, gdstk and the klayout module. The system's Python refuses pip installs, so the Makefile installs these packages, at fixed versions, into a virtual environment of its own (build/venv, made from /usr/bin/python3, which needs apt's python3-venv). To run a script by hand outside make, put build/venv/bin first on PATH.

## Use

On a machine with the tools above, a clean clone needs two commands, `make` and then `make test`. A clean-clone `make` with only the system directories on PATH and an empty HOME ran all 27 benches in 1,995 s on this 8-CPU machine (2026-12-25, with `make crossings` running alongside for its first 22 minutes); while the row op_resistive_supply is open, `make` prints the table and then fails naming op_supply. Before any step that runs Python, the Makefile makes build/venv once and puts its bin first on PATH for every recipe, so the benches' scripts run as `python3` from it. Each target builds what its decks include (the GDS and the trim logic's gate netlist) as files, and remakes them only when their sources change.

| Command | What it does |
|---|---|
| `make` | build/venv, the GDS and the trim logic's gate netlist, then every bench of signoff/ldo.toml once at tt through `signoff sim`, in the file's order, then the table of results (build/table.tt.md) |
| `make benches BENCHES="accuracy out2_loop"` | the same for the named benches only; `JOBS=2` limits the runs side by side, here and in `make signoff` |
| `make test` | the gm/ID tables, pytest, the model build, the GDS, the gate netlist, the own rule check, the blocks' DRC and LVS, and `signoff run` on each configuration in signoff/ (the test command of CI) |
| `make venv` | build/venv from /usr/bin/python3 with numpy, scipy, pytest, matplotlib, gdstk and klayout; a missing python3 or python3-venv stops it with the package to install (`SYSTEM_PYTHON` names another interpreter) |
| `make model` | build/model/armfast_ldo.osdi from model/armfast_ldo.va with OpenVAF, for chip-level decks (the model bench compiles its own copy) |
| `make gds` | build/gds/ldo_core.gds, build/gds/ldo_channel2.gds and each block's GDS, from layout/ldo_core.py and layout/ldo_channel2.py (generated, not committed) |
| `make rules` | layout/rules.py on the core and on channel 2: LU.b and the wide-line spacing rules |
| `make blocks` | DRC and LVS of each drawn block on its own (layout/blocks.toml) |
| `make crossings` | the short benches of both outputs, of cross-regulation and of the enable states at the crossings of the ranges in crossings/ldo_crossings.toml, outside CI, recorded in doc/crossings.md with each row's limit |
| `make tables` | the gm/ID tables in tables/, from ngspice sweeps (generated by armfast/gmid.py, not committed) |
| `make plots` | the datasheet figures in doc/figures/ from the last `signoff run` (generated by doc/plots.py) |
| `make figure` | doc/figures/ldo_core.png and doc/figures/ldo_channel2.png from the GDS (generated by layout/plot.py) |
| `make logic` | build/logic/ldo_trim.sp, the trim logic as a subcircuit of the kit's standard cells, from the flow's synthesis of rtl/ldo_trim.sv (generated by armfast/gates.py, not committed) |
| `make flow` | the trim logic through the OpenROAD flow into build/flow, with its DRC, antenna and slack figures (benches/flow.py) |
| `python3 benches/trim_gates.py` | the netlist of `make logic` at transistor level in ngspice, stepping from code 8 to code 12 (with build/venv/bin first on PATH) |
| `python3 -m armfast.gmid show pmos tt 1 12 --id 10e-6` | one sizing point from the tables (with build/venv/bin first on PATH) |

CI runs `bash .ci/run`, which installs make and python3-venv from apt, makes a fresh build/venv with `make venv`, prints signoff/pending and calls `make test`. The clean-clone run of commit 239ef56, with PATH holding only the system's directories and an empty HOME, passed (SIGNOFF OPEN on ldo.toml, whose one open item is op_resistive_supply, and SIGNOFF PASS on ldo_channel2.toml and ldo_core.toml) in 3,541 s on this 8-CPU machine, with `make test` at 3,521 s, of which pytest took 17 s, the spec check of ldo.toml 3,303 s and its four faults 68 s (the configurations' own check times as their reports print them). That run ran four ngspice runs side by side, which proved slower than eight, and from 2,820 s into the spec check it shared the machine with `make crossings` and a clean-clone `make` (design note "CI time", attempt 3); with eight side by side and nothing else running the same spec check took 2,017 s. Either way it misses the 30 minutes of the design review's finding LM4, which stays open in signoff/pending. The datasheet lists each bench's run time for this commit's tree and for commit 538a3cf.

## Tree

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a file |
| benches/ | ngspice testbenches, their fixture and its select and logic drives, post.py, which turns each run's waveforms into figures, and the command benches operating.py (device operating points), noise.py (output noise and its contributors), model.py (model fit and the two load steps), budget.py (error budget), trim_search.py (the regulator at every code), logic.py (the Icarus reset test and the self-checking bench of the logic on the model, with its decks in benches/logic/) and flow.py (the logic through the OpenROAD flow) |
| armfast/ | measurements (waveform reader, load edges, start-up, Tian's loop gain, PSRR, the trim's code table and plateaus), the logic bench's reference model and checker, the converter from the synthesised Verilog to a SPICE subcircuit, the command benches' shared steps, the netlist reader that finds devices by their nets, the model fit, the error budget's arithmetic, the noise ranking, and the gm/ID tables |
| rtl/ | the trim logic, ldo_trim, in SystemVerilog |
| model/ | the Verilog-A model of both outputs with the four select lines |
| layout/ | the gdstk layouts of ldo_core and ldo_channel2, one file a block with the channel's sizes as parameters, the PCell maker, the own rule check, the block configuration and the layout plot |
| signoff/ | ldo.toml, ldo_core.toml, ldo_channel2.toml, the locked limits files, and pending |
| crossings/ | the configuration and the record script of `make crossings` |
| flow/ | the OpenROAD flow's configuration, constraints and scripts for the trim logic |
| tests/ | pytest; tests/cases/ holds the inputs we wrote, with the decks and scripts that made them; tests/faults/ holds the planted faults |
| doc/ | datasheet, layout note, crossings record, design review table, design notes, figures |
