import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.netlist import NetlistError, flatten, parse  # noqa: E402
from armfast.noise import (NoiseError, assign, contributions, device_densities,  # noqa: E402
                           largest, read_raw, schematic_groups)
from armfast.bench import environment, ngspice, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402
from armfast.waveform import WaveformError, read_wrdata  # noqa: E402

KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh", "cparasitic", "ptap1", "ntap1"}
TOP_FILES = ("ldo_dual.sp", "ldo_regulator.sp", "ldo_divider.sp", "ldo_trim_mux.sp", "ldo_cout.sp")
CELL_FILES = ("ldo_core.sp", "ldo_channel2.sp", "ldo_bias.sp", "ldo_error_amp.sp", "ldo_buffer.sp",
              "ldo_pass.sp")
CELLS = ("ldo_core", "ldo_channel2")
EXTRACTED = ("xdut.xreg.xcore", "xdut.xch2")
SPOT_HZ = 100e3
SWEEP_POINTS = 101
DENSITY_FILE = "noise_density.dat"
CONTRIBUTION_FILE = "noise_100k.raw"
RANKING_FILE = "noise_contributors.txt"

# Poly resistors whose thermal noise must show, so a kit model that made none would stop the bench
NOISY_RESISTORS = ("xdiv.xrt", "xea.xrss")

