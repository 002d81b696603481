import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.bench import ngspice, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NETLIST = ROOT / "build/logic/ldo_trim.sp"
RUN = ROOT / "build/logic/tran"

VDD = 1.2
PERIOD = 1e-6
TRIM_CHANGE = 2.2e-6           # between the second and third rising edge
EDGES = 10                     # rising edges after the change that are sampled
FIRST_EDGE = 0.5e-6

# Expected select lines after each edge that follows the request for code 12: two
# synchroniser stages and the stability sample delay the first step to the fifth edge.
EXPECTED = ["0000"] * 4 + ["0001", "0011", "0010", "0110", "0110", "0110"]

DECK = """* trim logic at transistor level: reset, then TRIM = 0100 at 1 MHz
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {netlist}

VDDL vddl 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {first_edge} 1n 1n {half} {period})
VRSTN rstn 0 PWL(0 0 0.2u 0 0.201u {vdd})
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 PWL(0 0 {change} 0 {change_end} {vdd})
VTRIM3 trim3 0 0
XDUT vddl 0 clk rstn trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 ldo_trim
CSEL0 sel0 0 10f
CSEL1 sel1 0 10f
CSEL2 sel2 0 10f
CSEL3 sel3 0 10f

.control
option method=gear
tran 10n {stop}
{measures}
.endc
.end
"""


def sample_times():
    """Mid-cycle after reset, then mid-cycle after each edge that follows the TRIM change."""
    edges = [FIRST_EDGE + PERIOD * k for k in range(20)]
    after = [edge for edge in edges if edge > TRIM_CHANGE][:EDGES]
    return [FIRST_EDGE + 0.4 * PERIOD] + [edge + 0.4 * PERIOD for edge in after]


def main():
    if not NETLIST.is_file():
        raise SystemExit(f"trim_gates: {NETLIST} is missing; run make logic")
    RUN.mkdir(parents=True, exist_ok=True)
    write_spiceinit(RUN)
    times = sample_times()
    measures = "\n".join(f"meas tran sel{bit}_{index} find v(sel{bit}) at={t:.4g}"
                         for index, t in enumerate(times) for bit in range(4))
    deck = DECK.format(kit=KIT, netlist=NETLIST, vdd=VDD, first_edge=FIRST_EDGE, half=PERIOD / 2 - 1e-9,
                       period=PERIOD, change=TRIM_CHANGE, change_end=TRIM_CHANGE + 1e-9,
                       stop=times[-1] + 0.1 * PERIOD, measures=measures)

    start = time.monotonic()
    stdout, _ = ngspice("trim_gates", RUN, "trim_gates", deck)
    elapsed = time.monotonic() - start

    levels = {}
    for name, value in re.findall(r"^(sel\d_\d+)\s*=\s*(\S+)", stdout, re.M):
        levels[name] = float(value)
    codes = []
    for index in range(len(times)):
        bits = ""
        for bit in (3, 2, 1, 0):
            level = levels.get(f"sel{bit}_{index}")
            if level is None:
                raise SystemExit(f"trim_gates: no measure of sel{bit} at sample {index}")
            if 0.1 * VDD < level < 0.9 * VDD:
                raise SystemExit(f"trim_gates: sel{bit} at {level:.3f} V is no logic level at sample {index}")
            bits += "1" if level > VDD / 2 else "0"
        codes.append(bits)

    print("sel after reset:", codes[0])
    print("sel after each edge:", " ".join(codes[1:]))
    errors = int(codes[0] != "0000") + sum(code != want for code, want in zip(codes[1:], EXPECTED))
    emit("sequence_errors", errors)
    emit("run_time_s", elapsed)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
