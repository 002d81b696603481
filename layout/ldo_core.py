"""Draws ldo_core and its blocks into build/gds with gdstk."""
import argparse
import importlib
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from geometry import (BUILD, METAL1, METAL2, METAL3, METAL4, METAL5, Kit, moved, pin, place,  # noqa: E402
                      merged_spans, ports, rect, via_stack, write)

BLOCKS = {"ldo_pass": "pass_array", "ldo_error_amp": "error_amp", "ldo_buffer": "buffer",
          "ldo_bias": "bias"}

WIRE = 0.4                 # signal wires between the blocks
STRAP = 3.0                # Metal5 supply straps in the channel


def collect(entry_sets):
    entries = {}
    for found in entry_sets:
        for name, entry in found.items():
            if name in entries and entries[name] != entry:
                raise SystemExit(f"ldo_core: PCell {name} is asked for with two sets of parameters")
            entries[name] = entry
    return entries


class Block:
    """A drawn block placed in the core, with its ports in core coordinates."""

    def __init__(self, core, cell, x, y):
        place(core, cell, x, y)
        self.cell = cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = (x0 + x, y0 + y, x1 + x, y1 + y)
        self.ports = {name: [(metal, moved(box, x, y)) for metal, box in found]
                      for name, found in ports(cell).items()}

    def port(self, name):
        found = self.ports.get(name)
        if not found or len(found) != 1:
            raise SystemExit(f"ldo_core: {self.cell.name} has {len(found or [])} ports named {name}")
        return found[0][1]


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def hline(cell, layer, x0, x1, y, width=WIRE):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=WIRE):
    rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via(cell, x, y, lower, upper, width=WIRE):
    via_stack(cell, (x - width / 2, y - 0.25, x + width / 2, y + 0.25), lower, upper)


def assemble(cells):
    core = gdstk.Cell("ldo_core")

    # FLOORPLAN
    # The amplifier on the left; on the right the pass array, the buffer over it and the
    # bias over that. The buffer's height is set so that N1 crosses the channel straight.
    channel = (122.0, 136.0)
    pass_x = channel[1] + 9.0
    pass_y = 7.07
    amplifier_probe = ports(cells["ldo_error_amp"])["N1"][0][1]
    buffer_probe = ports(cells["ldo_buffer"])["N1"][0][1]
    pass_cell = Block(core, cells["ldo_pass"], pass_x, pass_y)
    buffer_y = pass_cell.box[3] + 1.0
    buffer = Block(core, cells["ldo_buffer"], channel[1], buffer_y)
    amplifier_y = buffer_y + centre(buffer_probe)[1] - centre(amplifier_probe)[1]
    amplifier = Block(core, cells["ldo_error_amp"], 0.0, amplifier_y)
    bias = Block(core, cells["ldo_bias"], channel[1] + 4.0, buffer.box[3] + 5.0)
    top = max(amplifier.box[3], bias.box[3]) + 8.0
    right = max(pass_cell.box[2], buffer.box[2], bias.box[2])

    join_channel(core, pass_cell, buffer, amplifier)

    # BIAS AND ENABLE LINES
    # ENB, ENA and VBN leave the bias downwards on Metal3, cross to their own Metal2 track in
    # the channel on Metal4, and climb to a band over the amplifier. VBPL runs from the
    # amplifier down its own track to the buffer. Tracks further left turn lower in the band,
    # so no two Metal2 runs cross. VBN and the lines for the second channel also run right to
    # the core's edge in the same gap, each at a height that no crossing line uses.
    gap = buffer.box[3]
    tracks = {"ENB": (123.0, top - 7.0, gap + 3.3), "ENA": (124.0, top - 6.0, gap + 2.6),
              "VBPL": (125.0, top - 5.0, None), "VBN": (126.0, top - 4.0, gap + 4.0)}
    buffer_ports = {"ENA": "ENA", "VBPL": "VBP"}
    for name, (x, band, branch) in tracks.items():
        if branch is not None:
            # The bias ports sit at a 0.55 um pitch, so their stubs and vias keep the ports' width.
            source = bias.port(name)
            sx, narrow = centre(source)[0], source[2] - source[0]
            vline(core, METAL3, sx, source[3], branch, width=narrow)
            via(core, sx, branch, METAL3, METAL4, width=narrow)
            hline(core, METAL4, x, right if name == "VBN" else sx, branch)
            via(core, x, branch, METAL2, METAL4)
        bottom = branch
        if name in buffer_ports:
            port = buffer.port(buffer_ports[name])
            bottom = centre(port)[1]
            hline(core, METAL2, x, centre(port)[0], bottom)
            via(core, centre(port)[0], bottom, METAL2, METAL3)
        vline(core, METAL2, x, bottom, band)
        target = amplifier.port(name)
        tx = centre(target)[0]
        hline(core, METAL2, x, tx, band)
        via(core, tx, band, METAL2, METAL3)
        vline(core, METAL3, tx, target[1], band)
    pin(core, "VBN", METAL4, (right - 1.0, gap + 4.0 - WIRE / 2, right, gap + 4.0 + WIRE / 2))

    # ENABLES
    for name, height in (("EN", 1.2), ("ENA2", 1.9), ("ENB2", 2.6), ("EN2", 3.3)):
        source = bias.port(name)
        sx, narrow = centre(source)[0], source[2] - source[0]
        y = gap + height
        vline(core, METAL3, sx, source[3], y, width=narrow)
        via(core, sx, y, METAL3, METAL4, width=narrow)
        hline(core, METAL4, sx, right, y)
        pin(core, name, METAL4, (right - 1.0, y - WIRE / 2, right, y + WIRE / 2))

    # AMPLIFIER INPUTS
    vref = amplifier.port("VREF")
    rect(core, METAL3, vref[0], vref[1], vref[2], top)
    pin(core, "VREF", METAL3, (vref[0], top - 0.8, vref[2], top))
    fb = amplifier.port("FB")
    rect(core, METAL3, fb[0], 0.0, fb[2], fb[3])
    pin(core, "FB", METAL3, (fb[0], 0.0, fb[2], 0.8))
    sense = amplifier.port("VSENSE")
    y = centre(sense)[1]
    hline(core, METAL3, sense[0], 123.5, y)
    vline(core, METAL3, 123.5, 0.2, y)
    pin(core, "VSENSE", METAL3, (123.3, 0.0, 123.7, 0.8))

    # SUPPLIES
    # Two Metal5 straps in the channel gather every block's Metal4 rails; the pass
    # array's substrate ring joins VSS through a stack on its left side.
    vss_strap = (127.0, 0.5, 127.0 + STRAP, top - 0.5)
    vin_strap = (131.0, 0.5, 131.0 + STRAP, top - 0.5)
    strap_supplies(core, vss_strap, vin_strap,
                   ((amplifier, "VSS"), (buffer, "VSS"), (bias, "VSS"), (amplifier, "VIN"), (buffer, "VIN"),
                    (bias, "VIN"), (pass_cell, "VIN")), pass_cell)
    pin(core, "VOUT", METAL4, pass_cell.port("VOUT"))
    return core