# ROLES
# Keyed by the path below ldo_core, ldo_channel2 or ldo_regulator; a schematic device without a
# role stops the bench.
CORE_ROLES = {
    **{f"xbias.xmrp{index}": "EN receiver pull-up stack" for index in range(1, 9)},
    "xbias.xmrn": "EN receiver pull-down",
    "xbias.xmap": "enable inverter A pull-up",
    "xbias.xman": "enable inverter A pull-down",
    "xbias.xmbp": "enable inverter B pull-up",
    "xbias.xmbn": "enable inverter B pull-down",
    **{f"xbias.xmqp{index}": "EN2 receiver pull-up stack" for index in range(1, 9)},
    "xbias.xmqn": "EN2 receiver pull-down",
    "xbias.xmcp": "EN2 inverter A pull-up",
    "xbias.xmcn": "EN2 inverter A pull-down",
    "xbias.xmdp": "EN2 inverter B pull-up",
    "xbias.xmdn": "EN2 inverter B pull-down",
    "xbias.xmgp1": "bias enable NAND pull-up (EN)",
    "xbias.xmgp2": "bias enable NAND pull-up (EN2)",
    "xbias.xmgn1": "bias enable NAND pull-down (EN)",
    "xbias.xmgn2": "bias enable NAND pull-down (EN2)",
    "xbias.xmgk": "bias enable NAND midpoint hold switch (EN2)",
    "xbias.xmhp": "bias enable inverter pull-up",
    "xbias.xmhn": "bias enable inverter pull-down",
    "xbias.xmp1": "bias core PMOS diode",
    "xbias.xmp2": "bias core PMOS mirror",
    "xbias.xmn1": "bias core NMOS diode",
    "xbias.xmn2": "bias core degenerated NMOS",
    "xbias.xrb": "bias core resistor",
    "xbias.xmop": "VBP disable switch",
    "xbias.xmon": "VBN disable switch",
    **{f"xbias.xmsp{index}": "bias start-up stack" for index in range(1, 9)},
    "xbias.xmss": "bias start-up sink",
    "xbias.xmsd": "bias start-up clear switch",
    "xbias.xmsi": "bias start-up injector",
    "xea.xmld": "bias leg PMOS diode",
    "xea.xmls": "bias leg switch",
    "xea.xmln": "bias leg NMOS unit",
    "xea.xmlh": "bias leg hold switch",
    "xea.xmhl": "bias leg midpoint hold switch",
    "xea.xmb1": "sink bias mirror",
    "xea.xmnb": "sink bias diode",
    "xea.xmb2": "NMOS cascode bias mirror",
    "xea.xmnc": "NMOS cascode bias diode",
    "xea.xmb3": "PMOS cascode bias sink",
    "xea.xmpc": "PMOS cascode bias diode",
    "xea.xmze": "sink bias diode hold switch",
    "xea.xmzc": "NMOS cascode bias diode hold switch",
    "xea.xmhc": "PMOS cascode bias diode hold switch",
    "xea.xmrc": "ready delay source",
    "xea.xcrc": "ready delay capacitor",
    "xea.xmrd": "ready clear switch",
    "xea.xmi1p": "ready inverter 1 pull-up",
    "xea.xmi1n": "ready inverter 1 pull-down",
    "xea.xmi2p": "ready inverter 2 pull-up",
    "xea.xmi2n": "ready inverter 2 pull-down",
    "xea.xmhold": "N1 hold switch",
    "xea.xmht": "tail hold switch",
    "xea.xmha": "mirror gate hold switch",
    "xea.xmhpa": "PMOS mirror A hold switch",
    "xea.xmhpb": "PMOS mirror B hold switch",
    "xea.xmhn1": "N1 disable hold switch",
    "xea.xmsw": "soft-start switch",
    "xea.xrss": "soft-start resistor",
    "xea.xcss": "soft-start capacitor",
    "xea.xmds": "soft-start discharge switch",
    "xea.xmt": "input pair tail",
    "xea.xm1": "input pair A (FB)",
    "xea.xm2": "input pair B (VREF)",
    "xea.xmsa": "folding sink A",
    "xea.xmsb": "folding sink B",
    "xea.xmca": "NMOS cascode A",
    "xea.xmcb": "NMOS cascode B",
    "xea.xmpa": "PMOS mirror A",
    "xea.xmpb": "PMOS mirror B",
    "xea.xmqa": "PMOS mirror cascode A",
    "xea.xmqb": "PMOS mirror cascode B",
    "xea.xcc": "compensation capacitor",
    "xea.xcn1": "N1 capacitor",
    "xbuf.xmu": "buffer static pull-up",
    "xbuf.xmf": "buffer follower",
    "xbuf.xmd": "shunt mirror diode",
    "xbuf.xms": "shunt mirror sink",
    "xbuf.xmen": "pass gate disable switch",
    "xbuf.xmip": "buffer enable inverter pull-up",
    "xbuf.xmin": "buffer enable inverter pull-down",
    "xbuf.xmzf": "shunt mirror diode hold switch",
    "xpass.xmp": "pass fingers",
    "xpass.xmsns1": "sense fingers",
    "xpass.xmsns2": "sense fingers",
    "xpass.xmdl": "pass array dummy",
    "xpass.xmdr": "pass array dummy",
}
CHANNEL2_ROLES = {
    **{path: role for path, role in CORE_ROLES.items() if path.split(".")[0] in ("xea", "xbuf", "xpass")},
    "xcvbn": "VBN decoupling capacitor",
    "xmbl": "minimum load",
    "xmoff": "output discharge switch",
}
TOP_ROLES = {
    "xdiv.xrt": "divider top resistor",
    "xdiv.xcff": "divider feedforward capacitor",
    **{f"xdiv.xrs{index:02d}": "divider string segment" for index in range(16)},
    **{f"xdiv.xrbs{index}": "divider bottom resistor, segment unit" for index in range(1, 9)},
    "xdiv.xrb1": "divider bottom resistor, long unit",
    "xdiv.xrb2": "divider bottom resistor, long unit",
    **{f"xdiv.xrd{index}": "divider dummy" for index in range(1, 5)},
    **{f"xmux.xmrp{line}": "select receiver pull-up" for line in range(4)},
    **{f"xmux.xmrn{line}": "select receiver pull-down" for line in range(4)},
    **{f"xmux.xma{kind}{line}": "select inverter, high side" for line in range(4) for kind in "pn"},
    **{f"xmux.xmc{kind}{line}": "select inverter, low side" for line in range(4) for kind in "pn"},
    **{f"xmux.xsa{pair}{side}": "tap switch, SEL0 level" for pair in range(8) for side in "lh"},
    **{f"xmux.xsb{pair}{side}": "tap switch, SEL1 level" for pair in range(4) for side in "lh"},
    **{f"xmux.xsc{pair}{side}": "tap switch, SEL2 level" for pair in range(2) for side in "lh"},
    **{f"xmux.xsd0{side}": "tap switch, FB level" for side in "lh"},
    **{f"xcout.xc{index:02d}": "output capacitor" for index in range(1, 17)},
}
BENCH_ROLES = {
    "rvref": "reference source resistance (bench)",
    "ren": "EN source resistance (bench)",
    "xmbank_in": "column-bank mirror input (bench)",
    "xmbank_out": "column-bank mirror output (bench)",
    "xmbank2_in": "second output load mirror input (bench)",
    "xmbank2_out": "second output load mirror output (bench)",
    **{f"rsel{line}": "select line source resistance (bench)" for line in range(4)},
}

