"""Layers, rules and drawing primitives for the SG13G2 layout, on gdstk."""
import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2),
       TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25)}

# RULES
# Minimum widths and spaces in um, from the kit's layout rules.
CONT_SIZE = 0.16
CONT_SPACE = 0.20          # Cnt.b1, safe for any array size
CONT_ACTIV_ENCLOSURE = 0.07
CONT_POLY_ENCLOSURE = 0.07
M1_ENDCAP = 0.05
VIA_SIZE = 0.19
VIA_SPACE = 0.29           # V1.b1 and Vn.b1, safe for any array size
VIA_ENDCAP = 0.05
NWELL_OVER_NTAP = 0.62     # NW.e1
PSD_OVER_PACTIV = 0.18
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def fit(lower, upper, size, space, margin):
    """Centres of as many cuts of the given size as fit in [lower + margin, upper - margin]."""
    span = upper - lower - 2 * margin
    if span < size - 1e-6:
        raise ValueError(f"no room for a {size} um cut in {lower}..{upper} with margin {margin}")
    count = int((span - size) / (size + space) + 1e-6) + 1
    used = count * size + (count - 1) * space
    start = lower + (upper - lower - used) / 2 + size / 2
    return [snap(start + i * (size + space)) for i in range(count)]


def cut_array(cell, layer, box, size, space, margin_x, margin_y):
    x0, y0, x1, y1 = box
    for x in fit(x0, x1, size, space, margin_x):
        for y in fit(y0, y1, size, space, margin_y):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def merged_spans(spans):
    """Overlapping or touching [y0, y1] spans joined, in order."""
    merged = []
    for y0, y1 in sorted(spans):
        if merged and y0 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], y1)
        else:
            merged.append([y0, y1])
    return merged


# VIAS
def via_stack(cell, box, lower, upper):
    """Via cuts filling box between two metals, with both metals drawn over box.

    The box must be at least 0.29 um on each side so that every via keeps its
    endcap enclosure of 0.05 um in both directions.
    """
    x0, y0, x1, y1 = box
    if x1 - x0 < VIA_SIZE + 2 * VIA_ENDCAP - 1e-6 or y1 - y0 < VIA_SIZE + 2 * VIA_ENDCAP - 1e-6:
        raise ValueError(f"via box {box} is too small")
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        rect(cell, METALS[level], *box)
    for level in range(first, last):
        cut_array(cell, VIAS[level], box, VIA_SIZE, VIA_SPACE, VIA_ENDCAP, VIA_ENDCAP)


