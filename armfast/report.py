import math
import re

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


def _real(number, label, name):
    if isinstance(number, (bool, complex, str, bytes)):
        raise ValueError(f"{name}: {label} {number!r} is not a real number")
    try:
        return float(number)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: {label} {number!r} is not a real number") from error


def emit(name, value, unit_scale=1.0):
    """Print name = value * unit_scale to six significant digits and return the line.

    NaN, inf and anything that is not a real number raise ValueError before
    anything is printed, so a failed measurement never reaches the log.
    """
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"result name {name!r} is not a plain identifier")
    scaled = _real(value, "value", name) * _real(unit_scale, "unit_scale", name)
    if not math.isfinite(scaled):
        raise ValueError(f"{name}: value {value!r} times {unit_scale!r} is not finite")
    line = f"{name} = {scaled:.6g}"
    print(line, flush=True)
    return line