def join_channel(cell, pass_block, buffer_block, amplifier):
    """The channel's own wires: gate and sense drains up to the buffer, N1 across to it."""
    # GATE
    # Both the pass gate and the sense drains rise on Metal3 into the buffer's gate bar.
    gate_bar = buffer_block.port("GATE")
    for name in ("GATE", "ISNS"):
        box = pass_block.port(name)
        rect(cell, METAL3, box[0], box[1], box[2], gate_bar[1] + 1.0)

    # N1
    amplifier_n1, buffer_n1 = amplifier.port("N1"), buffer_block.port("N1")
    y = centre(amplifier_n1)[1]
    rect(cell, METAL3, amplifier_n1[0], y - WIRE / 2, buffer_n1[2], y + WIRE / 2)


def strap_supplies(cell, vss_strap, vin_strap, rails, pass_block):
    """The two Metal5 straps, each block's Metal4 rail run onto its strap, the pass array's VIN
    bar and substrate tie, and the VIN and VSS pins at the straps' tops.

    rails: (block, net) pairs, net "VSS" or "VIN".
    """
    rect(cell, METAL5, *vss_strap)
    rect(cell, METAL5, *vin_strap)
    straps = {"VSS": vss_strap, "VIN": vin_strap}
    landings = {}
    for block, net in rails:
        rail, strap = block.port(net), straps[net]
        x0, x1 = min(rail[0], strap[0]), max(rail[2], strap[2])
        rect(cell, METAL4, x0, rail[1], x1, rail[3])
        landings.setdefault(strap, []).append([rail[1], rail[3]])

    # Rails that meet on a strap share one Via4 array, so that two arrays never crowd each other.
    for strap, spans in landings.items():
        for y0, y1 in merged_spans(spans):
            via_stack(cell, (strap[0], y0, strap[2], y1), METAL4, METAL5)

    # The pass array's whole current would load its 2 um Metal4 stub past the kit's 2 mA/um,
    # so a Metal5 bar in parallel carries VIN from the strap to the array's first bus.
    pass_vin = pass_block.port("VIN")
    rect(cell, METAL5, vin_strap[2], pass_vin[1], pass_vin[0] + 3.0, pass_vin[3])
    via_stack(cell, (pass_vin[0], pass_vin[1], pass_vin[0] + 3.0, pass_vin[3]), METAL4, METAL5)
    ring_x = pass_block.box[0] + 0.3
    ring_y = pass_block.box[1] + 15.0
    via_stack(cell, (ring_x - 0.3, ring_y - 1.0, ring_x + 0.3, ring_y + 1.0), METAL1, METAL4)
    rect(cell, METAL4, vss_strap[0], ring_y - 1.0, ring_x + 0.3, ring_y + 1.0)
    via_stack(cell, (vss_strap[0], ring_y - 1.0, vss_strap[2], ring_y + 1.0), METAL4, METAL5)

    # PORTS
    pin(cell, "VSS", METAL5, (vss_strap[0], vss_strap[3] - 3.0, vss_strap[2], vss_strap[3]))
    pin(cell, "VIN", METAL5, (vin_strap[0], vin_strap[3] - 3.0, vin_strap[2], vin_strap[3]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="*", help="draw only these blocks (default: every block and the core)")
    arguments = parser.parse_args()
    names = arguments.blocks or list(BLOCKS)
    unknown = set(names) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"ldo_core: no block {sorted(unknown)}")
    modules = [importlib.import_module(BLOCKS[name]) for name in names]
    stem = "pcells" if not arguments.blocks else "pcells_" + "_".join(names)
    kit = Kit(collect(module.ENTRIES for module in modules), stem=stem)
    cells = {}
    for module in modules:
        cell = module.draw(kit)
        cells[cell.name] = cell
        write(cell, BUILD / f"{cell.name}.gds")
    if not arguments.blocks:
        write(assemble(cells), BUILD / "ldo_core.gds")


if __name__ == "__main__":
    main()
