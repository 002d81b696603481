from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq, minimize_scalar

from armfast.measure import (MeasureError, edge_response, psrr_db, stability,
                             start_response, tian_loop_gain, window_mean, worst)
from armfast.report import emit
from armfast.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


# WINDOW MEAN

def jittered_grid(start, stop, smallest, largest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * (stop - start) / smallest))
    times = start + np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < stop]
    return np.append(times, stop)


def test_window_mean_of_a_ramp_between_samples():
    t = jittered_grid(0, 1e-6, 5e-9, 40e-9, seed=1)
    v = 1.8 + 0.3e6 * t
    t0, t1 = 0.2371e-6, 0.7713e-6
    assert window_mean(t, v, t0, t1) == pytest.approx(1.8 + 0.3e6 * (t0 + t1) / 2, abs=1e-12)


def test_window_mean_inside_one_interval():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert window_mean(t, v, 0.25, 0.75) == pytest.approx(1.0)
    assert window_mean(t, v, 0.0, 2.0) == pytest.approx(1.0)


def test_window_mean_of_a_sine_period():
    t = np.linspace(0, 3e-6, 3001)
    v = 1.2 + 0.05 * np.sin(2 * np.pi * 1e6 * t)
    assert window_mean(t, v, 1e-6, 2e-6) == pytest.approx(1.2, abs=1e-7)


@pytest.mark.parametrize("t0, t1, message", [
    (-1e-9, 0.5e-6, "outside the data"),
    (0.5e-6, 1.1e-6, "outside the data"),
    (0.5e-6, 0.5e-6, "empty"),
    (0.6e-6, 0.5e-6, "empty"),
    (float("nan"), 0.5e-6, "not finite"),
])
def test_window_mean_rejects_bad_windows(t0, t1, message):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match=message):
        window_mean(t, np.ones_like(t), t0, t1)


def test_window_mean_rejects_bad_traces():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="11 samples but v has 10"):
        window_mean(t, np.ones(10), 0, 1e-6)
    with pytest.raises(MeasureError, match="NaN or inf at index 4"):
        window_mean(t, np.where(np.arange(11) == 4, np.nan, 1.0), 0, 1e-6)
    with pytest.raises(MeasureError, match="does not rise strictly"):
        window_mean(t[::-1], np.ones(11), 0, 1e-6)
    with pytest.raises(MeasureError, match="at least 2"):
        window_mean([0.0], [1.0], 0, 1e-6)
    with pytest.raises(MeasureError, match="v is complex"):
        window_mean(t, np.ones(11) * (1 + 1j), 0, 1e-6)


# LOAD EDGE

class LoadEdge:
    """Output of a regulator with Z(s) = R + K s / (s^2 + 2 zeta w0 s + w0^2)
    to a load current ramp of size step, rising over rise from t_edge."""

    def __init__(self, step, rise=100e-9, t_edge=2e-6, level=1.8, resistance=2.0,
                 k=3e8, f0=2e6, zeta=0.5):
        self.step, self.rise, self.t_edge, self.level = step, rise, t_edge, level
        self.resistance, self.k = resistance, k
        self.w0 = 2 * np.pi * f0
        self.sigma = zeta * self.w0
        self.wd = self.w0 * np.sqrt(1 - zeta ** 2)

    def ramp_response(self, tau):
        tau = np.clip(tau, 0, None)
        underdamped = 1 - np.exp(-self.sigma * tau) * (
            np.cos(self.wd * tau) + self.sigma / self.wd * np.sin(self.wd * tau))
        return self.resistance * tau + self.k / self.w0 ** 2 * underdamped

    def __call__(self, t):
        tau = np.asarray(t, dtype=float) - self.t_edge
        return self.level - self.step / self.rise * (
            self.ramp_response(tau) - self.ramp_response(tau - self.rise))

    def extreme(self, t_end, sense):
        """Minimum or maximum on [t_edge, t_end]: a dense scan, then a bounded polish."""
        sign = 1 if sense == "min" else -1
        grid = np.linspace(self.t_edge, t_end, 400001)
        k = int(np.argmin(sign * self(grid)))
        low, high = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
        found = minimize_scalar(lambda x: sign * self(x), bounds=(low, high),
                                method="bounded", options={"xatol": 1e-15})
        return min(sign * self(grid[k]), found.fun) * sign

    def settle(self, t_end, post, band):
        final = quad(self, t_end - post, t_end, epsabs=1e-13)[0] / post
        grid = np.linspace(self.t_edge, t_end, 400001)
        outside = np.abs(self(grid) - final) > band
        if not outside.any():
            return final, 0.0
        k = int(np.nonzero(outside)[0][-1])
        bound = band if self(grid[k]) > final else -band
        crossing = brentq(lambda x: self(x) - final - bound, grid[k], grid[k + 1], xtol=1e-15)
        return final, crossing - self.t_edge


