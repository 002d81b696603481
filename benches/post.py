"""Figures of the regulator testbenches, from the files each deck writes in its run folder."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from armfast.measure import (MeasureError, edge_response, psrr_db, stability,  # noqa: E402
                             start_response, tian_loop_gain, window_mean)
from armfast.report import emit  # noqa: E402
from armfast.trim import TrimError, plateaus, rising_edges, write_response  # noqa: E402
from armfast.waveform import read_wrdata  # noqa: E402
from op_log import LogError, findings, read_log  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))

# A settled output outside this window means the core sat in its zero state
# or never regulated, and no transient figure taken from it is meaningful.
SANE_VOUT = (1.6, 2.0)
SANE_VOUT2 = (1.0, 1.4)

# The second output settles to a tighter band than the first.
BAND_VOUT2 = 0.012


def load(name, *vectors):
    return read_wrdata(RUN / name, vectors)


def require_operating_point(bench):
    """A run that starts from the operating point must not have used one of ngspice's fall-backs."""
    try:
        seen = findings(read_log(RUN / "run.log"))
    except LogError as error:
        raise MeasureError(f"{bench}: {error}") from error
    if seen:
        raise MeasureError(f"{bench}: the operating point failed ({'; '.join(seen)})")


def require_regulating(value, where, sane=SANE_VOUT, name="VOUT"):
    if not sane[0] <= value <= sane[1]:
        raise MeasureError(f"{where}: {name} {value:.4f} V is not a regulated output")


def vref_current(data, t0, t1):
    """Largest current drawn through the reference's 10 kOhm over [t0, t1]."""
    time = data["time"]
    inside = (time >= t0) & (time <= t1)
    if inside.sum() < 10:
        raise MeasureError(f"window {t0:g}..{t1:g} holds too few points")
    return float(((data["v(vref_src)"] - data["v(vref)"])[inside] / 10e3).max())


def shift(time, v, t0, t1, pre=0.4e-6):
    """Largest excursion of v over [t0, t1] from its mean just before t0."""
    before = window_mean(time, v, t0 - pre, t0 - 10e-9)
    inside = (time >= t0) & (time <= t1)
    if inside.sum() < 10:
        raise MeasureError(f"window {t0:g}..{t1:g} holds too few points")
    return before, float(np.abs(v[inside] - before).max())


def regulate():
    data = load("regulate.dat", "v(vout)")
    time, vout = data["time"], data["v(vout)"]

    # VIN is up at 11 us and EN rises at 15 us; windows end 0.1 us before each load edge
    emit("vout_off_v", window_mean(time, vout, 12e-6, 14.9e-6))
    emit("vout_min_v", float(vout.min()))
    for start, end in ((37e-6, 42.9e-6), (48e-6, 52.9e-6), (58e-6, 62.9e-6)):
        inside = (time >= start) & (time <= end)
        if inside.sum() < 10:
            raise MeasureError(f"regulate: window {start}..{end} holds too few points")
        emit("vout_v", float(vout[inside].min()))
        emit("vout_v", float(vout[inside].max()))


def load_step():
    require_operating_point("load_step")
    data = load("load_step.dat", "v(vout)", "v(xdut.xreg.xcore.n1)")
    time, vout, n1 = data["time"], data["v(vout)"], data["v(xdut.xreg.xcore.n1)"]
    rising = edge_response(time, vout, 1.0e-6, 6.1e-6)
    falling = edge_response(time, vout, 6.1e-6, 11.0e-6)
    require_regulating(rising.v_before, "load_step before the rising edge")
    require_regulating(falling.v_final, "load_step after the falling edge")
    emit("undershoot_mv", rising.dip * 1e3)
    emit("overshoot_mv", falling.peak * 1e3)
    emit("settle_us", rising.settle * 1e6)
    emit("settle_us", falling.settle * 1e6)
    emit("n1_min_v", float(n1[time >= 1.0e-6].min()))


def loop():
    voltage_run = load("loop_v.dat", "v(vforce)", "i(vprobe)")
    current_run = load("loop_i.dat", "v(vforce)", "i(vprobe)")
    frequency = voltage_run["frequency"].real
    if not np.allclose(frequency, current_run["frequency"].real):
        raise MeasureError("loop: the two AC runs have different frequencies")
    gain = tian_loop_gain(voltage_run["v(vforce)"], voltage_run["i(vprobe)"],
                          current_run["v(vforce)"], current_run["i(vprobe)"])
    result = stability(frequency, gain)
    emit("pm_deg", result.pm_deg)
    emit("ugf_hz", result.ugf_hz)
    if result.gm_db is not None:
        emit("gm_db", result.gm_db)
    emit("dc_gain_db", 20 * np.log10(abs(gain[0])))

    # The phase dips toward -180 deg where |T| is still large, between the
    # dominant pole and the zero at w_u.
    emit("low_phase_deg", result.low_phase_deg)


