import math
import re

import numpy as np


class BudgetError(ValueError):
    pass


LIBRARY_CALL = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+)(\S+)(\s*)$", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# MISMATCH HEADER

def sections(library_text):
    """Names of the sections that a kit corner library defines."""
    return {name.lower() for name in SECTION.findall(library_text)}


def mismatch_header(header, sections_of, seed):
    """Header with each kit section swapped for its _mismatch twin and the seed fixed.

    sections_of(path) gives the section names of a library. A library that defines
    no _mismatch section at all (the kit models no diode mismatch) is kept as it is,
    but a library that does and lacks the twin of the section called is an error.
    """
    lines = []
    seeded = False
    for line in header.splitlines():
        call = LIBRARY_CALL.match(line)
        if call:
            path, section = call.group(2), call.group(4)
            available = sections_of(path)
            twin = f"{section.lower()}_mismatch"
            if twin in available:
                line = f"{call.group(1)}{path}{call.group(3)}{section}_mismatch{call.group(5)}"
            elif (not section.lower().endswith("_mismatch")
                  and any(name.endswith("_mismatch") for name in available)):
                raise BudgetError(f"{path} has no section {twin}")
        elif line.lstrip().lower().startswith(".option") and SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if not any(LIBRARY_CALL.match(line) for line in lines):
        raise BudgetError("the header calls no kit library")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# NGSPICE OUTPUT

def read_values(text, names):
    """Each of names as printed by ngspice in lines 'name = number'.

    A name that is missing, printed twice, or printed with anything but one finite
    number raises BudgetError.
    """
    wanted = {name.lower(): name for name in names}
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        name = wanted[words[0].lower()]
        match = PRINTED.match(line)
        if not match:
            raise BudgetError(f"garbled line for {name}: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BudgetError(f"garbled value for {name}: {line!r}") from error
        if not math.isfinite(value):
            raise BudgetError(f"{name} is not finite: {line!r}")
        if name in values:
            raise BudgetError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetError(f"no value printed for {', '.join(missing[:5])}"
                          + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return values


def sample_names(prefix, count):
    return [f"{prefix}_{index}" for index in range(count)]


def samples(values, prefix, count, minimum=10):
    """The count values prefix_0 .. prefix_{count-1}, as an array."""
    if count < minimum:
        raise BudgetError(f"{count} samples of {prefix}, at least {minimum} needed")
    names = sample_names(prefix, count)
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetError(f"{len(missing)} of {count} samples of {prefix} are missing")
    array = np.array([values[name] for name in names], dtype=float)
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"a sample of {prefix} is not finite")
    return array


# STATISTICS

def sigma(array):
    array = np.asarray(array, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise BudgetError("a standard deviation needs at least two samples")
    if not np.all(np.isfinite(array)):
        raise BudgetError("a sample is not finite")
    return float(np.std(array, ddof=1))


def require_spread(array, smallest, what):
    """Copies that share one mismatch draw give equal values, so a spread this small fails."""
    spread = float(np.ptp(np.asarray(array, dtype=float)))
    if spread <= smallest:
        raise BudgetError(f"{what} do not differ between copies (spread {spread:.3g})")
    return spread


# TERMS

def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} must be a positive number, got {value!r}")
    return value


def offset_term_mv(input_sigma, beta):
    """Three-sigma amplifier offset at the output, in mV, from its input sigma in V."""
    beta = _positive(beta, "beta")
    if beta > 1:
        raise BudgetError(f"beta {beta} is above 1; a divider ratio is expected")
    return 3 * float(input_sigma) / beta * 1e3


def ratio_sigma_pct(ratios):
    ratios = np.asarray(ratios, dtype=float)
    return 100 * sigma(ratios) / _positive(np.mean(ratios), "mean ratio")


def divider_term_mv(ratios, vout):
    """Three-sigma output error from the divider ratio spread, in mV."""
    return 3 * ratio_sigma_pct(ratios) / 100 * _positive(vout, "vout") * 1e3


def line_term_mv(pairs):
    """Largest |delta VOUT| over VIN, in mV, from (VOUT at one VIN, VOUT at the other) per load."""
    pairs = list(pairs)
    if not pairs:
        raise BudgetError("line regulation needs at least one load")
    return max(abs(float(first) - float(second)) for first, second in pairs) * 1e3


def load_term_mv(light, heavy):
    return abs(float(light) - float(heavy)) * 1e3


def systematic_mv(vout, vref, beta):
    return abs(float(vout) - float(vref) / _positive(beta, "beta")) * 1e3


def _terms(terms):
    terms = [float(term) for term in terms]
    if not terms:
        raise BudgetError("no terms to sum")
    for term in terms:
        if not math.isfinite(term) or term < 0:
            raise BudgetError(f"a term must be a finite magnitude, got {term!r}")
    return terms


def linear_sum(terms):
    return sum(_terms(terms))


def root_sum_square(terms):
    return math.sqrt(sum(term * term for term in _terms(terms)))


# CHECKS

def require_regulated(vout, where, low=1.6, high=2.0):
    if not low <= vout <= high:
        raise BudgetError(f"{where}: VOUT {vout:.4f} V is not a regulated output")


def require_servo(offsets, currents, window, current_limit):
    """Every copy's servo must sit inside the window with the amplifier's output current nulled."""
    for index, (offset, current) in enumerate(zip(offsets, currents)):
        if abs(offset) > window:
            raise BudgetError(f"copy {index}: FB is {offset * 1e3:.2f} mV from VREF, "
                              f"outside +-{window * 1e3:g} mV; the servo did not settle")
        if abs(current) > current_limit:
            raise BudgetError(f"copy {index}: output current {current:.3g} A is not nulled")


def require_within(values, low, high, what):
    for index, value in enumerate(values):
        if not low <= float(value) <= high:
            raise BudgetError(f"{what} is {float(value):.4g} (item {index}), outside {low:g} to {high:g}")