T_END = 6e-6
SIMULATOR_GRID = jittered_grid(0, 8e-6, 0.5e-9, 4e-9, seed=7)


def test_rising_load_edge_gives_the_undershoot():
    model = LoadEdge(step=4.5e-3)
    result = edge_response(SIMULATOR_GRID, model(SIMULATOR_GRID), model.t_edge, T_END)
    final, settle = model.settle(T_END, 200e-9, 0.018)
    dip = model.level - model.extreme(T_END, "min")
    peak = max(0.0, model.extreme(T_END, "max") - model.level)

    assert dip == pytest.approx(0.06395, abs=1e-4)
    assert final == pytest.approx(1.8 - 4.5e-3 * 2.0, abs=1e-9)
    # the window end at t_edge is interpolated towards the first sample after the edge
    assert result.v_before == pytest.approx(1.8, abs=1e-6)
    assert result.v_final == pytest.approx(final, abs=1e-7)
    assert result.dip == pytest.approx(dip, abs=2e-5)
    assert result.peak == pytest.approx(peak, abs=2e-5)
    assert result.peak < 0.05 * result.dip
    assert 200e-9 < settle < 400e-9
    assert result.settle == pytest.approx(settle, abs=0.5e-9)


def test_falling_load_edge_gives_the_overshoot_and_no_dip():
    rising = LoadEdge(step=4.5e-3)
    model = LoadEdge(step=-4.5e-3)
    result = edge_response(SIMULATOR_GRID, model(SIMULATOR_GRID), model.t_edge, T_END)
    final, settle = model.settle(T_END, 200e-9, 0.018)
    peak = model.extreme(T_END, "max") - model.level
    dip = max(0.0, model.level - model.extreme(T_END, "min"))

    assert peak == pytest.approx(rising.level - rising.extreme(T_END, "min"), abs=1e-9)
    assert result.peak == pytest.approx(peak, abs=2e-5)
    assert result.dip == pytest.approx(dip, abs=2e-5)
    assert result.dip < 0.05 * result.peak
    assert result.v_final == pytest.approx(1.8 + 4.5e-3 * 2.0, abs=1e-7)
    assert result.settle == pytest.approx(settle, abs=0.5e-9)


def test_small_edge_never_leaves_the_band():
    model = LoadEdge(step=0.5e-3)
    final, settle = model.settle(T_END, 200e-9, 0.018)
    assert settle == 0.0
    result = edge_response(SIMULATOR_GRID, model(SIMULATOR_GRID), model.t_edge, T_END)
    assert result.settle == 0.0
    assert 0.004 < result.dip < 0.018


def test_narrow_band_lengthens_the_settling_time():
    model = LoadEdge(step=4.5e-3)
    wide = edge_response(SIMULATOR_GRID, model(SIMULATOR_GRID), model.t_edge, T_END, band=0.018)
    narrow = edge_response(SIMULATOR_GRID, model(SIMULATOR_GRID), model.t_edge, T_END, band=0.002)
    assert narrow.settle == pytest.approx(model.settle(T_END, 200e-9, 0.002)[1], abs=0.5e-9)
    assert narrow.settle > wide.settle + 200e-9


def test_edge_still_outside_the_band_at_the_end():
    t = np.linspace(0, 4e-6, 4001)
    v = np.where(t < 1e-6, 1.8, 1.8 - 0.5e6 * (t - 1e-6))
    with pytest.raises(MeasureError, match="outside the .* band"):
        edge_response(t, v, 1e-6, 3e-6)


