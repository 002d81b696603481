from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name, dtype, minimum):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        kind = "real numeric" if dtype is float else "numeric"
        raise MeasureError(f"{name} is not a {kind} vector") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf at index "
                           f"{int(np.argmin(np.isfinite(array)))}")
    return array


def _real_vector(values, name, minimum=2):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex, a real vector is needed")
    return _vector(values, name, float, minimum)


def _complex_vector(values, name, minimum=2):
    return _vector(values, name, complex, minimum)


def _scale(values, name, minimum=2):
    array = _real_vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} does not rise strictly at index "
                           f"{int(np.argmax(np.diff(array) <= 0)) + 1}")
    return array


def _same_length(first, second, names):
    if first.size != second.size:
        raise MeasureError(f"{names[0]} has {first.size} samples but {names[1]} "
                           f"has {second.size}")


def _finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _trace(t, v):
    t = _scale(t, "t")
    v = _real_vector(v, "v")
    _same_length(t, v, ("t", "v"))
    return t, v


def _window(t, v, t0, t1):
    """Samples of v on [t0, t1], with the ends interpolated."""
    t0 = _finite_number(t0, "window start")
    t1 = _finite_number(t1, "window end")
    if not t1 > t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] lies outside the data "
                           f"[{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


# TIME DOMAIN

def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] by trapezoid integration."""
    t, v = _trace(t, v)
    times, values = _window(t, v, t0, t1)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (times[-1] - times[0]))


@dataclass(frozen=True)
class EdgeResponse:
    v_before: float  # V, mean over the pre window
    v_final: float  # V, mean over the post window
    dip: float  # V, excursion below v_before, never negative
    peak: float  # V, excursion above v_before, never negative
    settle: float  # s, from the edge to the last exit from the band


def edge_response(t, v, t_edge, t_end, band=0.018, pre=200e-9, post=200e-9):
    """Response of a regulated output to one load edge starting at t_edge.

    A rising load edge is judged by dip (undershoot) and a falling one by
    peak (overshoot). Both are measured from v_before, so an edge of the
    other sign gives a dip or peak near zero. The settling time runs from
    t_edge until v last leaves v_final +- band. It is zero if v never
    leaves the band, and MeasureError is raised if v is outside it at t_end.
    """
    t, v = _trace(t, v)
    t_edge = _finite_number(t_edge, "t_edge")
    t_end = _finite_number(t_end, "t_end")
    band = _finite_number(band, "band")
    pre = _finite_number(pre, "pre")
    post = _finite_number(post, "post")
    if band <= 0 or pre <= 0 or post <= 0:
        raise MeasureError("band, pre and post must be positive")
    if t_end - post < t_edge:
        raise MeasureError(f"final window [{t_end - post:g}, {t_end:g}] starts "
                           f"before the edge at {t_edge:g}")

    v_before = window_mean(t, v, t_edge - pre, t_edge)
    v_final = window_mean(t, v, t_end - post, t_end)
    times, values = _window(t, v, t_edge, t_end)
    dip = max(0.0, v_before - float(values.min()))
    peak = max(0.0, float(values.max()) - v_before)

    deviation = values - v_final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasureError(f"output is {deviation[-1] * 1e3:.3g} mV from its final "
                           f"value at t_end, outside the +-{band * 1e3:.3g} mV band")
    if not outside.any():
        settle = 0.0
    else:
        last = int(np.nonzero(outside)[0][-1])
        bound = band if deviation[last] > 0 else -band
        fraction = (bound - deviation[last]) / (deviation[last + 1] - deviation[last])
        settle = float(times[last] + fraction * (times[last + 1] - times[last]) - t_edge)
    return EdgeResponse(v_before, v_final, dip, peak, settle)


@dataclass(frozen=True)
class StartResponse:
    v_final: float  # V, mean over the final window
    error_pct: float  # magnitude of the error at t_check, % of v_final
    overshoot_pct: float  # rise above v_final after t_enable, % of v_final, never negative


def start_response(t, v, t_enable, t_check, final=(55e-6, 60e-6)):
    """Start-up error at t_check and overshoot after t_enable, both as magnitudes.

    An output low by 0.5 % and one high by 0.5 % both give error_pct 0.5,
    so a lone maximum holds either sign.
    """
    t, v = _trace(t, v)
    t_enable = _finite_number(t_enable, "t_enable")
    t_check = _finite_number(t_check, "t_check")
    if not t[0] <= t_enable < t_check <= t[-1]:
        raise MeasureError(f"need t[0] <= t_enable < t_check <= t[-1], got "
                           f"{t_enable:g} and {t_check:g} in [{t[0]:g}, {t[-1]:g}]")
    v_final = window_mean(t, v, final[0], final[1])
    if v_final <= 0:
        raise MeasureError(f"final value {v_final:g} V is not positive")
    error = abs(float(np.interp(t_check, t, v)) - v_final) / v_final * 100
    after = v[t >= t_enable]
    overshoot = max(0.0, float(after.max()) - v_final) / v_final * 100
    return StartResponse(v_final, error, overshoot)


def worst(values, sense):
    """Worst entry of values and its index: the largest for 'max', the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    array = _real_vector(values, "values", minimum=1)
    index = int(np.argmax(array) if sense == "max" else np.argmin(array))
    return float(array[index]), index


