"""Operating point of devices inside the core, found by their nets so it runs on the extracted core too.

Runs as a command bench on the whole analog with EN2 low: the core and channel 2 come from
$SIGNOFF_NETLIST (schematic or extracted), the divider, capacitors and loads from the project's
own files.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.netlist import NetlistError, find, flatten, parse  # noqa: E402
from armfast.bench import environment, ngspice, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402

PREFIX = "xdut.xreg.xcore"
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh", "cparasitic", "ptap1", "ntap1"}

# Each figure's devices: model, gate net and the two source/drain nets, as the core names them.
SINK = ("sg13_hv_nmos", "xea_vbne", ("xea_sb", "vss"))
CASCODE = ("sg13_hv_nmos", "xea_vbnc", ("n1", "xea_sb"))
FOLLOWER = ("sg13_hv_pmos", "n1", ("xbuf_fd", "gate"))
SENSE = ("sg13_hv_pmos", "gate", ("gate", "vin"))

DECK = """* operating: devices of the core at the operating point
.include {header}
.include {netlist}
.include {root}/netlist/ldo_dual.sp
.param en0={{vlogic}} ten=1u
.include {root}/benches/fixture.inc
.include {root}/benches/select.inc
Vin vin 0 {{vdd}}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {{iload}}
* VOUT2's load follows XDUT, so it does not reorder the core's mismatch draws
.include {root}/benches/fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m
.control
op
{prints}
.endc
.end
"""



def devices_of(devices, role, spec):
    found = find(devices, *spec)
    if not found:
        raise SystemExit(f"operating: no device for the {role} ({spec}) in the core")
    return found


def main():
    run = Path(environment("operating", "SIGNOFF_DIR"))
    header, netlist = environment("operating", "SIGNOFF_HEADER"), environment("operating", "SIGNOFF_NETLIST")
    load = float(environment("operating", "SIGNOFF_ILOAD").replace("m", "e-3"))
    try:
        cells = parse(Path(netlist).read_text())
        devices = flatten(cells, "ldo_core", KIT)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"operating: {error}")
    if "ldo_channel2" not in cells:
        raise SystemExit("operating: $SIGNOFF_NETLIST holds no ldo_channel2: the bench's cell must list "
                         "ldo_core and ldo_channel2")

    groups = {"sink": devices_of(devices, "folding sink B", SINK),
              "cascode": devices_of(devices, "output cascode B", CASCODE),
              "follower": devices_of(devices, "follower", FOLLOWER),
              "sense": devices_of(devices, "sense fingers", SENSE)}
    vectors = {}
    lines = []
    for role, members in groups.items():
        for index, device in enumerate(members):
            for quantity in ("ids", "vsat"):
                name = f"{role}_{quantity}_{index}"
                vectors[name] = (role, quantity)
                lines.append(f"let {name} = {device.probe(PREFIX, quantity)}")
                lines.append(f'echo "{name} = $&{name}"')
    lines.append('echo "vout_probe = $&v(vout)"')

    write_spiceinit(run)
    stdout, stderr = ngspice("operating", run, "operating",
                             DECK.format(header=header, netlist=netlist, root=ROOT, prints="\n".join(lines)))
    if "Transient op started" in stdout + stderr:
        raise SystemExit("operating: the operating point failed and fell back to a transient one; see operating.log")

    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in vectors or name.strip() == "vout_probe":
            values[name.strip()] = float(value)
    missing = [name for name in vectors if name not in values]
    if missing or "vout_probe" not in values:
        raise SystemExit(f"operating: ngspice printed no value for {missing or ['vout_probe']}")
    if not 1.6 <= values["vout_probe"] <= 2.0:
        raise SystemExit(f"operating: VOUT {values['vout_probe']:.4f} V is not a regulated output")

    def total(role):
        return sum(abs(values[n]) for n, (r, q) in vectors.items() if r == role and q == "ids")

    def least(role):
        return min(values[n] for n, (r, q) in vectors.items() if r == role and q == "vsat")

    emit("sink_margin_v", least("sink"))
    emit("cascode_margin_v", least("cascode"))
    emit("follower_ua", total("follower") * 1e6)
    emit("sense_ua", total("sense") * 1e6)
    emit("sense_share_pct", 100 * total("sense") / load)


if __name__ == "__main__":
    main()