def cuts(cell, box, lower, upper, margin_x=VIA_ENDCAP, margin_y=VIA_ENDCAP):
    """Via cuts only, between two metals that the caller draws; margins are the enclosures."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut_array(cell, VIAS[level], box, VIA_SIZE, VIA_SPACE, margin_x, margin_y)


# CONTACTS
def poly_contact(cell, box):
    """GatPoly pad with contacts and Metal1 over it; box is the poly pad."""
    rect(cell, GATPOLY, *box)
    x0, y0, x1, y1 = box
    cut_array(cell, CONT, box, CONT_SIZE, CONT_SPACE, CONT_POLY_ENCLOSURE, CONT_POLY_ENCLOSURE)
    rect(cell, METAL1, x0 + CONT_POLY_ENCLOSURE - M1_ENDCAP, y0 + CONT_POLY_ENCLOSURE - M1_ENDCAP,
         x1 - CONT_POLY_ENCLOSURE + M1_ENDCAP, y1 - CONT_POLY_ENCLOSURE + M1_ENDCAP)


def ptap(cell, box):
    """Substrate tie: p+ Activ with a contact row and Metal1."""
    rect(cell, ACTIV, *box)
    x0, y0, x1, y1 = box
    rect(cell, PSD, x0 - PSD_OVER_PACTIV, y0 - PSD_OVER_PACTIV, x1 + PSD_OVER_PACTIV, y1 + PSD_OVER_PACTIV)
    cut_array(cell, CONT, box, CONT_SIZE, CONT_SPACE, CONT_ACTIV_ENCLOSURE, CONT_ACTIV_ENCLOSURE)
    rect(cell, METAL1, *box)


def ntap(cell, box, well=True):
    """NWell tie: n+ Activ with a contact row and Metal1, and its NWell enclosure."""
    rect(cell, ACTIV, *box)
    x0, y0, x1, y1 = box
    cut_array(cell, CONT, box, CONT_SIZE, CONT_SPACE, CONT_ACTIV_ENCLOSURE, CONT_ACTIV_ENCLOSURE)
    rect(cell, METAL1, *box)
    if well:
        rect(cell, NWELL, x0 - NWELL_OVER_NTAP, y0 - NWELL_OVER_NTAP, x1 + NWELL_OVER_NTAP, y1 + NWELL_OVER_NTAP)


def guard_ring(cell, outer, width):
    """Substrate tie ring inside the outer box, as four ptap strips."""
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for box in sides:
        ptap(cell, box)


def pin(cell, name, layer, box):
    """A port: metal, its pin shape and its text, all in the top cell."""
    rect(cell, layer, *box)
    rect(cell, PIN[layer], *box)
    x0, y0, x1, y1 = box
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def ports(cell):
    """Ports of a drawn block: name -> (metal, box), from its pin shapes and their texts."""
    found = {}
    pins = {value: key for key, value in PIN.items()}
    texts = {value: key for key, value in TEXT.items()}
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) in pins]
    for label in cell.labels:
        metal = texts.get((label.layer, label.texttype))
        if metal is None:
            continue
        x, y = label.origin
        for shape in shapes:
            if pins[(shape.layer, shape.datatype)] == metal and shape.contain(label.origin):
                (x0, y0), (x1, y1) = shape.bounding_box()
                found.setdefault(label.text, []).append((metal, (snap(x0), snap(y0), snap(x1), snap(y1))))
                break
        else:
            raise ValueError(f"{cell.name}: label {label.text} at ({x}, {y}) has no pin shape under it")
    return found


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


# KIT DEVICES
class Mos:
    """A kit MOS PCell with the places of its fingers, read from its shapes."""

    def __init__(self, cell):
        self.cell = cell
        polygons = cell.get_polygons(depth=None)

        def boxes(layer):
            found = []
            for polygon in polygons:
                if (polygon.layer, polygon.datatype) == layer:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
            return sorted(found)

        self.strips = boxes(METAL1)      # source and drain Metal1, left to right
        self.gates = boxes(GATPOLY)      # gate fingers, left to right
        active = boxes(ACTIV)
        self.activ = (min(b[0] for b in active), min(b[1] for b in active),
                      max(b[2] for b in active), max(b[3] for b in active))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = (snap(x0), snap(y0), snap(x1), snap(y1))


class Kit:
    """The kit PCells a layout needs, made by KLayout into one GDS and read back."""

    def __init__(self, entries, stem="pcells"):
        self.entries = entries
        spec = BUILD / f"{stem}.json"
        out = BUILD / f"{stem}.gds"
        BUILD.mkdir(parents=True, exist_ok=True)
        spec.write_text(json.dumps(entries, indent=1, sort_keys=True))
        environment = dict(os.environ)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
        environment["KLAYOUT_PATH"] = str(kit)
        subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={out}",
                        "-r", str(Path(__file__).with_name("pcells.py"))],
                       check=True, env=environment)
        library = gdstk.read_gds(str(out))
        self.cells = {cell.name: cell for cell in library.cells}
        missing = set(entries) - set(self.cells)
        if missing:
            raise RuntimeError(f"pcells missing from {out}: {sorted(missing)}")

    def __getitem__(self, name):
        return self.cells[name]

    def mos(self, name):
        return Mos(self.cells[name])


class Placed:
    """A MOS PCell placed with its Activ's lower left corner at (x, y); mirror flips it about x."""

    def __init__(self, cell, device, x, y, mirror=False):
        a0, a1, a2, a3 = device.activ
        if mirror:
            place(cell, device.cell, x - a0, y + a3, x_reflection=True)

            def move(box):
                return (snap(box[0] - a0 + x), snap(y + a3 - box[3]), snap(box[2] - a0 + x), snap(y + a3 - box[1]))
        else:
            place(cell, device.cell, x - a0, y - a1)

            def move(box):
                return (snap(box[0] - a0 + x), snap(box[1] - a1 + y), snap(box[2] - a0 + x), snap(box[3] - a1 + y))
        self.strips = [move(box) for box in device.strips]
        self.gates = [move(box) for box in device.gates]
        self.activ = move(device.activ)

    def x(self, index):
        strip = self.strips[index]
        return snap((strip[0] + strip[2]) / 2)


def strip_via(cell, strip, y0, y1):
    """Metal1 pad on a source/drain strip with Via1 to the Metal2 bar over [y0, y1]."""
    x = snap((strip[0] + strip[2]) / 2)
    box = (x - 0.145, y0, x + 0.145, y1)
    rect(cell, METAL1, *box)
    cuts(cell, box, METAL1, METAL2)


def mos_name(kind, w, l, ng):
    return f"{kind}mos_w{w:g}_l{l:g}_ng{ng}"


def mos_entry(kind, w, l, ng):
    """PCell entry for an sg13_hv MOS: w is the total width in um."""
    pcell = {"p": "pmosHV", "n": "nmosHV"}[kind]
    return [pcell, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}]


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))


def write(top, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
