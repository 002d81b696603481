"""Model bench: block runs, parameter fit, then the Verilog-A and the transistor load steps.

Runs as a command bench at the corner that signoff sets. The blocks are simulated as
schematic subcircuits; through $SIGNOFF_NETLIST only ports, labelled nets and wire
capacitors are read, because an extracted core renumbers its devices.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.measure import MeasureError, edge_response, window_mean  # noqa: E402
from armfast.model import FitError, fit, model_card, wire_capacitance  # noqa: E402
from armfast.bench import environment, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402
from armfast.waveform import WaveformError, read_wrdata  # noqa: E402

VOUT_LEVEL = 1.8
STEP = "PWL(0 0.5m 1u 0.5m 1.1u 5m 6.1u 5m 6.2u 0.5m)"
SETTLED = (0.8e-6, 0.99e-6)

BLOCKS = """* model blocks: sub-block schematic runs for the model's parameters
.include {header}
.include {root}/netlist/ldo_bias.sp
.include {root}/netlist/ldo_error_amp.sp
.include {root}/netlist/ldo_buffer.sp
.include {root}/netlist/ldo_pass.sp
.include {root}/netlist/ldo_divider.sp
.include {root}/netlist/ldo_trim_mux.sp
.include {root}/netlist/ldo_cout.sp
.param vout_level={vout_level} light=0.5m heavy=5m
Vin vin 0 {{vdd}}
Ven en 0 {{vlogic}}

* BUFFER AND PASS AT BOTH LOADS
* A servo sets N1 for the load through a 1 F filter, so N1 is an AC ground.
{loads}
* ERROR AMPLIFIER
* N1 is held at the light-load level, on a supply of its own for the VIN coupling.
VINA vina 0 DC {{vdd}} AC 0
XBA vina 0 en enaa enba vbpa vbna ldo_bias
XEAA vina 0 vbpa enaa enba vrefa fba vsensea n1a ldo_error_amp
VREFA vrefa 0 {{vref}}
VFBA fba 0 DC {{vref}} AC 0
VSNA vsensea 0 DC {{vout_level}} AC 0
EN1A n1ad 0 slf 0 1
VN1A n1a n1ad DC 0 AC 0