# The second .noise runs at 100 kHz alone with one point per summary, so its
# density plot holds every device's own contribution there. KLU returns no noise
# vectors at all, so Sparse is set after the header's options.
DECK = """* noise: output noise at 5 mA, 10 Hz to 1 MHz
.include {header}
.include {netlist}
.include {root}/netlist/ldo_dual.sp
.param en0={{vlogic}} ten=1u iload=5m
.include {root}/benches/fixture.inc
.include {root}/benches/select.inc
Vin vin 0 {{vdd}}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {{iload}}
* VOUT2's load follows XDUT, so it does not reorder the core's mismatch draws
.include {root}/benches/fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m
.option sparse
.control
op
echo "vout_probe = $&v(vout)"
alter Vref acmag=1
noise v(vout) Vref dec 20 10 1meg
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {density} onoise_spectrum
noise v(vout) Vref lin 1 {spot} {spot} 1
set filetype=ascii
write {contributions}
.endc
.end
"""



def devices(cells_text):
    text = "\n".join((ROOT / "netlist" / name).read_text() for name in TOP_FILES)
    subcircuits = parse(text + "\n" + cells_text)
    if missing := [cell for cell in CELLS if cell not in subcircuits]:
        raise NetlistError(f"no subcircuit {', '.join(missing)}: the bench's cell must list {' and '.join(CELLS)}")
    return flatten(subcircuits, "ldo_dual", KIT)


def placement(netlist):
    """ngspice instance path of every device in the bench, with its group's name and role.

    The first channel's devices keep the names they have below ldo_core and ldo_regulator;
    channel 2's are named from ldo_dual down.
    """
    schematic = "\n".join((ROOT / "netlist" / name).read_text() for name in CELL_FILES)
    roles = ({f"xreg.xcore.{path}": role for path, role in CORE_ROLES.items()}
             | {f"xreg.{path}": role for path, role in TOP_ROLES.items()}
             | {f"xch2.{path}": f"channel 2 {role}" for path, role in CHANNEL2_ROLES.items()}
             | {f"xcout2.xc{index:02d}": "channel 2 output capacitor" for index in range(1, 17)})
    groups = schematic_groups(devices(schematic), roles)
    for group in groups.values():
        group.name = group.name.removeprefix("xreg.xcore.").removeprefix("xreg.")
    places = {f"xdut.{path}": (group.name, group.role)
              for path, group in assign(devices(Path(netlist).read_text()), groups).items()}
    return places | {name: (name, role) for name, role in BENCH_ROLES.items()}


def run_ngspice(run, header, netlist):
    write_spiceinit(run)
    for name in (DENSITY_FILE, CONTRIBUTION_FILE):
        (run / name).unlink(missing_ok=True)
    stdout, stderr = ngspice("noise", run, "noise",
                             DECK.format(header=header, netlist=netlist, root=ROOT, spot=f"{SPOT_HZ:g}",
                                         density=DENSITY_FILE, contributions=CONTRIBUTION_FILE))
    if "Transient op started" in stdout + stderr:
        raise SystemExit("noise: the operating point failed and fell back to a transient one; see noise.log")
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("vout_probe", "vn_uvrms"):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise SystemExit(f"noise: ngspice printed {line!r}")
    missing = [name for name in ("vout_probe", "vn_uvrms") if name not in values]
    if missing:
        raise SystemExit(f"noise: ngspice printed no value for {missing}; see noise.log")
    if not 1.6 <= values["vout_probe"] <= 2.0:
        raise SystemExit(f"noise: VOUT {values['vout_probe']:.4f} V is not a regulated output")
    return values