def psrr():
    data = load("psrr.dat", "v(vout)", "v(vin)", "v(xdut.xreg.xcore.gate)")
    frequency = data["frequency"].real
    vin = data["v(vin)"]
    emit("psrr_10k_db", psrr_db(frequency, data["v(vout)"] / vin, 10e3))
    emit("psrr_1m_db", psrr_db(frequency, data["v(vout)"] / vin, 1e6))
    emit("gate_track_1m_db", -psrr_db(frequency, data["v(xdut.xreg.xcore.gate)"] / vin, 1e6))


def startup():
    data = load("startup.dat", "v(vout)")
    time, vout = data["time"], data["v(vout)"]

    # EN crosses its midpoint 5 ns into the edge at 15 us
    enable = 15e-6 + 5e-9
    result = start_response(time, vout, enable, enable + 20e-6, final=(45e-6, 50e-6))
    require_regulating(result.v_final, "startup final value")
    emit("error_pct", result.error_pct)
    emit("overshoot_pct", result.overshoot_pct)
    emit("vout_off_v", window_mean(time, vout, 12e-6, 15e-6))
    emit("vout_min_v", float(vout.min()))


def quiescent_current(bench, output, bank, sane=SANE_VOUT, name="VOUT"):
    """Supply current less the load's, settled from 5 to 10 us, with the output regulating."""
    data = load(f"{bench}.dat", output, "i(vin)", bank)
    time = data["time"]
    require_regulating(window_mean(time, data[output], 5e-6, 10e-6), bench, sane, name)
    # i(Vin) is negative while the supply delivers current
    supply = -window_mean(time, data["i(vin)"], 5e-6, 10e-6)
    load_current = window_mean(time, data[bank], 5e-6, 10e-6)
    emit("iq_ua", (supply - load_current) * 1e6)


def quiescent():
    quiescent_current("quiescent", "v(vout)", "i(vbankm)")


def quiescent2():
    quiescent_current("quiescent2", "v(vout2)", "i(vbank2m)", SANE_VOUT2, "VOUT2")


# The timeline of benches/trim.sp: reset ends at 1.2 us, each write names its start,
# the end of its window, its direction and the codes it must move.
TRIM_RESET_WINDOW = (1.3e-6, 2.2e-6)
TRIM_WRITES = ((2.2e-6, 11.2e-6, 1, 4, "up"), (11.2e-6, 25e-6, -1, 8, "down"))


def trim():
    lines = [f"v(xdut.sel{k})" for k in range(4)]
    data = load("trim.dat", "v(vout)", "v(clk)", "v(vddl)", *lines)
    time, vout = data["time"], data["v(vout)"]
    vddl = float(np.median(data["v(vddl)"]))
    try:
        edges = rising_edges(time, data["v(clk)"], vddl / 2)
        levels = plateaus(time, vout, edges)
        require_regulating(levels[0], "trim before the first write")

        # RESET
        # Every select line low after reset, so the code is 8.
        inside = (time >= TRIM_RESET_WINDOW[0]) & (time <= TRIM_RESET_WINDOW[1])
        emit("reset_lines_high", sum(int(data[line][inside].max() > vddl / 2) for line in lines))

        # WRITES
        excursion = 0.0
        for start, end, direction, codes, name in TRIM_WRITES:
            first = int(np.searchsorted(edges, start))
            last = int(np.searchsorted(edges, end)) - 2
            steps, moved, worst = write_response(time, vout, edges, levels, first, last, direction)
            for step in steps:
                emit("step_mv", step)
            emit(f"steps_{name}", moved)
            excursion = max(excursion, worst)
            print(f"trim: write {name} from {levels[first - 1]:.5f} V to {levels[last]:.5f} V")
        emit("excursion_mv", excursion)
    except TrimError as error:
        raise MeasureError(f"trim: {error}") from error


def out2_psrr():
    data = load("psrr.dat", "v(vout2)", "v(vin)")
    frequency = data["frequency"].real
    ratio = data["v(vout2)"] / data["v(vin)"]
    emit("psrr_10k_db", psrr_db(frequency, ratio, 10e3))
    emit("psrr_1m_db", psrr_db(frequency, ratio, 1e6))


