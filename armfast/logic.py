import re
from dataclasses import dataclass, field

import numpy as np

THRESHOLD = 0.6
LOW_LEVEL = 0.2               # a select or probe line between the two levels reads as unknown
HIGH_LEVEL = 1.0
EDGE_MARGIN = 0.5e-9          # no input may cross within this of a CLK edge, or its sampled value is a guess
SAMPLE_LEAD = 30e-9           # outputs are read this long before the next CLK edge
STEP_MIN = 0.0025
STEP_MAX = 0.0075
RESET_CODE = 8
SEL_MASK = 0b1100
SIGN_FLIP = 0b1000
LINES = 4
REPORTED = 20

TRIM_VECTORS = [f"v(trim{bit})" for bit in range(LINES)]
SEL_VECTORS = [f"v(sel{bit})" for bit in range(LINES)]
FIRST_VECTORS = [f"v(first{bit})" for bit in range(LINES)]
VECTORS = ["v(clk)", "v(rstn)", *TRIM_VECTORS, *SEL_VECTORS, *FIRST_VECTORS, "v(vout)"]


class LogicError(ValueError):
    pass


# CODES

def to_gray(code):
    return code ^ (code >> 1)


def from_gray(gray):
    return gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3)


def sel_of(code):
    return to_gray(code) ^ SEL_MASK


def code_of(sel):
    return from_gray(sel ^ SEL_MASK)


def target_of(word):
    return word ^ SIGN_FLIP


# REFERENCE MODEL

@dataclass
class TrimState:
    sync_first: int = 0
    sync_second: int = 0
    sample: int = 0
    request: int = 0
    code: int = RESET_CODE

    def clock(self, trim):
        """State after one rising CLK edge with TRIM sampled as trim."""
        target = target_of(self.request)
        code = self.code + (target > self.code) - (target < self.code)
        request = self.sync_second if self.sync_second == self.sample else self.request
        return TrimState(trim, self.sync_first, self.sync_second, request, code)


# STIMULUS FROM THE WAVEFORMS

def crossings(time, values, threshold=THRESHOLD):
    """Times at which values crosses threshold, by linear interpolation, and +1 or -1 for the direction."""
    above = values > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    start, end = values[index], values[index + 1]
    times = time[index] + (threshold - start) / (end - start) * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def level(time, values, at):
    return float(np.interp(at, time, values))


def logic_word(time, vectors, at):
    """The integer that lines 0 to 3 read at a time, or None where any line sits between the levels."""
    word = 0
    for bit, values in enumerate(vectors):
        value = level(time, values, at)
        if LOW_LEVEL < value < HIGH_LEVEL:
            return None
        word |= (value > THRESHOLD) << bit
    return word


@dataclass
class Stimulus:
    edges: np.ndarray             # rising CLK crossings
    words: list                   # TRIM at each edge
    in_reset: list                # RSTN low at each edge
    reset_falls: np.ndarray       # RSTN crossings downward


def read_stimulus(data):
    """CLK edges, the TRIM word and the RSTN level at each, from the recorded sources."""
    time = np.asarray(data["time"], dtype=float)
    clock_times, clock_directions = crossings(time, np.asarray(data["v(clk)"], dtype=float))
    edges = clock_times[clock_directions > 0]
    if edges.size < 2:
        raise LogicError(f"the run holds {edges.size} rising CLK edges, at least 2 needed")

    reset_times, reset_directions = crossings(time, np.asarray(data["v(rstn)"], dtype=float))
    others = [reset_times]
    for name in TRIM_VECTORS:
        others.append(crossings(time, np.asarray(data[name], dtype=float))[0])
    for times in others:
        for edge in edges:
            close = times[np.abs(times - edge) < EDGE_MARGIN]
            if close.size:
                raise LogicError(f"an input crosses {abs(close[0] - edge) * 1e9:.3f} ns from the CLK edge at "
                                 f"{edge * 1e6:.4f} us, too close to tell what the flops sample")

    trim = [np.asarray(data[name], dtype=float) for name in TRIM_VECTORS]
    words, in_reset = [], []
    for edge in edges:
        word = logic_word(time, trim, edge)
        if word is None:
            raise LogicError(f"TRIM sits between the logic levels at the CLK edge at {edge * 1e6:.4f} us")
        words.append(word)
        in_reset.append(level(time, np.asarray(data["v(rstn)"], dtype=float), edge) < THRESHOLD)
    return Stimulus(edges, words, in_reset, reset_times[reset_directions < 0])


