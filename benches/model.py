"""Model bench: block runs, parameter fit, then the Verilog-A and the transistor load steps.

Runs as a command bench at the corner that signoff sets, for both outputs. The blocks are
simulated as schematic subcircuits; through $SIGNOFF_NETLIST only ports, labelled nets and
wire capacitors are read, because an extracted core renumbers its devices.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.measure import MeasureError, edge_response, window_mean  # noqa: E402
from armfast.model import FitError, fit, fit_unity, model_card, wire_capacitance  # noqa: E402
from armfast.bench import environment, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402
from armfast.waveform import WaveformError, read_wrdata  # noqa: E402

STEP = "PWL(0 0.5m 1u 0.5m 1.1u 5m 6.1u 5m 6.2u 0.5m)"
STEP2 = "PWL(0 0.2m 1u 0.2m 1.1u 2m 6.1u 2m 6.2u 0.2m)"
SETTLED = (0.8e-6, 0.99e-6)
AT_ONCE = 3
MIN_LOAD2 = 2.5e-6  # XMBL of ldo_channel2, which the blocks leave out

BLOCKS = """* model blocks: sub-block schematic runs for the model's parameters
.include {header}
.include {root}/netlist/ldo_bias.sp
.include {root}/netlist/ldo_error_amp.sp
.include {root}/netlist/ldo_buffer.sp
.include {root}/netlist/ldo_pass.sp
.include {root}/netlist/ldo_divider.sp
.include {root}/netlist/ldo_trim_mux.sp
.include {root}/netlist/ldo_cout.sp
.param vout_level={vout_level} light={light} heavy={heavy}
Vin vin 0 {{vdd}}
Ven en 0 {{vlogic}}

* BUFFER AND PASS AT BOTH LOADS
* A servo sets N1 for the load through a 1 F filter, so N1 is an AC ground.
{loads}
* ERROR AMPLIFIER
* N1 is held at the light-load level, on a supply of its own for the VIN coupling.
VINA vina 0 DC {{vdd}} AC 0
XBA vina 0 {bias_a} vbpa vbna ldo_bias
XEAA vina 0 vbna vbpla enaa enba vrefa fba vsensea n1a ldo_error_amp{amplifier}
VREFA vrefa 0 {{vref}}
VFBA fba 0 DC {{vref}} AC 0
VSNA vsensea 0 DC {{vout_level}} AC 0
EN1A n1ad 0 slf 0 1
VN1A n1a n1ad DC 0 AC 0

* OUTPUT CAPACITOR
XCO vco 0 ldo_cout{capacitor}
VCO vco 0 DC 0 AC 0
{divider}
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

DIVIDER = """
* DIVIDER
* The tap selector sits at code 8, its select lines low, as in every locked row.
XDIV voutd fbd td0 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 0 ldo_divider
XMUXD vin 0 0 0 0 0 td0 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 fbd ldo_trim_mux
VD voutd 0 DC {{vout_level}} AC 0

* FEEDFORWARD CAPACITOR
* A second divider with VOUT grounded: its FB pin reaches only the capacitor.
XDIVF 0 ffd {float_taps} 0 ldo_divider
VFF ffd 0 DC 0 AC 0
"""