def test_edge_windows_must_lie_in_the_data():
    t = np.linspace(0, 4e-6, 4001)
    v = np.full_like(t, 1.8)
    with pytest.raises(MeasureError, match="outside the data"):
        edge_response(t, v, 0.1e-6, 3e-6)
    with pytest.raises(MeasureError, match="outside the data"):
        edge_response(t, v, 1e-6, 4.5e-6)
    with pytest.raises(MeasureError, match="starts before the edge"):
        edge_response(t, v, 1e-6, 1.1e-6)
    with pytest.raises(MeasureError, match="must be positive"):
        edge_response(t, v, 1e-6, 3e-6, band=0)
    with pytest.raises(MeasureError, match="samples but v has"):
        edge_response(t, v[:-1], 1e-6, 3e-6)


# WORST CASE

@pytest.mark.parametrize("values, index", [([0.062, 0.081], 1), ([0.081, 0.062], 0)])
def test_worst_max(values, index):
    assert worst(values, "max") == (0.081, index)


@pytest.mark.parametrize("values, index", [([47.5, 52.1, 61.0], 0), ([61.0, 52.1, 47.5], 2)])
def test_worst_min(values, index):
    assert worst(values, "min") == (47.5, index)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError, match="0 samples"):
        worst([], "max")
    with pytest.raises(MeasureError, match="NaN or inf at index 1"):
        worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError, match="NaN or inf"):
        worst([1.0, float("-inf")], "min")
    with pytest.raises(MeasureError, match="sense must be"):
        worst([1.0, 2.0], "largest")


# LOOP GAIN CIRCUITS

def solve(nodes, admittances=(), vccs=(), vcvs=(), sources=(), currents=()):
    """Modified nodal analysis at one frequency; node "0" is ground.

    admittances: (a, b, Y). vccs: (p, n, cp, cn, g), current g (v_cp - v_cn) from
    p through the source to n. vcvs: (p, n, cp, cn, gain). sources: (name, p, n,
    value), with the branch current flowing from p through the source to n.
    currents: (p, n, value), flowing from p through the source to n.
    """
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes) + len(vcvs) + len(sources)
    matrix = np.zeros((size, size), dtype=complex)
    rhs = np.zeros(size, dtype=complex)

    def stamp(row, column, value):
        if row in index and column in index:
            matrix[index[row], index[column]] += value

    for a, b, y in admittances:
        stamp(a, a, y)
        stamp(b, b, y)
        stamp(a, b, -y)
        stamp(b, a, -y)
    for p, n, cp, cn, g in vccs:
        stamp(p, cp, g)
        stamp(p, cn, -g)
        stamp(n, cp, -g)
        stamp(n, cn, g)
    branch = len(nodes)
    for p, n, cp, cn, gain in vcvs:
        for node, sign in ((p, 1), (n, -1)):
            if node in index:
                matrix[index[node], branch] += sign
                matrix[branch, index[node]] += sign
        for node, sign in ((cp, -gain), (cn, gain)):
            if node in index:
                matrix[branch, index[node]] += sign
        branch += 1
    names = []
    for name, p, n, value in sources:
        for node, sign in ((p, 1), (n, -1)):
            if node in index:
                matrix[index[node], branch] += sign
                matrix[branch, index[node]] += sign
        rhs[branch] = value
        names.append((name, branch))
        branch += 1
    for p, n, value in currents:
        if p in index:
            rhs[index[p]] -= value
        if n in index:
            rhs[index[n]] += value

    solution = np.linalg.solve(matrix, rhs)
    voltages = {node: solution[k] for node, k in index.items()}
    voltages["0"] = 0.0
    return voltages, {name: solution[k] for name, k in names}


def probe_runs(circuit, frequencies, plus="x", minus="y", inject=None, measure=None):
    """The two Tian runs: v(measure) and i(vprobe) with Vprobe AC 1, then Iprobe AC 1."""
    inject = inject or plus
    measure = measure or inject
    runs = []
    for v_ac, i_ac in ((1.0, 0.0), (0.0, 1.0)):
        voltages, currents = [], []
        for f in frequencies:
            elements = circuit(2j * np.pi * f)
            elements["sources"] = [("vprobe", plus, minus, v_ac)]
            elements["currents"] = [("0", inject, i_ac)]
            node_voltages, branch_currents = solve(**elements)
            voltages.append(node_voltages[measure])
            currents.append(branch_currents["vprobe"])
        runs += [np.array(voltages), np.array(currents)]
    return runs