# LOOP GAIN

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the two AC runs of Tian's double injection.

    Reference: M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
    "Striving for Small-Signal Stability", IEEE Circuits and Devices
    Magazine, 2001.

    The loop is broken at one node by a probe. Node x is the side that
    drives, node y the side that is driven. Vprobe has its positive terminal
    on x and its negative terminal on y, and Iprobe pushes current into x.

        v1, i1   run 1, Vprobe AC 1 and Iprobe AC 0
        v2, i2   run 2, Vprobe AC 0 and Iprobe AC 1
        v        v(x), the node voltage on the positive side of Vprobe
        i        i(vprobe), the ngspice branch current of Vprobe, which
                 flows from x through the source to y

    The injected node must be the positive terminal of Vprobe. Mirroring the
    probe (positive terminal and injection both on y) gives the same T, but
    injecting on the negative terminal does not.

        T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

    T is the loop gain of the 1 + T convention, so a negative-feedback loop
    has T positive and real at low frequency (phase near 0 degrees), and
    the loop oscillates at T = -1.

    Deck side, for a loop broken between x and y:

        Vprobe x y DC 0 AC {vinj}
        Iprobe 0 x DC 0 AC {iinj}
        .param vinj=1 iinj=0
        .control
        set wr_singlescale
        set wr_vecnames
        ac dec 50 10 1g
        wrdata loop_run1.txt v(x) i(vprobe)
        alterparam vinj=0
        alterparam iinj=1
        reset
        ac dec 50 10 1g
        wrdata loop_run2.txt v(x) i(vprobe)
        .endc
    """
    v1 = _complex_vector(v1, "v1")
    i1 = _complex_vector(i1, "i1")
    v2 = _complex_vector(v2, "v2")
    i2 = _complex_vector(i2, "i2")
    for array, name in ((i1, "i1"), (v2, "v2"), (i2, "i2")):
        _same_length(v1, array, ("v1", name))

    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = -1 / (1 - 1 / inner)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is singular at index "
                           f"{int(np.argmin(np.isfinite(loop_gain)))}; check the probe runs")
    return loop_gain


@dataclass(frozen=True)
class Stability:
    pm_deg: float  # phase margin at the reported unity-gain crossing
    ugf_hz: float  # last unity-gain crossing
    gm_db: float | None  # gain margin at the first -180 deg crossing after ugf_hz
    gm_hz: float | None  # frequency of that crossing
    crossings: int  # number of unity-gain crossings in range
    multiple: bool  # more than one unity-gain crossing
    note: str  # why gm_db is None, or empty
    low_phase_deg: float  # lowest phase of T below the reported unity-gain frequency


def _crossing(x, y, index, level):
    """x where y passes level between samples index and index + 1."""
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + fraction * (x[index + 1] - x[index])


def stability(freq, T):
    """Phase margin, unity-gain frequency and gain margin of a loop gain T.

    T follows the convention of tian_loop_gain, positive at low frequency.
    The phase is unwrapped from the lowest frequency, where it must lie
    between -150 and +30 degrees and |T| must exceed 1. A phase near 180
    degrees there means a reversed probe or a positive-feedback loop, and
    it raises MeasureError, so the sweep must start well below the
    dominant pole.

    The unity-gain crossing is found by linear interpolation of log|T|
    against log f, and the phase margin is 180 degrees plus the phase of T
    there. If |T| crosses unity more than once, the last (highest) crossing
    is reported and the flag multiple is set. The gain margin is -20 log10|T|
    at the first -180 degree crossing above the reported unity-gain
    frequency. If the phase does not reach -180 degrees in range, gm_db and
    gm_hz are None and note says why. low_phase_deg is the lowest phase
    below the unity-gain frequency: a loop with two integrators comes close
    to -180 degrees there while |T| is still large.
    """
    freq = _scale(freq, "freq")
    T = _complex_vector(T, "T")
    _same_length(freq, T, ("freq", "T"))
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    magnitude = np.abs(T)
    if np.any(magnitude == 0):
        raise MeasureError("T is zero at index "
                           f"{int(np.argmax(magnitude == 0))}")

    log_f = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(T)))
    if not -150 < phase[0] < 30:
        raise MeasureError(f"phase of T at {freq[0]:g} Hz is {phase[0]:.1f} deg, not near 0; "
                           "the probe is reversed or the loop is not negative feedback")
    if log_magnitude[0] <= 0:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the lowest frequency "
                           f"{freq[0]:g} Hz, not above 1")

    above = log_magnitude > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:g} Hz; "
                           "no unity-gain crossing in range")
    if above[-1]:
        raise MeasureError(f"|T| is above 1 again at {freq[-1]:g} Hz; "
                           "the last unity-gain crossing is out of range")

    last = int(changes[-1])
    log_ugf = _crossing(log_f, log_magnitude, last, 0.0)
    ugf = float(10 ** log_ugf)
    phase_at_ugf = float(np.interp(log_ugf, log_f, phase))
    pm = 180.0 + phase_at_ugf

    gm_db = gm_hz = None
    note = ""
    below = phase <= -180
    falls = [k for k in range(last, freq.size - 1) if not below[k] and below[k + 1]]
    falls = [k for k in falls if _crossing(log_f, phase, k, -180.0) >= log_ugf]
    if phase_at_ugf <= -180:
        note = "phase is already below -180 deg at the unity-gain frequency"
    elif falls:
        log_f180 = _crossing(log_f, phase, falls[0], -180.0)
        gm_hz = float(10 ** log_f180)
        gm_db = float(-20 * np.interp(log_f180, log_f, log_magnitude))
    else:
        note = f"phase does not reach -180 deg below {freq[-1]:g} Hz"
    low_phase = float(phase[freq < ugf].min())
    return Stability(pm, ugf, gm_db, gm_hz, int(changes.size), changes.size > 1, note,
                     low_phase)


# SUPPLY REJECTION

def psrr_db(freq, h, f_at):
    """-20 log10 |h| at f_at, with log|h| interpolated against log f.

    h is the complex transfer v(out)/v(in).
    """
    freq = _scale(freq, "freq")
    h = _complex_vector(h, "h")
    _same_length(freq, h, ("freq", "h"))
    f_at = _finite_number(f_at, "f_at")
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    if not freq[0] <= f_at <= freq[-1]:
        raise MeasureError(f"f_at {f_at:g} Hz lies outside the data "
                           f"[{freq[0]:g}, {freq[-1]:g}] Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("h is zero at index "
                           f"{int(np.argmax(magnitude == 0))}")
    log_magnitude = np.interp(np.log10(f_at), np.log10(freq), np.log10(magnitude))
    return float(-20 * log_magnitude)
