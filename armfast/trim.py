"""Trim figures: the code table of a trim search and the plateaus of a trim transient."""
import numpy as np

CODES = 16
MIDDLE = 8
TARGET_V = 1.8


class TrimError(ValueError):
    pass


def _finite(array, what):
    array = np.asarray(array, dtype=float)
    if array.ndim != 1:
        raise TrimError(f"{what} must be one vector")
    if not np.all(np.isfinite(array)):
        raise TrimError(f"{what} holds a value that is not finite")
    return array


# CODE TABLE

def code_table(codes, vout):
    """VOUT at codes 0 to 15 in order, from a sweep that must hold exactly those codes."""
    codes = _finite(codes, "codes")
    vout = _finite(vout, "VOUT")
    if codes.size != CODES or vout.size != CODES:
        raise TrimError(f"a trim search needs {CODES} codes, got {codes.size} codes and {vout.size} outputs")
    if not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise TrimError(f"the sweep holds codes {codes.tolist()}, not 0 to {CODES - 1}")
    if np.any(vout <= 0):
        raise TrimError("VOUT is not positive at every code")
    return vout


def steps_pct(vout):
    """Each of the 15 steps from code c to c + 1, in % of VOUT at code 8."""
    return np.diff(vout) / vout[MIDDLE] * 100


def range_pct(vout):
    """How far code 15 lies above code 8 and code 0 below it, both in % of code 8."""
    up = (vout[-1] - vout[MIDDLE]) / vout[MIDDLE] * 100
    down = (vout[MIDDLE] - vout[0]) / vout[MIDDLE] * 100
    return up, down


def trimmed(vout, target=TARGET_V):
    """The code whose output lies nearest the target, and its error in mV as a magnitude."""
    errors = np.abs(vout - target)
    best = int(np.argmin(errors))
    return best, float(errors[best] * 1e3)


# TRIM TRANSIENT

def rising_edges(time, clock, level):
    """Times at which the clock crosses level going up, by linear interpolation."""
    time = _finite(time, "time")
    clock = _finite(clock, "clock")
    if time.size != clock.size or time.size < 2:
        raise TrimError("time and clock must be equal vectors of at least two points")
    if np.any(np.diff(time) <= 0):
        raise TrimError("time is not increasing")
    above = clock >= level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for k in crossings:
        t0, t1, v0, v1 = time[k], time[k + 1], clock[k], clock[k + 1]
        edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def plateaus(time, vout, edges, settled=0.2):
    """VOUT averaged over the last share 'settled' of each clock period, one level a period.

    Period k runs from edges[k] to edges[k + 1], so n edges give n - 1 levels.
    """
    time = _finite(time, "time")
    vout = _finite(vout, "VOUT")
    if time.size != vout.size:
        raise TrimError("time and VOUT have different lengths")
    if len(edges) < 2:
        raise TrimError("a plateau needs two clock edges")
    levels = []
    for start, end in zip(edges[:-1], edges[1:]):
        window = (time >= end - settled * (end - start)) & (time < end)
        if window.sum() < 3:
            raise TrimError(f"the period ending at {end:.4g} s holds too few points")
        levels.append(float(vout[window].mean()))
    return np.array(levels)


def moving_run(levels, moved_v):
    """Indices of the periods whose level moved by more than moved_v from the period before.

    They must form one unbroken run, because the code steps once a clock until it reaches
    its target; a gap means a stalled step and fails.
    """
    deltas = np.diff(levels)
    moving = np.nonzero(np.abs(deltas) > moved_v)[0] + 1
    if moving.size == 0:
        raise TrimError("the output never moved")
    if np.any(np.diff(moving) != 1):
        raise TrimError(f"the output stalled between steps (moving periods {moving.tolist()})")
    return moving


def excursion_mv(time, vout, edges, levels, periods):
    """Largest distance in mV by which VOUT leaves the band between a period's level and the last one.

    Each listed period k is judged from edges[k] to edges[k + 1] against levels[k - 1] and levels[k].
    """
    worst = 0.0
    for k in periods:
        if k < 1 or k >= len(levels):
            raise TrimError(f"period {k} has no level before it")
        inside = (time >= edges[k]) & (time < edges[k + 1])
        if inside.sum() < 3:
            raise TrimError(f"period {k} holds too few points")
        low, high = sorted((levels[k - 1], levels[k]))
        part = vout[inside]
        worst = max(worst, float(part.max() - high), float(low - part.min()))
    return max(worst, 0.0) * 1e3


def write_response(time, vout, edges, levels, first, last, direction, moved_v=2e-3):
    """Steps of one write between periods first and last (inclusive), signed by the direction.

    Returns the signed steps in mV (a step the wrong way is negative), the number of moving
    periods and the excursion beyond the plateaus in mV.
    """
    if direction not in (1, -1):
        raise TrimError("direction must be 1 or -1")
    if not 1 <= first < last < len(levels):
        raise TrimError(f"periods {first} to {last} are not inside the {len(levels)} levels")
    moving = moving_run(levels[first - 1:last + 1], moved_v) + first - 1
    steps = direction * (levels[moving] - levels[moving - 1]) * 1e3
    judged = range(first, last + 1)
    return steps, int(moving.size), excursion_mv(time, vout, edges, levels, judged)