@dataclass
class IdealLoop:
    """VCVS -A(s) v(y) at node e, source impedance from e to x, load from y to ground."""

    a0: float = 1000.0
    poles: tuple = (1e3, 5e6)  # Hz
    source: float = 1e3  # ohm, e to x
    load: float = 1e5  # ohm, y to ground
    sign: int = -1  # -1 closes a negative-feedback loop

    def gain(self, s):
        value = self.a0
        for pole in self.poles:
            value = value / (1 + s / (2 * np.pi * pole))
        return value

    def __call__(self, s):
        return {"nodes": ["e", "x", "y"],
                "admittances": [("e", "x", 1 / self.source), ("y", "0", 1 / self.load)],
                "vcvs": [("e", "0", "y", "0", self.sign * self.gain(s))]}

    def loop_gain(self, s):
        return -self.sign * self.gain(s) * self.load / (self.load + self.source)

    def phase(self, f):
        return -sum(np.arctan(f / pole) for pole in self.poles)


@dataclass
class TransconductanceLoop:
    """Two gm stages with RC nodes drive x; a divider with input capacitance loads y.

    Both sides of the probe see impedances of the same order, which is where a
    plain voltage injection goes wrong.
    """

    gm1: float = 1e-3
    r1: float = 100e3
    c1: float = 1e-9  # dominant pole near 1.6 kHz
    gm2: float = 2e-3
    r2: float = 20e3
    c2: float = 1e-12
    top: float = 50e3
    bottom: float = 50e3
    c_in: float = 0.5e-12

    def __call__(self, s):
        return {"nodes": ["n1", "x", "y", "fb"],
                "admittances": [("n1", "0", 1 / self.r1 + s * self.c1),
                                ("x", "0", 1 / self.r2 + s * self.c2),
                                ("y", "fb", 1 / self.top),
                                ("fb", "0", 1 / self.bottom + s * self.c_in)],
                "vccs": [("0", "n1", "fb", "0", self.gm1),
                         ("x", "0", "n1", "0", self.gm2)]}

    def loop_gain(self, s):
        first = 1 / (1 / self.r1 + s * self.c1)
        feedback = 1 / (1 / self.bottom + s * self.c_in)
        load = self.top + feedback
        node_x = 1 / (1 / self.r2 + s * self.c2 + 1 / load)
        return self.gm1 * first * self.gm2 * node_x * feedback / load


FREQUENCIES = np.logspace(1, 9, 161)


def reference_margins(model, low=1e3, high=1e9):
    ugf = brentq(lambda f: np.log(abs(model.loop_gain(2j * np.pi * f))), low, high, xtol=1e-6)
    phase = np.degrees(np.angle(model.loop_gain(2j * np.pi * ugf)))
    return ugf, 180 + phase


def test_tian_on_a_nearly_ideal_loop():
    model = IdealLoop()
    loop_gain = tian_loop_gain(*probe_runs(model, FREQUENCIES))
    assert np.allclose(loop_gain, model.loop_gain(2j * np.pi * FREQUENCIES), rtol=1e-9)

    ugf, pm = reference_margins(model)
    assert ugf == pytest.approx(0.99 * 1000 * 1e3, rel=0.02)
    result = stability(FREQUENCIES, loop_gain)
    assert result.ugf_hz == pytest.approx(ugf, rel=2e-3)
    assert result.pm_deg == pytest.approx(pm, abs=0.1)
    assert result.pm_deg == pytest.approx(79.06, abs=0.1)
    assert result.gm_db is None and "does not reach -180" in result.note
    assert result.crossings == 1 and not result.multiple


