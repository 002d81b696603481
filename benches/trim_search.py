"""Trim search: the whole regulator at every code, from one settled operating point.

Runs as a command bench once for each corner and mismatch sample. The core comes from
$SIGNOFF_NETLIST and the models and the sample's mismatch from $SIGNOFF_HEADER, so one
run keeps its draw while the code is swept.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.bench import environment, ngspice, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402
from armfast.trim import MIDDLE, TrimError, code_table, range_pct, steps_pct, trimmed  # noqa: E402
from armfast.waveform import WaveformError, read_wrdata  # noqa: E402

LOAD = 0.5e-3

# The bench steps one swept source through the codes and derives the select lines,
# gray(code) xor 1100, from it; the 1e-6 keeps floor() off its jumps at whole codes.
DECK = """* trim search: the regulator at every code
.include {header}
.include {netlist}
.include {root}/netlist/ldo_regulator.sp
.param en0={{vlogic}} ten=1u
.include {root}/benches/fixture.inc
Vin vin 0 {{vdd}}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 ldo_regulator
Ibank bank_sup bank_in DC {load}

* SELECT LINES FROM ONE SWEPT CODE
Vcode code 0 {middle}
.func bit(k) {{floor(v(code)/2^k + 1e-6) - 2*floor(v(code)/2^(k+1) + 1e-6)}}
Bsel0 sel0_src 0 V = {{vlogic}}*abs(bit(0) - bit(1))
Bsel1 sel1_src 0 V = {{vlogic}}*abs(bit(1) - bit(2))
Bsel2 sel2_src 0 V = {{vlogic}}*(1 - abs(bit(2) - bit(3)))
Bsel3 sel3_src 0 V = {{vlogic}}*(1 - bit(3))
Rsel0 sel0_src sel0 1k
Rsel1 sel1_src sel1 1k
Rsel2 sel2_src sel2 1k
Rsel3 sel3_src sel3 1k

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(code) v(xdut.fb) v(sel0) v(sel1) v(sel2) v(sel3)
dc Vcode 0 15 1
wrdata trim_search.dat v(vout) v(code) v(xdut.fb) v(sel0) v(sel1) v(sel2) v(sel3)
.endc
.end
"""

# Gray code xor 1100 for each code, as the select lines must show it.
SELECT = [[((c ^ (c >> 1)) ^ 0b1100) >> line & 1 for line in range(4)] for c in range(16)]


def check_select_lines(data, vlogic):
    """Every line must sit at its code's level, or the sweep did not select what it claims."""
    for line in range(4):
        levels = data[f"v(sel{line})"]
        for code, expected in enumerate(SELECT):
            want = vlogic * expected[line]
            if abs(levels[code] - want) > 0.05 * vlogic:
                raise TrimError(f"select line {line} at code {code} is {levels[code]:.3f} V, not {want:.3f} V")


def main():
    run = Path(environment("trim_search", "SIGNOFF_DIR"))
    header = Path(environment("trim_search", "SIGNOFF_HEADER"))
    netlist = Path(environment("trim_search", "SIGNOFF_NETLIST"))
    vlogic = float(environment("trim_search", "SIGNOFF_VLOGIC"))

    write_spiceinit(run)
    ngspice("trim_search", run, "trim_search",
            DECK.format(header=header, netlist=netlist, root=ROOT, load=LOAD, middle=MIDDLE))
    try:
        data = read_wrdata(run / "trim_search.dat",
                           ["v(vout)", "v(code)", "v(xdut.fb)"] + [f"v(sel{k})" for k in range(4)])
        check_select_lines(data, vlogic)
        vout = code_table(data["v(code)"], data["v(vout)"])
    except (OSError, WaveformError, TrimError) as error:
        raise SystemExit(f"trim_search: {error}")

    up, down = range_pct(vout)
    best, error_mv = trimmed(vout)
    for step in steps_pct(vout):
        emit("step_pct", step)
    emit("range_up_pct", up)
    emit("range_down_pct", down)
    emit("trimmed_error_mv", error_mv)
    emit("best_code", best)
    emit("vout_code8_v", vout[MIDDLE])
    emit("vout_code0_v", vout[0])
    emit("vout_code15_v", vout[-1])
    for code, level in enumerate(vout):
        print(f"trim_search: code {code:2d} VOUT {level:.5f} V")


if __name__ == "__main__":
    main()