# EXPECTED STATES

def expected_states(stimulus, sample_times):
    """The reference state at each sample time, starting from reset, through the edges and the resets."""
    events = [(edge, "edge", k) for k, edge in enumerate(stimulus.edges)]
    events += [(time, "reset", None) for time in stimulus.reset_falls]
    events.sort(key=lambda event: event[0])
    state, states, position = TrimState(), [], 0
    for sample_time in sample_times:
        while position < len(events) and events[position][0] < sample_time:
            _, kind, k = events[position]
            if kind == "reset" or stimulus.in_reset[k]:
                state = TrimState()
            else:
                state = state.clock(stimulus.words[k])
            position += 1
        states.append(state)
    return states


def words_since_reset(stimulus):
    """For each CLK edge, the TRIM words sampled since the last reset up to that edge, or None in reset."""
    runs, run, previous = [], [], -np.inf
    for k, edge in enumerate(stimulus.edges):
        if np.any((stimulus.reset_falls > previous) & (stimulus.reset_falls < edge)):
            run = []
        if stimulus.in_reset[k]:
            run = []
            runs.append(None)
        else:
            run = run + [stimulus.words[k]]
            runs.append(run)
        previous = edge
    return runs


def held_request(words):
    """The latest word of a run taken since reset that two successive samples agree on; zero before any."""
    for j in range(len(words) - 1, 0, -1):
        if words[j] == words[j - 1]:
            return words[j]
    return 0


# CHECKER

@dataclass
class Result:
    checks: dict = field(default_factory=lambda: {name: 0 for name in
                                                  ("code", "sync", "line", "vout", "target", "coverage")})
    failures: int = 0
    messages: list = field(default_factory=list)

    def check(self, kind, passed, message):
        self.checks[kind] += 1
        if not passed:
            self.failures += 1
            self.messages.append(message)

    @property
    def total(self):
        return sum(self.checks.values())