* DIVIDER AND OUTPUT CAPACITOR
* The tap selector sits at code 8, its select lines low, as in every locked row.
XDIV voutd td0 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 0 ldo_divider
XMUXD vin 0 0 0 0 0 td0 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 fbd ldo_trim_mux
VD voutd 0 DC {{vout_level}} AC 0
XCO vco 0 ldo_cout
VCO vco 0 DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{dc_prints}
{ac_runs}
dc VFBA {fb_low} {fb_high} 5m
let i_n1_max = maximum(i(VN1A))
let i_n1_min = minimum(i(VN1A))
echo "i_n1_max = $&i_n1_max"
echo "i_n1_min = $&i_n1_min"
.endc
.end
"""

LOAD_FIXTURE = """XB{s} vin 0 en ena{s} enb{s} vbp{s} vbn{s} ldo_bias
XBUF{s} vin 0 vbp{s} ena{s} n1{s} gate{s} ldo_buffer
XPASS{s} vin gate{s} vout{s} gate{s} ldo_pass
VO{S} vout{s} 0 DC {{vout_level}} AC 0
BS{S} s{s} 0 V = 1.0 + 1e5 * (i(VO{S}) - {load})
RS{S} s{s} s{s}f 1meg
CS{S} s{s}f 0 1
VX{S} n1{s} s{s}f DC 0 AC 0
IG{S} 0 gate{s} DC 0 AC 0
"""

# AC runs of the block deck: the sources driven with 1 in each, and the vectors it writes.
AC_RUNS = {
    "ac_a": (("VFBA", "VXL", "VXH", "VCO", "VD"),
             ("i(VN1A)", "v(gatel)", "i(VOL)", "i(VXL)", "v(gateh)", "i(VOH)", "i(VXH)", "i(VCO)", "i(VFBA)",
              "v(fbd)")),
    "ac_b": (("VSNA", "IGL", "IGH"), ("i(VN1A)", "v(xeaa.sb)", "i(VSNA)", "v(gatel)", "v(gateh)")),
    "ac_c": (("VN1A", "VOL", "VOH"), ("i(VN1A)", "i(VOL)", "v(gatel)", "i(VOH)", "v(gateh)")),
    "ac_d": (("VINA",), ("i(VN1A)",)),
}


def ac_control():
    lines = []
    for name, (sources, vectors) in AC_RUNS.items():
        lines += [f"alter {source} acmag=1" for source in sources]
        lines += ["ac dec 1 1k 100meg", f"wrdata {name}.dat {' '.join(vectors)}"]
        lines += [f"alter {source} acmag=0" for source in sources]
    return "\n".join(lines)


# DC values of the block run, each echoed under its own name.
DC_VALUES = {
    "i(vol)": "i(VOL)", "v(gatel)": "v(gatel)", "v(n1l)": "v(n1l)",
    "i(voh)": "i(VOH)", "v(gateh)": "v(gateh)", "v(n1h)": "v(n1h)",
    "v(fbd)": "v(fbd)", "i(vd)": "i(VD)", "v(vrefs)": "v(xeaa.vrefs)",
    "up_light": "@n.xbufl.xmu.nsg13_hv_pmos[ids]",
    "sense_light": "@n.xpassl.xmsns1.nsg13_hv_pmos[ids] + @n.xpassl.xmsns2.nsg13_hv_pmos[ids]",
    "up_heavy": "@n.xbufh.xmu.nsg13_hv_pmos[ids]",
    "sense_heavy": "@n.xpassh.xmsns1.nsg13_hv_pmos[ids] + @n.xpassh.xmsns2.nsg13_hv_pmos[ids]",
}

STEP_DECK = """* model: {title}
.include {header}
{dut}
.param en0={{vlogic}} ten=1u
.include {root}/benches/fixture.inc
Vin vin 0 {{vdd}}
Ibank bank_sup bank_in {step}
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(Vin) i(Vbankm)
tran 1n 11u
wrdata {name}.dat v(vout) i(Vin) i(Vbankm)
.endc
.end
"""

TRANSISTORS = """.include {netlist}
.include {root}/netlist/ldo_regulator.sp
.include {root}/benches/select.inc
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 ldo_regulator"""

MODEL = """.include armfast_ldo.card
NDUT vin 0 vout vref en 0 0 0 0 armfast_ldo_fit"""


def fail(message):
    raise SystemExit(f"model: {message}")



def header_parameter(header, name):
    for line in Path(header).read_text().splitlines():
        words = line.strip().split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith(name + "="):
            try:
                return float(words[1].split("=", 1)[1])
            except ValueError:
                fail(f"the header's {name} is not a number: {line!r}")
    fail(f"the header sets no {name}")


def start(run, deck_name, text):
    (run / deck_name).write_text(text)
    log = open(run / deck_name.replace(".sp", ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                               env={**os.environ, "PDK": "ihp-sg13g2"})
    return process, log


def finish(run, deck_name, job):
    process, log = job
    code = process.wait()
    log.close()
    text = (run / deck_name.replace(".sp", ".log")).read_text()
    if code != 0:
        fail(f"ngspice exited with {code} on {deck_name}; see its log")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            fail(f"{deck_name}: {line.strip()}")
    return text


def echoed(text, names):
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() in names:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                fail(f"unparsed value in line {line!r}")
    missing = sorted(set(names) - set(values))
    if missing:
        fail(f"ngspice printed no value for {missing}")
    return values


def read(run, name, vectors):
    try:
        return read_wrdata(run / name, vectors)
    except (OSError, WaveformError) as error:
        fail(f"{name}: {error}")


def undershoot(data, where):
    time, vout = data["time"], data["v(vout)"]
    try:
        before = window_mean(time, vout, *SETTLED)
        if not 1.6 <= before <= 2.0:
            fail(f"{where}: VOUT {before:.4f} V before the step is not a regulated output")
        return edge_response(time, vout, 1.0e-6, 6.1e-6).dip, edge_response(time, vout, 6.1e-6, 11.0e-6).peak
    except MeasureError as error:
        fail(f"{where}: {error}")


def main():
    run = Path(environment("model", "SIGNOFF_DIR"))
    header, netlist = environment("model", "SIGNOFF_HEADER"), environment("model", "SIGNOFF_NETLIST")
    vdd = float(environment("model", "SIGNOFF_VDD"))
    vref = header_parameter(header, "vref")

    # MODEL BUILD
    osdi = run / "armfast_ldo.osdi"
    if shutil.which("openvaf") is None:
        fail("openvaf is not installed")
    built = subprocess.run(["openvaf", str(ROOT / "model/armfast_ldo.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    (run / "openvaf.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not osdi.is_file():
        fail("openvaf could not compile model/armfast_ldo.va; see openvaf.log")
    write_spiceinit(run, f"osdi '{osdi}'\n")

    # BLOCK RUNS AND THE TRANSISTOR LOAD STEP
    prints = []
    for name, expression in DC_VALUES.items():
        prints.append(f"let dc_{len(prints)} = {expression}")
        prints.append(f'echo "{name} = $&dc_{len(prints) - 1}"')
    blocks_job = start(run, "blocks.sp", BLOCKS.format(header=header, root=ROOT, vout_level=VOUT_LEVEL,
                                                       dc_prints="\n".join(prints), ac_runs=ac_control(),
                                                       loads="\n".join(
                                                           LOAD_FIXTURE.format(s=side, S=side.upper(), load=load)
                                                           for side, load in (("l", "light"), ("h", "heavy"))),
                                                       fb_low=f"{vref - 0.3:.4f}", fb_high=f"{vref + 0.3:.4f}"))
    transistor_job = start(run, "transistors.sp", STEP_DECK.format(
        title="transistor load step", header=header, root=ROOT, step=STEP, name="transistors",
        dut=TRANSISTORS.format(netlist=netlist, root=ROOT)))
    blocks_log = finish(run, "blocks.sp", blocks_job)
    finish(run, "transistors.sp", transistor_job)

    dc = echoed(blocks_log, list(DC_VALUES) + ["i_n1_max", "i_n1_min"])
    if abs(dc["v(vrefs)"] - vref) > 1e-3:
        fail(f"the amplifier's soft start sits at {dc['v(vrefs)']:.4f} V, not at VREF")
    dc.update({"vdd": vdd, "vout_level": VOUT_LEVEL,
               "i_up_light": abs(dc["up_light"]) + abs(dc["sense_light"]),
               "i_up_heavy": abs(dc["up_heavy"]) + abs(dc["sense_heavy"]),
               "i_sense_heavy": abs(dc["sense_heavy"])})
    blocks = {"dc": dc}
    for name, (_, vectors) in AC_RUNS.items():
        blocks[name] = read(run, f"{name}.dat", vectors)

    transistors = read(run, "transistors.dat", ["v(vout)", "i(Vin)", "i(Vbankm)"])
    time = transistors["time"]
    try:
        whole = {"vout": window_mean(time, transistors["v(vout)"], *SETTLED),
                 "i_vin": -window_mean(time, transistors["i(Vin)"], *SETTLED),
                 "i_load": window_mean(time, transistors["i(Vbankm)"], *SETTLED), "vref": vref}
    except MeasureError as error:
        fail(f"transistor run: {error}")

    # WIRES OF THE CORE
    # A schematic core has no wire capacitors; an extracted one must have them on both nets.
    text = Path(netlist).read_text()
    found = {net: wire_capacitance(text, net) for net in ("n1", "gate")}
    if any(seen for _, seen in found.values()) and not all(seen for _, seen in found.values()):
        fail(f"the core netlist has wire capacitors, but none on {[n for n, (_, seen) in found.items() if not seen]}")
    wires = {net: total for net, (total, _) in found.items()}
    wires["n1_vin"] = wires["n1"] - wire_capacitance(text, "n1", exclude=("vin",))[0]
    wires["gate_vout"] = wires["gate"] - wire_capacitance(text, "gate", exclude=("vout",))[0]

    # FIT AND THE MODEL'S LOAD STEP
    try:
        parameters = fit(blocks, whole, wires)
    except FitError as error:
        fail(f"parameter fit: {error}")
    (run / "armfast_ldo.card").write_text(model_card("armfast_ldo_fit", parameters))
    model_job = start(run, "model.sp", STEP_DECK.format(
        title="Verilog-A load step", header=header, root=ROOT, step=STEP, name="model", dut=MODEL))
    finish(run, "model.sp", model_job)
    model = read(run, "model.dat", ["v(vout)", "i(Vin)", "i(Vbankm)"])

    dip_transistors, peak_transistors = undershoot(transistors, "transistor load step")
    dip_model, peak_model = undershoot(model, "model load step")
    if dip_transistors <= 0:
        fail("the transistor load step shows no undershoot")

    # FIGURES
    emit("undershoot_transistor_mv", dip_transistors * 1e3)
    emit("undershoot_model_mv", dip_model * 1e3)
    emit("undershoot_error_pct", abs(dip_model - dip_transistors) / dip_transistors * 100)
    emit("overshoot_transistor_mv", peak_transistors * 1e3)
    emit("overshoot_model_mv", peak_model * 1e3)
    emit("vout_model_v", window_mean(model["time"], model["v(vout)"], *SETTLED))
    emit("gm1_us", parameters["gm1"] * 1e6)
    emit("cc_pf", parameters["c_c"] * 1e12)
    emit("c_n1_pf", (parameters["c_n1"] + parameters["c_n1_vin"]) * 1e12)
    emit("c_fb_pf", parameters["c_fb"] * 1e12)
    emit("mirror_pole_mhz", parameters["mirror_pole"] * 1e-6)
    emit("r_ob_light_ohm", 1 / parameters["g_ob_light"])
    emit("r_ob_heavy_ohm", 1 / parameters["g_ob_heavy"])
    emit("pass_exponent", parameters["pass_exponent"])
    emit("c_out_pf", parameters["c_out"] * 1e12)
    emit("divider_ratio", parameters["r_bottom"] / (parameters["r_top"] + parameters["r_bottom"]))
    emit("offset_mv", parameters["offset"] * 1e3)
    emit("iq_ua", parameters["i_quiescent"] * 1e6)


if __name__ == "__main__":
    main()