# The buffer takes the bias unit VBP here, which has the same ratio as the amplifier's own leg in the core.
LOAD_FIXTURE = """XB{s} vin 0 {bias} vbp{s} vbn{s} ldo_bias
XBUF{s} vin 0 vbp{s} ena{s} n1{s} gate{s} ldo_buffer{buffer}
XPASS{s} vin gate{s} vout{s} gate{s} ldo_pass{pass_array}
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
    "ac_d": (("VINA", "VFF"), ("i(VN1A)", "i(VFF)")),
}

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

# Channel 2 has no divider, so its deck leaves out these sources and vectors.
DIVIDER_ONLY = {"VD", "VFF", "v(fbd)", "i(VFF)", "i(vd)"}


def ac_runs(divider):
    return {name: tuple(tuple(item for item in part if divider or item not in DIVIDER_ONLY) for part in run)
            for name, run in AC_RUNS.items()}


def dc_values(divider):
    return {name: value for name, value in DC_VALUES.items() if divider or name not in DIVIDER_ONLY}


def ac_control(divider, suffix):
    lines = []
    for name, (sources, vectors) in ac_runs(divider).items():
        lines += [f"alter {source} acmag=1" for source in sources]
        lines += ["ac dec 1 1k 100meg", f"wrdata {name}{suffix}.dat {' '.join(vectors)}"]
        lines += [f"alter {source} acmag=0" for source in sources]
    return "\n".join(lines)


# The step stays at 1 ns, as in the load-step bench: a 2 ns cap halved the transistor runs
# but read either output's undershoot 0.16 mV deeper at tt.
STEP_DECK = """* model: {title}
.include {header}
{dut}
.param en0={{vlogic}} ten=1u
.include {root}/benches/fixture.inc
Vin vin 0 {{vdd}}
{loads}
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 1n 11u
wrdata {name}.dat {vectors}
.endc
.end
"""

LOADS = "Ibank bank_sup bank_in {step}"

# VOUT holds 0.5 mA while VOUT2 steps.
LOADS2 = """.include {root}/benches/fixture2.inc
Ven2 en2 0 {{vlogic}}
Ibank bank_sup bank_in DC 0.5m
Ibank2 bank_sup bank2_in {step}"""

# ldo_dual takes ldo_core and ldo_channel2 from the sign-off netlist.
TRANSISTORS = """.include {netlist}
.include {root}/netlist/ldo_dual.sp
.include {root}/benches/select.inc
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 {en2} vout2 ldo_dual{idle}"""

# With EN2 low, VOUT2 holds its minimum load, which then draws nothing.
IDLE2 = """
.include {root}/benches/fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m"""

MODEL = """.include armfast_ldo.card
NDUT vin 0 vout vref en 0 0 0 0 {en2} vout2 armfast_ldo_fit"""


@dataclass(frozen=True)
class Channel:
    tag: str          # file and figure suffix
    output: str
    level: float      # regulated output, V
    light: str
    heavy: str
    step: str
    cell: str         # the drawn cell that holds the channel's amplifier, buffer and pass array
    capacitor: tuple  # schematic and instance of the output capacitor
    bias: str         # EN, EN2 and enable outputs of ldo_bias; the channel takes ena and enb
    divider: bool
    loads: str
    en2: str          # EN2 of the whole analog: low for channel 1's runs
    idle: str         # loads of the transistor run alone


CHANNELS = (
    Channel("", "vout", 1.8, "0.5m", "5m", STEP, "ldo_core", ("ldo_regulator", "XCOUT"),
            "en 0 ena{s} enb{s} ena2{s} enb2{s}", True, LOADS, "0", IDLE2),
    Channel("2", "vout2", 1.2, "0.2m", "2m", STEP2, "ldo_channel2", ("ldo_dual", "XCOUT2"),
            "0 en ena1{s} enb1{s} ena{s} enb{s}", False, LOADS2, "en2", ""),
)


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


def sizes(cell, instance):
    """The parameters that a schematic gives one instance, as a suffix for the deck's own instance."""
    schematic = ROOT / "netlist" / f"{cell}.sp"
    for line in schematic.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper() == instance.upper():
            return "".join(f" {word}" for word in words if "=" in word)
    fail(f"{schematic.name} has no instance {instance}")