def test_tian_with_finite_impedance_on_both_sides():
    model = TransconductanceLoop()
    runs = probe_runs(model, FREQUENCIES)
    loop_gain = tian_loop_gain(*runs)
    exact = model.loop_gain(2j * np.pi * FREQUENCIES)
    assert np.allclose(loop_gain, exact, rtol=1e-9)

    ugf, pm = reference_margins(model)
    result = stability(FREQUENCIES, loop_gain)
    assert result.ugf_hz == pytest.approx(ugf, rel=2e-3)
    assert result.pm_deg == pytest.approx(pm, abs=0.1)
    assert 55 < result.pm_deg < 70

    # voltage injection alone reads the loading as gain and misses the margin
    driving = runs[0]
    driven = driving - 1.0
    voltage_only = stability(FREQUENCIES, -driving / driven)
    assert voltage_only.pm_deg > pm + 5
    assert voltage_only.ugf_hz > 1.08 * ugf


def test_tian_with_the_probe_mirrored():
    model = TransconductanceLoop()
    mirrored = probe_runs(model, FREQUENCIES, plus="y", minus="x")
    assert np.allclose(tian_loop_gain(*mirrored), model.loop_gain(2j * np.pi * FREQUENCIES),
                       rtol=1e-9)


def test_tian_injecting_on_the_wrong_terminal_is_caught():
    model = TransconductanceLoop()
    wrong = probe_runs(model, FREQUENCIES, plus="x", minus="y", inject="y")
    loop_gain = tian_loop_gain(*wrong)
    assert not np.allclose(loop_gain, model.loop_gain(2j * np.pi * FREQUENCIES), rtol=0.1)
    with pytest.raises(MeasureError):
        stability(FREQUENCIES, loop_gain)


def test_tian_on_a_positive_feedback_loop_is_rejected():
    model = IdealLoop(sign=1)
    loop_gain = tian_loop_gain(*probe_runs(model, FREQUENCIES))
    assert np.allclose(loop_gain, model.loop_gain(2j * np.pi * FREQUENCIES), rtol=1e-9)
    assert abs(np.degrees(np.angle(loop_gain[0]))) > 170
    with pytest.raises(MeasureError, match="reversed or the loop is not negative feedback"):
        stability(FREQUENCIES, loop_gain)


def test_negated_loop_gain_is_rejected():
    model = TransconductanceLoop()
    with pytest.raises(MeasureError, match="not near 0"):
        stability(FREQUENCIES, -model.loop_gain(2j * np.pi * FREQUENCIES))


@pytest.mark.parametrize("poles", [(1e3, 5e6, 20e6), (1e3, 1e6, 3e6)])
def test_gain_margin_with_a_third_pole(poles):
    model = IdealLoop(poles=poles)
    loop_gain = tian_loop_gain(*probe_runs(model, FREQUENCIES))
    ugf, pm = reference_margins(model)
    f180 = brentq(lambda f: model.phase(f) + np.pi, ugf, 1e9, xtol=1e-6)
    gm = -20 * np.log10(abs(model.loop_gain(2j * np.pi * f180)))

    result = stability(FREQUENCIES, loop_gain)
    assert result.ugf_hz == pytest.approx(ugf, rel=2e-3)
    assert result.pm_deg == pytest.approx(pm, abs=0.1)
    assert result.gm_hz == pytest.approx(f180, rel=2e-3)
    assert result.gm_db == pytest.approx(gm, abs=0.05)
    assert 5 < result.gm_db < 40


def test_tian_on_ngspice_runs():
    # loop_run1.txt and loop_run2.txt are ngspice 45 output of the deck snippet in
    # tian_loop_gain, wrapped around TransconductanceLoop built from G, R and C elements
    first = read_wrdata(CASES / "loop_run1.txt", names=["v(x)", "i(vprobe)"])
    second = read_wrdata(CASES / "loop_run2.txt", names=["v(x)", "i(vprobe)"])
    assert np.array_equal(first["frequency"], second["frequency"])
    frequencies = first["frequency"]
    loop_gain = tian_loop_gain(first["v(x)"], first["i(vprobe)"],
                               second["v(x)"], second["i(vprobe)"])
    model = TransconductanceLoop()
    # the printed 9 digits limit the agreement, mostly where the two runs nearly cancel
    assert np.allclose(loop_gain, model.loop_gain(2j * np.pi * frequencies), rtol=2e-4)

    ugf, pm = reference_margins(model)
    result = stability(frequencies, loop_gain)
    assert result.ugf_hz == pytest.approx(ugf, rel=5e-3)
    assert result.pm_deg == pytest.approx(pm, abs=0.3)


# STABILITY EDGE CASES