def out2_startup():
    require_operating_point("out2_startup")
    data = load("out2_startup.dat", "v(vout)", "v(vout2)", "i(vin)", "i(vbank2m)", "v(vref_src)", "v(vref)")
    time, vout, vout2 = data["time"], data["v(vout)"], data["v(vout2)"]

    # EN2 crosses its midpoint 5 ns into the edge at 1 us and falls at 25 us
    enable = 1e-6 + 5e-9
    result = start_response(time, vout2, enable, enable + 20e-6, final=(22e-6, 24.9e-6))
    require_regulating(result.v_final, "out2_startup final value", SANE_VOUT2, "VOUT2")
    emit("error_pct", result.error_pct)
    emit("overshoot_pct", result.overshoot_pct)
    emit("vref_current_ua", vref_current(data, enable, enable + 20e-6) * 1e6)

    # VOUT while the other channel starts and stops
    vout_before, rising = shift(time, vout, 1e-6, 25e-6)
    require_regulating(vout_before, "out2_startup before EN2")
    emit("vout_shift_mv", rising * 1e3)
    emit("vout_shift_mv", shift(time, vout, 25e-6, 30e-6)[1] * 1e3)

    # Channel 2's own supply current, settled with EN2 low and high
    supply_off = -window_mean(time, data["i(vin)"], 0.5e-6, 0.99e-6)
    supply_on = -window_mean(time, data["i(vin)"], 23e-6, 24.9e-6)
    load2 = window_mean(time, data["i(vbank2m)"], 23e-6, 24.9e-6)
    emit("iq2_ua", (supply_on - supply_off - load2) * 1e6)


def cross_load():
    require_operating_point("cross_load")
    data = load("cross_load.dat", "v(vout)", "v(vout2)", "v(xdut.xch2.n1)")
    time, vout, vout2 = data["time"], data["v(vout)"], data["v(vout2)"]

    # VOUT2 while VOUT steps, VOUT while VOUT2 steps
    vout2_before, moved2 = shift(time, vout2, 1e-6, 11e-6)
    require_regulating(vout2_before, "cross_load before the VOUT step", SANE_VOUT2, "VOUT2")
    emit("vout2_shift_mv", moved2 * 1e3)
    vout_before, moved = shift(time, vout, 11e-6, 21e-6)
    require_regulating(vout_before, "cross_load before the VOUT2 step")
    emit("vout_shift_mv", moved * 1e3)

    # VOUT2 step response
    rising = edge_response(time, vout2, 11e-6, 16.1e-6, band=BAND_VOUT2)
    falling = edge_response(time, vout2, 16.1e-6, 21e-6, band=BAND_VOUT2)
    emit("undershoot_mv", rising.dip * 1e3)
    emit("overshoot_mv", falling.peak * 1e3)
    emit("settle_us", rising.settle * 1e6)
    emit("settle_us", falling.settle * 1e6)
    emit("n1_min_v", float(data["v(xdut.xch2.n1)"][time >= 11e-6].min()))


def cross_enable():
    require_operating_point("cross_enable")
    data = load("cross_enable.dat", "v(vout)", "v(vout2)", "v(vref_src)", "v(vref)")
    time, vout, vout2 = data["time"], data["v(vout)"], data["v(vout2)"]
    require_regulating(window_mean(time, vout, 0.5e-6, 0.99e-6), "cross_enable before EN falls")
    require_regulating(window_mean(time, vout, 33e-6, 35e-6), "cross_enable after EN rises")

    # VOUT2 while channel 1 stops at 1 us and starts again at 11 us
    vout2_before, falling = shift(time, vout2, 1e-6, 11e-6)
    require_regulating(vout2_before, "cross_enable before EN falls", SANE_VOUT2, "VOUT2")
    emit("vout2_shift_mv", falling * 1e3)
    emit("vout2_shift_mv", shift(time, vout2, 11e-6, 35e-6)[1] * 1e3)

    # Channel 1's soft start charging from VREF after EN rises
    emit("vref_current_ua", vref_current(data, 11e-6, 35e-6) * 1e6)


BENCHES = {function.__name__: function
           for function in (regulate, load_step, loop, psrr, startup, quiescent, quiescent2, trim,
                            out2_psrr, out2_startup, cross_load, cross_enable)}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
