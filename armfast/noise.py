import math
import re
from dataclasses import dataclass, field

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
DUMMY = ("dummy",)
DUMMY_NAME = "dummies"
DUMMY_ROLE = "dummy devices, every terminal on one net"

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?")


class NoiseError(ValueError):
    pass


def si_value(text):
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise NoiseError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2] or ""]


@dataclass
class Group:
    name: str
    role: str
    paths: list                  # schematic devices
    width: float = 0.0           # total MOS width of the schematic devices
    members: list = field(default_factory=list)


@dataclass
class Contribution:
    name: str
    role: str
    density: float               # V/rtHz
    share: float                 # of the total density squared


# GROUPING
def key(device):
    """Schematic identity of a device: its model with its gate and both ends.

    The ends are sorted, because an extractor names source and drain either way round.
    """
    if device.model in MOS:
        if len(device.nets) < 3:
            raise NoiseError(f"{device.path}: {device.model} with {len(device.nets)} nets")
        drain, gate, source = device.nets[:3]
        signal = (gate, drain, source)
        identity = (device.model, gate, tuple(sorted((drain, source))))
    else:
        if len(device.nets) < 2:
            raise NoiseError(f"{device.path}: {device.model} with {len(device.nets)} nets")
        signal = tuple(device.nets[:2])
        identity = (device.model, tuple(sorted(signal)))
    return DUMMY if len(set(signal)) == 1 else identity


def width(device):
    if device.model not in MOS:
        return 0.0
    if "w" not in device.params:
        raise NoiseError(f"{device.path}: {device.model} without w")
    return si_value(device.params["w"])


def merged_name(paths):
    """xpass.xmsns1 and xpass.xmsns2 become xpass.xmsns1+xmsns2."""
    parent = paths[0].rpartition(".")[0]
    if all(path.rpartition(".")[0] == parent for path in paths):
        return "+".join([paths[0]] + [path.rpartition(".")[2] for path in paths[1:]])
    return "+".join(paths)


def schematic_groups(devices, roles):
    """Groups of schematic devices that no netlist could tell apart, keyed as key() keys them."""
    groups = {}
    for device in devices:
        if device.path not in roles:
            raise NoiseError(f"schematic device {device.path} has no role")
        identity = key(device)
        if identity == DUMMY:
            group = groups.setdefault(DUMMY, Group(DUMMY_NAME, DUMMY_ROLE, []))
        else:
            group = groups.setdefault(identity, Group("", "", []))
        group.paths.append(device.path)
        group.width += width(device)
    for identity, group in groups.items():
        if identity == DUMMY:
            continue
        group.name = merged_name(group.paths)
        group.role = " / ".join(dict.fromkeys(roles[path] for path in group.paths))
    return groups


def assign(devices, groups):
    """Each device of the simulated netlist to its schematic group, by path.

    Every device must land in a group, every group must get devices, and the
    fingers of a MOS group must add up to the schematic width. Dummies that only
    the layout holds join the dummy group.
    """
    placement = {}
    for group in groups.values():
        group.members = []
    for device in devices:
        identity = key(device)
        if identity == DUMMY:
            group = groups.setdefault(DUMMY, Group(DUMMY_NAME, DUMMY_ROLE, []))
        elif identity in groups:
            group = groups[identity]
        else:
            raise NoiseError(f"{device.path} ({device.model} on {' '.join(device.nets)}) "
                             "matches no schematic device")
        group.members.append(device)
        placement[device.path] = group
    for identity, group in groups.items():
        if identity == DUMMY:
            continue
        if not group.members:
            raise NoiseError(f"no device of the netlist matches schematic {group.name}")
        drawn = sum(width(device) for device in group.members)
        if not math.isclose(drawn, group.width, rel_tol=1e-3):
            raise NoiseError(f"{group.name}: fingers add to w = {drawn * 1e6:.4g} um, "
                             f"the schematic has {group.width * 1e6:.4g} um")
    return placement


