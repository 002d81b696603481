"""Flat view of a SPICE netlist's kit devices, for probing them by the nets they join.

An extracted netlist renumbers every device and splits fingers, so a device of the
schematic is found by its model and terminal nets instead of its name. Nets are named
as the extractor names them: the instance path joined by '_' (xea/sb becomes xea_sb),
in lower case.
"""
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)
    defaults: dict = field(default_factory=dict)  # subcircuit parameters and their default values


@dataclass
class Device:
    path: str        # ngspice instance path below the top instance, e.g. xea.xmsb
    model: str
    nets: list       # terminal nets, flat names
    params: dict

    def probe(self, prefix, quantity):
        """ngspice name of a kit MOS quantity, whose model sits inside the device subcircuit."""
        return f"@n.{prefix}.{self.path}.n{self.model}[{quantity}]"


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt: {line!r}")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            defaults = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
            current = Subcircuit(words[1].lower(), ports, defaults=defaults)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    if not subcircuits:
        raise NetlistError("the netlist holds no subcircuit")
    return subcircuits


def _instance(line):
    words = line.split()
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(positional) < 2:
        raise NetlistError(f"instance without nets and model: {line!r}")
    return words[0].lower(), [n.lower() for n in positional[:-1]], positional[-1].lower(), params


def flatten(subcircuits, top, kit_models):
    """Every kit device below subcircuit top, with nets named as the extractor names them."""
    if top.lower() not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def resolve(value, scope, here):
        # A value in braces names a subcircuit parameter; no expression is evaluated.
        if value.startswith("{") and value.endswith("}"):
            name = value[1:-1].strip()
            if name not in scope:
                raise NetlistError(f"{here}: no parameter {name} for {value}")
            return scope[name]
        return value

    def walk(name, net_map, path, prefix, scope):
        for line in subcircuits[name].lines:
            if line[0].lower() != "x":
                continue
            instance, nets, model, params = _instance(line)
            local = [net_map.get(n, f"{prefix}{n}") for n in nets]
            here = f"{path}.{instance}" if path else instance
            params = {key: resolve(value, scope, here) for key, value in params.items()}
            if model in subcircuits:
                child = subcircuits[model]
                if len(child.ports) != len(local):
                    raise NetlistError(f"{here}: {len(local)} nets for {model}'s {len(child.ports)} ports")
                if unknown := sorted(set(params) - set(child.defaults)):
                    raise NetlistError(f"{here}: {model} has no parameter {', '.join(unknown)}")
                walk(model, dict(zip(child.ports, local)), here, f"{prefix}{instance}_",
                     child.defaults | params)
            elif model in kit_models:
                devices.append(Device(here, model, local, params))
            else:
                raise NetlistError(f"{here}: unknown subcircuit or model {model}")

    top_circuit = subcircuits[top.lower()]
    walk(top.lower(), {p: p for p in top_circuit.ports}, "", "", dict(top_circuit.defaults))
    return devices


def find(devices, model, gate, ends):
    """Devices of a model with this gate net and these two source/drain nets.

    PSP is symmetric and an extractor names source and drain either way round, so
    ends matches in any order.
    """
    found = []
    for device in devices:
        if device.model != model:
            continue
        drain, device_gate, source = device.nets[:3]
        if device_gate == gate and sorted((drain, source)) == sorted(ends):
            found.append(device)
    return found
