import math
import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class MissingVectorError(WaveformError, KeyError):
    __str__ = ValueError.__str__


NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)

# ngspice writes every header name left-justified in 15 characters plus one space
NAME_WIDTH = 15


class Waveforms(dict):
    """Vectors of one wrdata file, keyed by the names in its header.

    A lookup that misses the exact key falls back to a match that ignores
    case, so data["V(OUT)"] finds "v(out)".
    """

    def resolve(self, name):
        if dict.__contains__(self, name):
            return name
        matches = [key for key in self if key.lower() == str(name).lower()]
        if len(matches) == 1:
            return matches[0]
        if matches:
            raise WaveformError(f"vector {name!r} is ambiguous: {matches}")
        raise MissingVectorError(
            f"no vector {name!r}; the file holds {list(self)}")

    @property
    def scale(self):
        return next(iter(self))

    def __getitem__(self, name):
        return dict.__getitem__(self, self.resolve(name))

    def __contains__(self, name):
        try:
            self.resolve(name)
        except WaveformError:
            return False
        return True

    def get(self, name, default=None):
        return self[name] if name in self else default


def _parse_field(text, where):
    if NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
    if NUMBER.fullmatch(text) or NON_FINITE.fullmatch(text):
        raise WaveformError(f"{where}: non-finite value {text!r}")
    raise WaveformError(f"{where}: non-numeric field {text!r}")


def _split_fixed(header):
    names = []
    position = 1 if header.startswith(" ") else 0
    while position < len(header):
        slot = header[position:position + NAME_WIDTH + 1]
        if len(slot) <= NAME_WIDTH or slot[NAME_WIDTH] == " ":
            names.append(slot.strip())
            position += NAME_WIDTH + 1
        else:
            end = header.find(" ", position)
            end = len(header) if end < 0 else end
            names.append(header[position:end])
            position = end + 1
    while names and not names[-1]:
        names.pop()
    return names


def _header_names(header, columns, path):
    # Names such as "v(a) * 2" hold spaces, so fall back on the fixed width
    # that ngspice uses when a plain split does not match the data.
    names = header.split()
    if len(names) == columns:
        return names
    names = _split_fixed(header.rstrip("\n"))
    if len(names) == columns and all(names):
        return names
    raise WaveformError(
        f"{path}: header names {len(header.split())} fields but the data rows "
        f"have {columns} columns")


def _group_columns(names, path):
    scale = names[0]
    complex_allowed = scale.lower() == "frequency"
    groups = [(scale, [0])]
    index = 1
    while index < len(names):
        name = names[index]
        pair = index + 1 < len(names) and names[index + 1] == name
        if pair and complex_allowed:
            groups.append((name, [index, index + 1]))
            index += 2
        else:
            groups.append((name, [index]))
            index += 1

    seen = set()
    for name, _ in groups:
        if name.lower() in seen:
            hint = " (set wr_singlescale before wrdata)" if name == scale else ""
            raise WaveformError(f"{path}: vector {name!r} appears more than "
                                f"once in the header{hint}")
        seen.add(name.lower())
    return groups


def read_wrdata(path, names=None):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale (time, frequency), and it must rise
    strictly. In a file whose scale is frequency, a name written in two
    adjacent columns is a complex vector (real part, then imaginary part) and
    comes back as a complex array. Every name in names must be present.
    """
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from error
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not a text file (byte {error.start})") from error
    if not text.strip():
        raise WaveformError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line ends without a newline, "
                            "the file looks truncated")

    lines = text.split("\n")[:-1]
    while lines and not lines[-1].strip():
        lines.pop()
    header, body = lines[0], lines[1:]
    header_fields = header.split()
    if not header_fields or all(NUMBER.fullmatch(field) or NON_FINITE.fullmatch(field)
                                for field in header_fields):
        raise WaveformError(f"{path}: no header line with vector names "
                            "(set wr_vecnames before wrdata)")
    if len(body) < 2:
        raise WaveformError(f"{path}: {len(body)} data rows, at least 2 needed")

    counts = [len(line.split()) for line in body]
    columns = max(set(counts), key=counts.count)
    rows = []
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if not fields:
            raise WaveformError(f"{path}: line {number} is blank inside the data "
                                "(more than one block in the file?)")
        if len(fields) != columns:
            raise WaveformError(f"{path}: line {number} has {len(fields)} columns, "
                                f"expected {columns}")
        rows.append([_parse_field(field, f"{path}: line {number} column {column + 1}")
                     for column, field in enumerate(fields)])
    table = np.array(rows, dtype=float)

    header_names = _header_names(header, columns, path)
    data = Waveforms()
    for name, indices in _group_columns(header_names, path):
        if len(indices) == 2:
            data[name] = table[:, indices[0]] + 1j * table[:, indices[1]]
        else:
            data[name] = table[:, indices[0]].copy()

    scale = data[data.scale]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise WaveformError(f"{path}: scale {data.scale!r} does not rise "
                            f"strictly at line {row}")

    for name in names or ():
        if name not in data:
            raise WaveformError(f"{path}: requested vector {name!r} is absent; "
                                f"the file holds {list(data)}")
    return data
