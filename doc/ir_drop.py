"""IR drop and current density of the pass array's wiring, from the drawn GDS and the kit's metal figures.

The extraction is capacitance only, so no simulation sees these resistances. This script solves
the resistive network of the Metal2 bars, the Metal3 end buses and the Metal4 rails with every
finger drawing an equal share of the load, and prints the drops, the current densities against
the kit's limits and the sense-ratio error that the source drops cause.
"""
import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from geometry import GATPOLY, METAL2, METAL3, METAL4, METAL5, VIA2, VIA3, VIA4  # noqa: E402
from pass_array import ROW  # noqa: E402

# KIT FIGURES
# Metal2 to Metal5 sheet resistance at its maximum (103 mOhm/sq at 25 C) raised by its
# temperature coefficient (3500 ppm/K) to 85 C; the current-density limits hold for 11 years at 105 C.
SHEET_25C = 0.103
SHEET_TC = 3500e-6
HOT = 85.0
SHEET = SHEET_25C * (1 + SHEET_TC * (HOT - 25.0))
LIMIT_MA_PER_UM = {"Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}
VIA_LIMIT_MA = 0.4
VIA_RESISTANCE = 20.0          # the kit's maximum for one Via2, Via3 or Via4

LOAD = 5e-3
SENSE_SHARE = 2 / 100          # two sense fingers beside 100 pass fingers
GM_OVER_ID = 5.1               # pass finger at 5 mA, tt tables


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def count_cuts(cell, layer, box):
    x0, y0, x1, y1 = box
    return sum(1 for c in boxes(cell, layer)
               if c[0] >= x0 - 1e-3 and c[2] <= x1 + 1e-3 and c[1] >= y0 - 1e-3 and c[3] <= y1 + 1e-3)


class Network:
    """Nodes by name, resistors between them, current sinks; solved against one fixed node."""

    def __init__(self):
        self.index = {}
        self.resistors = []
        self.sinks = {}

    def node(self, name):
        return self.index.setdefault(name, len(self.index))

    def resistor(self, a, b, ohms, what):
        self.resistors.append((self.node(a), self.node(b), ohms, what))

    def sink(self, name, amps):
        self.sinks[self.node(name)] = self.sinks.get(self.node(name), 0.0) + amps

    def solve(self, ground):
        size = len(self.index)
        matrix = np.zeros((size, size))
        rhs = np.zeros(size)
        for a, b, ohms, _ in self.resistors:
            g = 1.0 / ohms
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        for node, amps in self.sinks.items():
            rhs[node] -= amps
        fixed = self.index[ground]
        matrix[fixed, :] = 0.0
        matrix[fixed, fixed] = 1.0
        rhs[fixed] = 0.0
        return np.linalg.solve(matrix, rhs)

    def currents(self, voltage):
        return [(what, abs(voltage[a] - voltage[b]) / ohms) for a, b, ohms, what in self.resistors]


def pass_geometry(gds):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    missing = {"ldo_pass", "ldo_core"} - set(cells)
    if missing:
        raise SystemExit(f"ir_drop: {gds} has no cell {sorted(missing)}")
    pass_cell, core = cells["ldo_pass"], cells["ldo_core"]
    placed = [ref for ref in core.references if ref.cell.name == "ldo_pass"]
    if len(placed) != 1:
        raise SystemExit("ir_drop: ldo_core must place ldo_pass exactly once")

    bars = sorted(b for b in boxes(pass_cell, METAL2) if b[2] - b[0] > 40 and abs((b[3] - b[1]) - 1.4) < 1e-6)
    buses = sorted(b for b in boxes(pass_cell, METAL3) if b[3] - b[1] > 20)
    rails = sorted(b for b in boxes(pass_cell, METAL4) if b[2] - b[0] > 40)
    fingers = sorted(b for b in boxes(pass_cell, GATPOLY) if abs((b[3] - b[1]) - 10.0) < 0.5)
    if len(bars) != 8 or len(buses) != 4 or len(rails) != 2:
        raise SystemExit(f"ir_drop: found {len(bars)} bars, {len(buses)} buses and {len(rails)} rails,"
                         " expected 8, 4 and 2")
    per_row = sum(count for _, count in ROW)
    if len(fingers) != 2 * per_row:
        raise SystemExit(f"ir_drop: found {len(fingers)} gate fingers, expected {2 * per_row}")
    return pass_cell, core, placed[0].origin, bars, buses, rails, fingers


def kinds_of_row():
    kinds = []
    for kind, count in ROW:
        kinds += [kind] * count
    return kinds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/ldo_core.gds"))
    arguments = parser.parse_args()
    pass_cell, core, origin, bars, buses, rails, fingers = pass_geometry(arguments.gds)

    # NETS OF THE DRAWN WIRES
    # Bars alternate VIN, VOUT from each outer edge; the outer Metal3 bus at each end is VIN;
    # the Metal4 rail at the top is VIN and the one at the bottom VOUT.
    middle = (min(b[1] for b in bars) + max(b[3] for b in bars)) / 2
    lower = [b for b in bars if b[3] < middle]
    upper = [b for b in bars if b[1] > middle]
    bar_net = {}
    for row in (lower, sorted(upper, key=lambda b: -b[1])):
        for position, bar in enumerate(sorted(row, key=lambda b: abs(b[1] - middle), reverse=True)):
            bar_net[bar] = "VIN" if position % 2 == 0 else "VOUT"
    bus_net = {buses[0]: "VIN", buses[1]: "VOUT", buses[2]: "VOUT", buses[3]: "VIN"}
    rail_net = {rails[0]: "VOUT", rails[1]: "VIN"}

    # FINGERS
    kinds = kinds_of_row()
    lower_fingers = [f for f in fingers if f[3] < middle]
    upper_fingers = sorted((f for f in fingers if f[1] > middle), key=lambda f: -f[0])
    finger_current = LOAD * (1 + SENSE_SHARE) / (2 * (len(kinds) - kinds.count("dummy")))
    sites = []
    for row_name, row_fingers in (("lower", sorted(lower_fingers)), ("upper", upper_fingers)):
        for finger, kind in zip(row_fingers, kinds):
            if kind != "dummy":
                sites.append((row_name, (finger[0] + finger[2]) / 2, kind))

    results = {}
    for net, join in (("VIN", "the strap"), ("VOUT", "the left end"), ("VOUT", "both ends")):
        network = Network()
        net_bars = [b for b in bars if bar_net[b] == net]
        net_buses = sorted((b for b in buses if bus_net[b] == net), key=lambda b: b[0])
        rail = [r for r in rails if rail_net[r] == net][0]
        rail_y = (rail[1] + rail[3]) / 2

        # BARS, SPLIT AT EVERY FINGER
        for number, bar in enumerate(net_bars):
            row = "lower" if bar[3] < middle else "upper"
            width = bar[3] - bar[1]
            xs = sorted({x for r, x, _ in sites if r == row})
            points = [(net_buses[0][0] + net_buses[0][2]) / 2] + xs + [(net_buses[1][0] + net_buses[1][2]) / 2]
            names = [f"bus0_{number}"] + [f"bar{number}_{x:.3f}" for x in xs] + [f"bus1_{number}"]
            for k in range(len(points) - 1):
                network.resistor(names[k], names[k + 1], SHEET * (points[k + 1] - points[k]) / width, "Metal2 bar")
            for end, bus in enumerate(net_buses):
                cuts = count_cuts(pass_cell, VIA2, (bus[0], bar[1], bus[2], bar[3]))
                if cuts == 0:
                    raise SystemExit(f"ir_drop: no Via2 between a {net} bar and its bus")
                network.resistor(f"bus{end}_{number}", f"bus{end}_at_{bar[1]:.2f}", VIA_RESISTANCE / cuts,
                                 f"Via2 {cuts} cuts")
            for row_name, x, kind in sites:
                if row_name == row and (net == "VIN" or kind == "pass"):
                    share = finger_current / 2
                    network.sink(f"bar{number}_{x:.3f}", share if net == "VIN" else -share)

        # END BUSES, SPLIT AT EVERY BAR
        for end, bus in enumerate(net_buses):
            width = bus[2] - bus[0]
            stops = sorted({(b[1] + b[3]) / 2: b[1] for b in net_bars}.items())
            points = [y for y, _ in stops] + [rail_y]
            names = [f"bus{end}_at_{low:.2f}" for _, low in stops] + [f"bus{end}_top"]
            for k in range(len(points) - 1):
                network.resistor(names[k], names[k + 1], SHEET * abs(points[k + 1] - points[k]) / width,
                                 "Metal3 bus")
            cuts = count_cuts(pass_cell, VIA3, (bus[0], rail[1], bus[2], rail[3]))
            if cuts == 0:
                raise SystemExit(f"ir_drop: no Via3 between a {net} bus and its rail")
            network.resistor(f"bus{end}_top", f"rail_{end}", VIA_RESISTANCE / cuts, f"Via3 {cuts} cuts")

        # RAIL TO THE PORT
        # VIN enters from the Metal5 strap at the rail's left end, through a Metal4 stub and Via4;
        # VOUT is taken at the left end of its rail, the worst place a chip can join it.
        rail_width = rail[3] - rail[1]
        centres = [(b[0] + b[2]) / 2 for b in net_buses]
        network.resistor("rail_0", "rail_1", SHEET * (centres[1] - centres[0]) / rail_width, "Metal4 rail")
        if net == "VIN":
            # The Metal4 stub takes Via4 at the strap, the Metal5 bar takes it at the first bus.
            low, high = origin[1] + rail[1], origin[1] + rail[3]

            def level(layer):
                found = [b for b in boxes(core, layer) if abs(b[1] - low) < 1e-3 and abs(b[3] - high) < 1e-3
                         and b[0] < origin[0] + rail[0] and b[2] - b[0] > 3.5]
                if not found:
                    raise SystemExit(f"ir_drop: no wire on layer {layer} from the VIN strap to the pass array")
                return min(found, key=lambda b: b[0])

            stub, bar = level(METAL4), level(METAL5)
            strap_centre = stub[0] + 1.5
            at_strap = count_cuts(core, VIA4, (stub[0], low, stub[0] + 3.0, high))
            at_bus = count_cuts(core, VIA4, (origin[0] + net_buses[0][0], low, origin[0] + net_buses[0][2], high))
            if at_strap == 0 or at_bus == 0:
                raise SystemExit("ir_drop: a VIN path to the pass array has no Via4")
            length = origin[0] + centres[0] - strap_centre
            network.resistor("port", "strap_via", VIA_RESISTANCE / at_strap, f"Via4 {at_strap} cuts")
            network.resistor("strap_via", "rail_0", SHEET * length / rail_width, "Metal4 stub")
            network.resistor("port", "bus_via", SHEET * length / (bar[3] - bar[1]), "Metal5 bar")
            network.resistor("bus_via", "rail_0", VIA_RESISTANCE / at_bus, f"Via4 {at_bus} cuts")
        else:
            # A chip may join the VOUT rail at one end or at both.
            network.resistor("port", "rail_0", SHEET * (centres[0] - rail[0]) / rail_width, "Metal4 rail end")
            if join == "both ends":
                network.resistor("port", "rail_1", SHEET * (rail[2] - centres[1]) / rail_width, "Metal4 rail end")

        voltage = network.solve("port")
        results[(net, join)] = (network, voltage)

        drops = np.abs(voltage)
        print(f"{net}, joined at {join}: worst drop from the port to a finger {drops.max() * 1e3:.2f} mV")
        widths = {"Metal2 bar": 1.4, "Metal3 bus": buses[0][2] - buses[0][0], "Metal4 rail": rail_width,
                  "Metal4 rail end": rail_width, "Metal4 stub": rail_width, "Metal5 bar": rail_width}
        worst = {}
        for what, amps in network.currents(voltage):
            worst[what] = max(worst.get(what, 0.0), amps)
        for what, amps in sorted(worst.items()):
            if what.startswith("Metal"):
                layer = what.split(" ")[0]
                density = amps * 1e3 / widths[what]
                print(f"  {what}: {amps * 1e3:.2f} mA, {density:.2f} mA/um against {LIMIT_MA_PER_UM[layer]} mA/um")
            else:
                cuts = int(what.split(" ")[-2])
                print(f"  {what}: {amps * 1e3:.2f} mA, {amps * 1e3 / cuts:.3f} mA a cut against {VIA_LIMIT_MA} mA")

    # SENSE RATIO
    # A finger's VSG falls by the drop at its source; the sense pair against the mean pass finger.
    network, voltage = results[("VIN", "the strap")]

    def source_drop(row, x):
        values = [voltage[network.index[name]] for name in network.index
                  if name.startswith("bar") and name.endswith(f"_{x:.3f}")]
        return -float(np.mean(values))

    pass_drops = [source_drop(r, x) for r, x, kind in sites if kind == "pass"]
    sense_drops = [source_drop(r, x) for r, x, kind in sites if kind == "sense"]
    error = GM_OVER_ID * (np.mean(pass_drops) - np.mean(sense_drops)) * 100
    print(f"source drop: pass fingers {min(pass_drops) * 1e3:.2f} to {max(pass_drops) * 1e3:.2f} mV, "
          f"sense fingers {', '.join(f'{d * 1e3:.2f}' for d in sense_drops)} mV")
    print(f"sense ratio error at 5 mA: {error:+.3f} %")
    print(f"sheet resistance used: {SHEET * 1e3:.1f} mOhm/sq (maximum at 25 C, raised to {HOT:g} C)")


if __name__ == "__main__":
    main()