def subcircuit(text, name):
    """The body of one subcircuit in a netlist, or None."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", text)
    return match[0] if match else None


def blocks_deck(channel, header, vref):
    prints = []
    for name, expression in dc_values(channel.divider).items():
        prints.append(f"let dc_{len(prints)} = {expression}")
        prints.append(f'echo "{name} = $&dc_{len(prints) - 1}"')
    loads = "\n".join(LOAD_FIXTURE.format(s=side, S=side.upper(), load=load, bias=channel.bias.format(s=side),
                                          buffer=sizes(channel.cell, "XBUF"), pass_array=sizes(channel.cell, "XPASS"))
                      for side, load in (("l", "light"), ("h", "heavy")))
    divider = DIVIDER.format(float_taps=" ".join(f"tf{code}" for code in range(16))) if channel.divider else ""
    return BLOCKS.format(header=header, root=ROOT, vout_level=channel.level, light=channel.light,
                         heavy=channel.heavy, bias_a=channel.bias.format(s="a"),
                         amplifier=sizes(channel.cell, "XEA"), capacitor=sizes(*channel.capacitor),
                         divider=divider, dc_prints="\n".join(prints),
                         ac_runs=ac_control(channel.divider, channel.tag), loads=loads,
                         fb_low=f"{vref - 0.3:.4f}", fb_high=f"{vref + 0.3:.4f}")


def step_deck(channel, title, name, header, dut):
    vectors = f"v({channel.output}) i(Vin) i(Vbank{channel.tag}m)"
    return STEP_DECK.format(title=title, header=header, root=ROOT, name=name, vectors=vectors, dut=dut,
                            loads=channel.loads.format(root=ROOT, step=channel.step))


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


def run_all(run, decks):
    """Run the decks, AT_ONCE at a time, and hand back their logs by deck name."""
    with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
        jobs = {name: pool.submit(lambda name, text: finish(run, name, start(run, name, text)), name, text)
                for name, text in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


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


def excursions(channel, data, where):
    time, vout = data["time"], data[f"v({channel.output})"]
    try:
        before = window_mean(time, vout, *SETTLED)
        if abs(before - channel.level) > 0.2:
            fail(f"{where}: {channel.output.upper()} {before:.4f} V before the step is not a regulated output")
        return edge_response(time, vout, 1.0e-6, 6.1e-6).dip, edge_response(time, vout, 6.1e-6, 11.0e-6).peak
    except MeasureError as error:
        fail(f"{where}: {error}")


def block_results(run, channel, log, vdd, vref):
    dc = echoed(log, list(dc_values(channel.divider)) + ["i_n1_max", "i_n1_min"])
    if abs(dc["v(vrefs)"] - vref) > 1e-3:
        fail(f"the amplifier's soft start sits at {dc['v(vrefs)']:.4f} V, not at VREF")
    dc.update({"vdd": vdd, "vout_level": channel.level,
               "i_up_light": abs(dc["up_light"]) + abs(dc["sense_light"]),
               "i_up_heavy": abs(dc["up_heavy"]) + abs(dc["sense_heavy"]),
               "i_sense_heavy": abs(dc["sense_heavy"])})
    blocks = {"dc": dc}
    for name, (_, vectors) in ac_runs(channel.divider).items():
        blocks[name] = read(run, f"{name}{channel.tag}.dat", vectors)
    return blocks


def settled(channel, data, vref, where):
    time = data["time"]
    try:
        return {"vout": window_mean(time, data[f"v({channel.output})"], *SETTLED),
                "i_vin": -window_mean(time, data["i(Vin)"], *SETTLED),
                "i_load": window_mean(time, data[f"i(Vbank{channel.tag}m)"], *SETTLED), "vref": vref}
    except MeasureError as error:
        fail(f"{where}: {error}")


def wires_of(channel, core):
    """Extracted wire capacitance on the channel's n1 and gate. A schematic has none; an extraction must
    have them on both nets."""
    found = {net: wire_capacitance(core, net) for net in ("n1", "gate")}
    if any(seen for _, seen in found.values()) and not all(seen for _, seen in found.values()):
        fail(f"{channel.cell} has wire capacitors, but none on {[n for n, (_, seen) in found.items() if not seen]}")
    wires = {net: total for net, (total, _) in found.items()}
    wires["n1_vin"] = wires["n1"] - wire_capacitance(core, "n1", exclude=("vin",))[0]
    wires["gate_vout"] = wires["gate"] - wire_capacitance(core, "gate", exclude=(channel.output,))[0]
    return wires


def main():
    run = Path(environment("model", "SIGNOFF_DIR"))
    header, netlist = environment("model", "SIGNOFF_HEADER"), environment("model", "SIGNOFF_NETLIST")
    vdd = float(environment("model", "SIGNOFF_VDD"))
    vref = header_parameter(header, "vref")
    first, second = CHANNELS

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

    # CELLS OF THE SIGN-OFF NETLIST
    text = Path(netlist).read_text()
    cores = {channel.tag: subcircuit(text, channel.cell) for channel in CHANNELS}
    if missing := [channel.cell for channel in CHANNELS if cores[channel.tag] is None]:
        fail(f"$SIGNOFF_NETLIST holds no {', '.join(missing)}: the bench's cell must list "
             f"{' and '.join(channel.cell for channel in CHANNELS)}")

    # BLOCK RUNS AND THE TRANSISTOR LOAD STEPS
    # The transistor runs are the longest, so they start first.
    decks = {f"transistors{channel.tag}.sp": step_deck(channel, f"transistor load step on {channel.output.upper()}",
                                                       f"transistors{channel.tag}", header,
                                                       TRANSISTORS.format(netlist=netlist, root=ROOT, en2=channel.en2,
                                                                          idle=channel.idle.format(root=ROOT)))
             for channel in CHANNELS}
    decks |= {f"blocks{channel.tag}.sp": blocks_deck(channel, header, vref) for channel in CHANNELS}
    logs = run_all(run, decks)

    blocks = {channel.tag: block_results(run, channel, logs[f"blocks{channel.tag}.sp"], vdd, vref)
              for channel in CHANNELS}
    transistors = {channel.tag: read(run, f"transistors{channel.tag}.dat",
                                     [f"v({channel.output})", "i(Vin)", f"i(Vbank{channel.tag}m)"])
                   for channel in CHANNELS}
    whole = {channel.tag: settled(channel, transistors[channel.tag], vref, f"transistor run on {channel.output}")
             for channel in CHANNELS}

    # Channel 2 is credited with the supply current that it adds to channel 1's at the same load.
    whole[second.tag]["i_vin"] -= whole[first.tag]["i_vin"]
    whole[second.tag]["i_min_load"] = MIN_LOAD2

    # FIT AND THE MODEL'S LOAD STEPS
    wires = {channel.tag: wires_of(channel, cores[channel.tag]) for channel in CHANNELS}
    try:
        parameters = fit(blocks[first.tag], whole[first.tag], wires[first.tag])
        parameters2 = fit_unity(blocks[second.tag], whole[second.tag], wires[second.tag])
    except FitError as error:
        fail(f"parameter fit: {error}")
    (run / "armfast_ldo.card").write_text(model_card("armfast_ldo_fit", parameters, parameters2))
    run_all(run, {f"model{channel.tag}.sp": step_deck(channel, f"Verilog-A load step on {channel.output.upper()}",
                                                      f"model{channel.tag}", header, MODEL.format(en2=channel.en2))
                  for channel in CHANNELS})
    model = {channel.tag: read(run, f"model{channel.tag}.dat",
                               [f"v({channel.output})", "i(Vin)", f"i(Vbank{channel.tag}m)"])
             for channel in CHANNELS}

    shoots = {}
    for channel in CHANNELS:
        dip_transistors, peak_transistors = excursions(channel, transistors[channel.tag],
                                                       f"transistor load step on {channel.output}")
        dip_model, peak_model = excursions(channel, model[channel.tag], f"model load step on {channel.output}")
        if dip_transistors <= 0:
            fail(f"the transistor load step on {channel.output} shows no undershoot")
        shoots[channel.tag] = dip_transistors, dip_model, peak_transistors, peak_model

    # FIGURES
    for channel in CHANNELS:
        tag = channel.tag
        dip_transistors, dip_model, peak_transistors, peak_model = shoots[tag]
        emit(f"undershoot{tag}_transistor_mv", dip_transistors * 1e3)
        emit(f"undershoot{tag}_model_mv", dip_model * 1e3)
        emit(f"undershoot{tag}_error_pct", abs(dip_model - dip_transistors) / dip_transistors * 100)
        emit(f"overshoot{tag}_transistor_mv", peak_transistors * 1e3)
        emit(f"overshoot{tag}_model_mv", peak_model * 1e3)
        emit(f"{channel.output}_model_v", window_mean(model[tag]["time"], model[tag][f"v({channel.output})"],
                                                       *SETTLED))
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
    emit("gm1_2_us", parameters2["gm1"] * 1e6)
    emit("cc2_pf", parameters2["c_c"] * 1e12)
    emit("r_ob2_light_ohm", 1 / parameters2["g_ob_light"])
    emit("r_ob2_heavy_ohm", 1 / parameters2["g_ob_heavy"])
    emit("pass_exponent2", parameters2["pass_exponent"])
    emit("c_out2_pf", parameters2["c_out"] * 1e12)
    emit("offset2_mv", parameters2["offset"] * 1e3)
    emit("iq2_ua", parameters2["i_quiescent"] * 1e6)


if __name__ == "__main__":
    main()
