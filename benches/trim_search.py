"""Trim search: the whole regulator at every code, stepped from one settled operating point.

Runs as a command bench once for each corner and mismatch sample, on the whole analog with
EN2 low. The core and channel 2 come from $SIGNOFF_NETLIST and the models and the sample's
mismatch from $SIGNOFF_HEADER, so one run keeps its draw while the code is stepped.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.bench import environment, ngspice, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402
from armfast.trim import MIDDLE, TrimError, code_table, range_pct, steps_pct, trimmed  # noqa: E402
from armfast.waveform import WaveformError, read_wrdata  # noqa: E402

LOAD = 0.5e-3
HOLD = 0.8e-6                   # each code after code 0
FIRST = 0.5e-6                  # code 8 from the operating point
FIRST_JUMP = 2e-6               # code 0, reached from code 8 in one jump of 8 codes
EDGE = 1e-9
SETTLED = (0.2e-6, 0.02e-6)     # the window before each change, from its end
DRIFT_V = 50e-6

# ngspice caps its step at the print step unless tran sets the maximum step. 25 ns leaves
# at least three points in each half of the settled window.
MAX_STEP = 25e-9

# The operating point is taken at code 8, where every select line is low, and the
# codes are then stepped in a transient. Operating points at the other codes are not
# used: where a step lowers a line, the receiver's node must rise through its weak
# pull-up, and gmin and source stepping both failed there and fell back to an
# unsettled transient operating point.
DECK = """* trim search: the regulator at every code
.include {header}
.include {netlist}
.include {root}/netlist/ldo_dual.sp
.param en0={{vlogic}} ten=1u
.include {root}/benches/fixture.inc
Vin vin 0 {{vdd}}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {load}
* VOUT2's load follows XDUT, so it does not reorder the core's mismatch draws
.include {root}/benches/fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m

* SELECT LINES
{lines}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vout) v(sel0) v(sel1) v(sel2) v(sel3)
tran 5n {stop} 0 {max_step}
wrdata trim_search.dat v(vout) v(sel0) v(sel1) v(sel2) v(sel3)
.endc
.end
"""

# Gray code xor 1100 for each code, as the select lines must show it.
SELECT = [[((c ^ (c >> 1)) ^ 0b1100) >> line & 1 for line in range(4)] for c in range(16)]
SEQUENCE = [MIDDLE] + list(range(16))


def change_times():
    """When each code of SEQUENCE starts; the last entry is the end of the run."""
    return [0.0, FIRST] + [FIRST + FIRST_JUMP + HOLD * k for k in range(len(SEQUENCE) - 1)]


def select_sources():
    times = change_times()
    lines = []
    for line in range(4):
        points = [(0.0, SELECT[SEQUENCE[0]][line])]
        for start, code in zip(times[1:-1], SEQUENCE[1:]):
            points += [(start, points[-1][1]), (start + EDGE, SELECT[code][line])]
        pwl = " ".join(f"{t:.9g} {{vlogic*{level}}}" for t, level in points)
        lines.append(f"Vsel{line} sel{line}_src 0 PWL({pwl})")
        lines.append(f"Rsel{line} sel{line}_src sel{line} 1k")
    return "\n".join(lines)


def settled_levels(time, vout):
    """VOUT at the end of each code of SEQUENCE after the first, with its drift checked."""
    times = change_times()
    levels = []
    for code, end in zip(SEQUENCE[1:], times[2:]):
        late = (time >= end - SETTLED[0] / 2) & (time < end - SETTLED[1])
        early = (time >= end - SETTLED[0]) & (time < end - SETTLED[0] / 2)
        if late.sum() < 3 or early.sum() < 3:
            raise TrimError(f"code {code} holds too few points")
        if abs(vout[late].mean() - vout[early].mean()) > DRIFT_V:
            raise TrimError(f"VOUT at code {code} is still moving at the end of its hold")
        levels.append(float(vout[late].mean()))
    return levels


def check_select_lines(data, vlogic):
    """Every line must sit at its code's level, or the run did not select what it claims."""
    times = change_times()
    time = data["time"]
    for code, end in zip(SEQUENCE[1:], times[2:]):
        at = int(np.searchsorted(time, end - SETTLED[1])) - 1
        for line in range(4):
            level = data[f"v(sel{line})"][at]
            want = vlogic * SELECT[code][line]
            if abs(level - want) > 0.05 * vlogic:
                raise TrimError(f"select line {line} at code {code} is {level:.3f} V, not {want:.3f} V")


def main():
    run = Path(environment("trim_search", "SIGNOFF_DIR"))
    header = Path(environment("trim_search", "SIGNOFF_HEADER"))
    netlist = Path(environment("trim_search", "SIGNOFF_NETLIST"))
    vlogic = float(environment("trim_search", "SIGNOFF_VLOGIC"))

    write_spiceinit(run)
    stop = change_times()[-1]
    stdout, stderr = ngspice("trim_search", run, "trim_search",
                             DECK.format(header=header, netlist=netlist, root=ROOT, load=LOAD,
                                         lines=select_sources(), stop=f"{stop:.9g}",
                                         max_step=f"{MAX_STEP:.9g}"))
    if "Transient op started" in stdout + stderr:
        raise SystemExit("trim_search: the operating point at code 8 failed and fell back to a transient one")
    try:
        data = read_wrdata(run / "trim_search.dat", ["v(vout)"] + [f"v(sel{k})" for k in range(4)])
        check_select_lines(data, vlogic)
        vout = code_table(np.arange(16), settled_levels(data["time"], data["v(vout)"]))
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