def notched_loop(f):
    s = 2j * np.pi * f
    w_notch = 2 * np.pi * 1e5
    notch = (s ** 2 + 2 * 0.01 * w_notch * s + w_notch ** 2) / (s ** 2 + 2 * 0.5 * w_notch * s
                                                               + w_notch ** 2)
    return 3e4 / (1 + s / (2 * np.pi * 10)) * notch / (1 + s / (2 * np.pi * 1e7))


def test_several_unity_crossings_report_the_last():
    loop_gain = notched_loop(FREQUENCIES)
    ugf = brentq(lambda f: np.log(abs(notched_loop(f))), 2e5, 1e8, xtol=1e-6)
    pm = 180 + np.degrees(np.angle(notched_loop(ugf)))
    result = stability(FREQUENCIES, loop_gain)
    assert result.crossings == 3
    assert result.multiple
    assert result.ugf_hz == pytest.approx(ugf, rel=2e-3)
    assert result.pm_deg == pytest.approx(pm, abs=0.2)


def test_no_crossing_in_range():
    loop_gain = IdealLoop().loop_gain(2j * np.pi * FREQUENCIES[:81])
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        stability(FREQUENCIES[:81], loop_gain)


def test_loop_gain_below_unity_at_low_frequency():
    loop_gain = 0.5 / (1 + 1j * FREQUENCIES / 1e3)
    with pytest.raises(MeasureError, match="not above 1"):
        stability(FREQUENCIES, loop_gain)


def test_loop_gain_above_unity_at_the_top():
    loop_gain = notched_loop(FREQUENCIES[:86])
    assert abs(loop_gain[-1]) > 1
    with pytest.raises(MeasureError, match="above 1 again"):
        stability(FREQUENCIES[:86], loop_gain)


def test_stability_rejects_bad_data():
    loop_gain = IdealLoop().loop_gain(2j * np.pi * FREQUENCIES)
    broken = loop_gain.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError, match="NaN or inf at index 40"):
        stability(FREQUENCIES, broken)
    with pytest.raises(MeasureError, match="samples but T has"):
        stability(FREQUENCIES, loop_gain[:-1])
    with pytest.raises(MeasureError, match="does not rise strictly"):
        stability(FREQUENCIES[::-1], loop_gain)
    with pytest.raises(MeasureError, match="samples but i1 has"):
        tian_loop_gain(loop_gain, loop_gain[:-1], loop_gain, loop_gain)
    with pytest.raises(MeasureError, match="NaN or inf"):
        tian_loop_gain(broken, loop_gain, loop_gain, loop_gain)


# SUPPLY REJECTION

def supply_transfer(f):
    s = 2j * np.pi * f
    return 0.005 * (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e7))


@pytest.mark.parametrize("f_at, expected", [(1e4, 43.0103), (1e6, 6.0634)])
def test_psrr_of_a_first_order_transfer(f_at, expected):
    frequencies = np.logspace(1.03, 8.03, 141)
    exact = -20 * np.log10(abs(supply_transfer(f_at)))
    assert exact == pytest.approx(expected, abs=1e-3)
    assert psrr_db(frequencies, supply_transfer(frequencies), f_at) == pytest.approx(exact, abs=0.05)


def test_psrr_outside_the_data():
    frequencies = np.logspace(1, 6, 51)
    with pytest.raises(MeasureError, match="outside the data"):
        psrr_db(frequencies, supply_transfer(frequencies), 2e6)
    with pytest.raises(MeasureError, match="outside the data"):
        psrr_db(frequencies, supply_transfer(frequencies), 5)
    with pytest.raises(MeasureError, match="samples but h has"):
        psrr_db(frequencies, supply_transfer(frequencies)[1:], 1e4)


# REPORT LINES

def test_emit_prints_six_significant_digits(capsys):
    emit("pm_deg", 61.2345678)
    emit("undershoot_mv", 0.0639520408, unit_scale=1e3)
    emit("settle_us", 2.8044e-7, 1e6)
    assert capsys.readouterr().out == ("pm_deg = 61.2346\nundershoot_mv = 63.952\n"
                                       "settle_us = 0.28044\n")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), None, "1.0", 1j])