def check_walk(data):
    """Compare a co-simulation of the trim logic on the regulator model with the reference, clock by clock.

    The outputs are read just before each CLK edge. A clock that saw no reset must step the code as the
    reference does, change at most one select line once, move VOUT by one step the right way (or hold it),
    and move only toward the target of a word that two successive samples agreed on.
    """
    for name in VECTORS:
        if name not in data:
            raise LogicError(f"the run holds no {name}")
    time = np.asarray(data["time"], dtype=float)
    stimulus = read_stimulus(data)
    edges = stimulus.edges
    sample_times = np.concatenate([edges - SAMPLE_LEAD, [edges[-1] + (edges[-1] - edges[-2]) - SAMPLE_LEAD]])
    if sample_times[-1] > time[-1]:
        sample_times = sample_times[:-1]
    if sample_times[0] <= time[0]:
        raise LogicError("the run starts less than one sample lead before the first CLK edge")
    if level(time, np.asarray(data["v(rstn)"], dtype=float), sample_times[0]) >= THRESHOLD:
        raise LogicError("RSTN is not low before the first CLK edge, so the registers start unknown")
    states = expected_states(stimulus, sample_times)
    runs = words_since_reset(stimulus)

    sel_lines = [np.asarray(data[name], dtype=float) for name in SEL_VECTORS]
    first_lines = [np.asarray(data[name], dtype=float) for name in FIRST_VECTORS]
    vout = np.asarray(data["v(vout)"], dtype=float)
    rstn = np.asarray(data["v(rstn)"], dtype=float)
    line_crossings = [crossings(time, values)[0] for values in sel_lines]

    result = Result()
    observed = [logic_word(time, sel_lines, at) for at in sample_times]
    first = [logic_word(time, first_lines, at) for at in sample_times]
    levels = [level(time, vout, at) for at in sample_times]
    codes_seen, rises, falls = set(), [0] * LINES, [0] * LINES
    reset_off_code, zero_bank = 0, 0

    for k, at in enumerate(sample_times):
        where = f"{at * 1e6:.3f} us"
        expected = states[k]
        sel = observed[k]
        code = None if sel is None else code_of(sel)
        result.check("code", code == expected.code,
                     f"{where}: code {code if code is not None else 'unknown'}, expected {expected.code}")
        result.check("sync", first[k] == expected.sync_first,
                     f"{where}: first synchroniser stage {first[k]}, expected {expected.sync_first}")
        if code is not None:
            codes_seen.add(code)
        if k == 0:
            continue

        # RESETS AND THE EDGE IN THIS CLOCK
        start = sample_times[k - 1]
        inside = (time > start) & (time <= at)
        reset_here = bool(np.any(rstn[inside] < THRESHOLD)) or level(time, rstn, start) < THRESHOLD
        if reset_here:
            if observed[k - 1] is not None and code_of(observed[k - 1]) != RESET_CODE:
                reset_off_code += 1
            continue
        edge_index = k - 1
        if observed[k - 1] is None or sel is None:
            continue
        before, after = code_of(observed[k - 1]), code
        if before == RESET_CODE and after == RESET_CODE and stimulus.words[edge_index] == 0:
            zero_bank += 1

        # ONE SELECT LINE A STEP
        toggles = [int(np.count_nonzero((times > start) & (times <= at))) for times in line_crossings]
        changed = bin(observed[k - 1] ^ sel).count("1")
        result.check("line", sum(toggles) <= 1 and changed <= 1,
                     f"{where}: select lines toggled {toggles} times in one clock")
        for bit in range(LINES):
            if (observed[k - 1] ^ sel) >> bit & 1:
                if sel >> bit & 1:
                    rises[bit] += 1
                else:
                    falls[bit] += 1

        # VOUT STEP
        relative = (levels[k] - levels[k - 1]) / levels[k - 1]
        direction = (after > before) - (after < before)
        if direction == 0:
            result.check("vout", abs(relative) < STEP_MIN,
                         f"{where}: VOUT moved {relative * 100:+.3f}% with the code held at {after}")
        else:
            result.check("vout", STEP_MIN <= relative * direction <= STEP_MAX,
                         f"{where}: VOUT moved {relative * 100:+.3f}% for code {before} to {after}")

            # TARGET OF THE STEP
            # A step acts on the last pair of equal samples that ended at least three edges before it.
            request = held_request([0, 0] + runs[edge_index][:-3])
            goal = target_of(request)
            result.check("target", (goal > before) - (goal < before) == direction,
                         f"{where}: code {before} to {after}, while the last word held for two samples "
                         f"asks for {goal}")

    # COVERAGE
    mixed = sum(1 for k in range(1, len(stimulus.words) - 1)
                if stimulus.words[k] not in (stimulus.words[k - 1], stimulus.words[k + 1])
                and first[k + 1] == stimulus.words[k])
    coverage = {
        "every code from 0 to 15 selected": codes_seen == set(range(16)),
        "every select line stepped up and down": all(rises) and all(falls),
        "a mixed TRIM word captured by the first flop": mixed > 0,
        "reset asserted away from code 8": reset_off_code > 0,
        "code 8 held with TRIM at zero after reset": zero_bank > 0,
    }
    for name, met in coverage.items():
        result.check("coverage", met, f"not covered: {name}")
    return result


# RESET TEST LOG

REPORT_LINE = re.compile(r"^(unknown_outputs|reset_checks) = (\d+)$")


def read_reset_log(text):
    """Unknown output bits and checks that the Icarus reset test printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = REPORT_LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise LogicError(f"the reset test printed {match.group(1)} twice")
            found[match.group(1)] = int(match.group(2))
    for name in ("unknown_outputs", "reset_checks"):
        if name not in found:
            raise LogicError(f"the reset test printed no {name}")
    if found["reset_checks"] == 0:
        raise LogicError("the reset test made no checks")
    return found["unknown_outputs"], found["reset_checks"]