# NGSPICE NOISE VECTORS
def read_raw(text):
    """(name, values) of every vector in an ngspice ASCII raw file of real values, in file order."""
    lines = text.splitlines()
    header = {}
    position = 0
    while position < len(lines) and lines[position] != "Variables:":
        name, colon, value = lines[position].partition(":")
        if colon:
            header[name.strip()] = value.strip()
        position += 1
    if position == len(lines):
        raise NoiseError("raw file without a Variables: section")
    if header.get("Flags") != "real":
        raise NoiseError(f"raw file flags {header.get('Flags')!r}, expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"raw file header without its counts ({error})") from error
    if count < 1 or points < 1:
        raise NoiseError(f"raw file with {count} vectors and {points} points")

    names = []
    for index in range(count):
        position += 1
        fields = lines[position].split("\t") if position < len(lines) else []
        if len(fields) < 4 or fields[0] or fields[1] != str(index) or not fields[2]:
            raise NoiseError(f"raw file variable {index} is garbled: {fields}")
        names.append(fields[2])
    position += 1
    if position >= len(lines) or lines[position] != "Values:":
        raise NoiseError("raw file without a Values: section after its variables")

    numbers = []
    for line in lines[position + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(numbers) // count):
                raise NoiseError(f"raw file point line is garbled: {line!r}")
            fields = fields[1:]
        if len(fields) != 1:
            raise NoiseError(f"raw file value line is garbled: {line!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError as error:
            raise NoiseError(f"raw file value {fields[0]!r} is not a number") from error
    if len(numbers) != count * points:
        raise NoiseError(f"raw file holds {len(numbers)} values, its header promises {count * points}")
    return [(name, numbers[index::count]) for index, name in enumerate(names)]


def device_densities(vectors):
    """Output noise density of each device from the onoise_ vectors of one frequency.

    ngspice writes a device's total as onoise_<device> and each of its sources as
    onoise_<device>_<source>, so a name that extends another name by _ is a source.
    """
    onoise = {}
    for name, value in vectors:
        if name.startswith("onoise_") and name != "onoise_spectrum":
            onoise.setdefault(name[len("onoise_"):], []).append(value)
    totals = {}
    for name, values in onoise.items():
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in onoise for index in cuts):
            continue
        if len(values) != 1:
            raise NoiseError(f"ngspice lists device {name} {len(values)} times")
        totals[name] = values[0]
    if not totals:
        raise NoiseError("no device noise vectors")
    return totals


def instance_of(name, paths):
    """Longest instance path in paths that holds ngspice's device name, or None.

    A device inside a subcircuit is named <letter>.<instance path>.<element>, a
    top-level one by its own name.
    """
    rest = name.split(".", 1)[1] if "." in name else name
    parts = rest.split(".")
    for count in range(len(parts), 0, -1):
        candidate = ".".join(parts[:count])
        if candidate in paths:
            return candidate
    return None


# RANKING
def contributions(densities, placement, total, parasitic_in=(), tolerance=1e-3):
    """Contributions of each group, largest first, and the unplaced parasitics.

    placement maps an ngspice instance path to its (name, role). A device that no
    path holds fails, unless it is a plain element directly inside one of the
    instance paths parasitic_in, a path or a tuple of them (extracted subcircuits,
    whose own R and C elements are extraction products).
    The squares of every device's density must add up to the total's square.
    """
    if not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise NoiseError(f"total density {total!r} is not a positive number")
    extracted = (parasitic_in,) if isinstance(parasitic_in, str) else tuple(parasitic_in)
    power = {}
    roles = {}
    unplaced = {}
    for name, density in densities.items():
        if not isinstance(density, (int, float)) or not math.isfinite(density) or density < 0:
            raise NoiseError(f"{name}: density {density!r} is not a real number at or above 0")
        owner = instance_of(name, placement)
        if owner is None:
            rest = name.split(".", 1)[1] if "." in name else name
            parent, _, element = rest.rpartition(".")
            if parent in extracted and element[:1] in ("r", "c"):
                unplaced[name] = density
                continue
            raise NoiseError(f"ngspice lists {name}, which no schematic device holds")
        label, role = placement[owner]
        power[label] = power.get(label, 0.0) + density ** 2
        roles[label] = role

    summed = sum(power.values()) + sum(value ** 2 for value in unplaced.values())
    if not math.isclose(summed, total ** 2, rel_tol=tolerance):
        raise NoiseError(f"the devices add to {math.sqrt(summed) * 1e9:.4g} nV/rtHz, "
                         f"the total is {total * 1e9:.4g} nV/rtHz")
    ranked = [Contribution(label, roles[label], math.sqrt(value), value / total ** 2)
              for label, value in power.items()]
    ranked.sort(key=lambda item: (-item.density, item.name))
    parasitics = [Contribution(name, "unplaced parasitic", value, value ** 2 / total ** 2)
                  for name, value in sorted(unplaced.items())]
    return ranked, parasitics


def largest(ranked, count=3):
    if len(ranked) < count:
        raise NoiseError(f"{len(ranked)} contributors, {count} needed")
    return ranked[:count]