def sweep(run):
    data = read_wrdata(run / DENSITY_FILE, ["onoise_spectrum"])
    frequency, density = data["frequency"], data["onoise_spectrum"]
    if len(frequency) != SWEEP_POINTS or not np.isclose(frequency[0], 10) \
            or not np.isclose(frequency[-1], 1e6):
        raise NoiseError(f"{DENSITY_FILE}: {len(frequency)} points from {frequency[0]:g} "
                         f"to {frequency[-1]:g} Hz, expected {SWEEP_POINTS} from 10 Hz to 1 MHz")
    if np.any(density <= 0):
        raise NoiseError(f"{DENSITY_FILE}: a density at or below zero")
    return frequency, density


def spot(run):
    vectors = read_raw((run / CONTRIBUTION_FILE).read_text())
    by_name = {}
    for name, values in vectors:
        by_name.setdefault(name, values)
    frequency, total = by_name.get("frequency"), by_name.get("onoise_spectrum")
    if frequency is None or total is None or len(frequency) != 1 or \
            not np.isclose(frequency[0], SPOT_HZ, rtol=1e-9):
        raise NoiseError(f"{CONTRIBUTION_FILE}: not the density plot of one point at {SPOT_HZ:g} Hz")
    return device_densities([(name, values[0]) for name, values in vectors]), total[0]


def write_ranking(run, ranked, parasitics, total, netlist):
    title = next((line.lstrip("* ").strip() for line in Path(netlist).read_text().splitlines()
                  if line.startswith("*") and "ldo_core" in line), Path(netlist).name)
    lines = [f"# Output noise density at {SPOT_HZ / 1e3:g} kHz by schematic device, "
             f"corner {environment('noise', 'SIGNOFF_CORNER')}, core netlist: {title}",
             f"# total {total * 1e9:.4g} nV/rtHz; share is of the total density squared",
             "# rank\tnV/rtHz\tshare %\tdevice\trole"]
    for rank, item in enumerate(ranked, start=1):
        lines.append(f"{rank}\t{item.density * 1e9:.4g}\t{item.share * 100:.3g}\t{item.name}\t{item.role}")
    for item in parasitics:
        lines.append(f"-\t{item.density * 1e9:.4g}\t{item.share * 100:.3g}\t{item.name}\t{item.role}")
    (run / RANKING_FILE).write_text("\n".join(lines) + "\n")


def main():
    run = Path(environment("noise", "SIGNOFF_DIR"))
    header, netlist = environment("noise", "SIGNOFF_HEADER"), environment("noise", "SIGNOFF_NETLIST")
    try:
        places = placement(netlist)
    except (OSError, NetlistError, NoiseError) as error:
        raise SystemExit(f"noise: {error}")

    values = run_ngspice(run, header, netlist)
    try:
        frequency, density = sweep(run)
        densities, total = spot(run)
        ranked, parasitics = contributions(densities, places, total, parasitic_in=EXTRACTED)
        top = largest(ranked)
    except (OSError, WaveformError, NoiseError) as error:
        raise SystemExit(f"noise: {error}")
    nearest = np.argmin(abs(frequency - SPOT_HZ))
    if not (np.isclose(frequency[nearest], SPOT_HZ, rtol=1e-3)
            and np.isclose(density[nearest], total, rtol=1e-4)):
        raise SystemExit(f"noise: the sweep gives {density[nearest] * 1e9:.4g} nV/rtHz at "
                         f"{frequency[nearest]:g} Hz, the spot run {total * 1e9:.4g} at {SPOT_HZ:g} Hz")
    silent = [name for name in NOISY_RESISTORS
              if not any(item.name == name and item.density > 0 for item in ranked)]
    if silent:
        raise SystemExit(f"noise: {', '.join(silent)} made no noise")

    write_ranking(run, ranked, parasitics, total, netlist)
    emit("vn_uvrms", values["vn_uvrms"])
    emit("vn_100k_nvrthz", total * 1e9)
    for rank, item in enumerate(top, start=1):
        emit(f"top{rank}_nvrthz", item.density * 1e9)
        emit(f"top{rank}_share_pct", item.share * 100)
    for rank, item in enumerate(top, start=1):
        print(f"noise contributor {rank} at 100 kHz: {item.name} ({item.role})", flush=True)


if __name__ == "__main__":
    main()