def test_emit_refuses_a_failed_value(capsys, value):
    with pytest.raises(ValueError):
        emit("pm_deg", value)
    assert capsys.readouterr().out == ""


def test_emit_refuses_an_overflowing_scale(capsys):
    with pytest.raises(ValueError, match="not finite"):
        emit("psrr_db", 1e300, unit_scale=1e300)
    assert capsys.readouterr().out == ""


# START-UP

def _start_trace(final, error_at_check, peak):
    """A start-up trace that ends at final, lies error_at_check off it at 20 us after EN, and peaks at peak."""
    time = np.linspace(0, 60e-6, 6001)
    enable, check = 15e-6, 35e-6
    vout = np.zeros_like(time)
    ramp = (time >= enable) & (time < enable + 2e-6)
    vout[ramp] = (time[ramp] - enable) / 2e-6 * peak
    settle = (time >= enable + 2e-6)
    vout[settle] = final + (peak - final) * np.exp(-(time[settle] - enable - 2e-6) / 1e-6)
    vout[np.abs(time - check) < 0.5e-6] = final + error_at_check
    return time, vout, enable, check


@pytest.mark.parametrize("error", [-0.009, 0.009])
def test_start_response_error_is_a_magnitude_of_either_sign(error):
    time, vout, enable, check = _start_trace(1.8, error, 1.8)
    result = start_response(time, vout, enable, check)
    assert result.error_pct == pytest.approx(0.5, rel=1e-3)
    assert result.v_final == pytest.approx(1.8, abs=1e-6)


def test_start_response_overshoot_against_final():
    time, vout, enable, check = _start_trace(1.8, 0.0, 1.89)
    result = start_response(time, vout, enable, check)
    assert result.overshoot_pct == pytest.approx(5.0, rel=1e-3)


def test_start_response_no_overshoot_when_rising_from_below():
    time = np.linspace(0, 60e-6, 6001)
    vout = np.where(time < 15e-6, 0.0, 1.8 * (1 - np.exp(-(time - 15e-6) / 1e-6)))
    vout[time < 15e-6] = 0.0
    result = start_response(time, vout, 15e-6, 35e-6)
    assert result.overshoot_pct < 1e-3
    assert result.error_pct < 1e-3


def test_start_response_rejects_check_outside_data():
    time, vout, enable, _ = _start_trace(1.8, 0.0, 1.8)
    with pytest.raises(MeasureError):
        start_response(time, vout, enable, 70e-6)


def test_start_response_rejects_garbled_trace():
    time, vout, enable, check = _start_trace(1.8, 0.0, 1.8)
    vout[100] = np.nan
    with pytest.raises(MeasureError):
        start_response(time, vout, enable, check)


# LOWEST PHASE BELOW THE CROSSOVER

def test_low_phase_of_a_loop_with_two_integrators():
    # T = A0 (1 + s/wz) / ((1 + s/p1)(1 + s/p2)) with p1, p2 far below wz: the phase
    # falls toward -180 deg and comes back at the zero, before |T| reaches 1.
    a0, p1, p2, wz = 1e5, 2 * np.pi * 1e3, 2 * np.pi * 1e4, 2 * np.pi * 1e6
    frequencies = np.logspace(1, 9, 4001)
    s = 2j * np.pi * frequencies
    loop_gain = a0 * (1 + s / wz) / ((1 + s / p1) * (1 + s / p2))

    def phase(w):
        return np.degrees(np.arctan(w / wz) - np.arctan(w / p1) - np.arctan(w / p2))

    lowest = minimize_scalar(lambda logw: phase(10 ** logw),
                             bounds=(np.log10(p2), np.log10(wz)), method="bounded")
    result = stability(frequencies, loop_gain)
    assert result.low_phase_deg == pytest.approx(phase(10 ** lowest.x), abs=0.05)
    assert -170 < result.low_phase_deg < -165


def test_low_phase_is_taken_below_the_crossover_only():
    # A single pole: the phase never goes below -90 deg below the crossover,
    # though a second pole far above the crossover takes it lower there.
    frequencies = np.logspace(1, 10, 3001)
    s = 2j * np.pi * frequencies
    loop_gain = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e9)))
    result = stability(frequencies, loop_gain)
    assert -90 < result.low_phase_deg < -89
