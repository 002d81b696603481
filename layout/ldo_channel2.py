"""Draws ldo_channel2 and its blocks into build/gds with the core's block scripts at the second channel's sizes."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import buffer  # noqa: E402
import error_amp  # noqa: E402
import pass_array  # noqa: E402
from geometry import (BUILD, METAL1, METAL2, METAL3, METAL4, METAL5, THICKGATEOX, Kit, Placed,  # noqa: E402
                      cuts, guard_ring, mos_entry, mos_name, pin, place, poly_contact, ports, rect, via_stack,
                      write)
from error_amp import cap_name, top_plate  # noqa: E402
from ldo_core import STRAP, WIRE, Block, centre, collect, hline, join_channel, strap_supplies, via, vline  # noqa: E402

CELL = "ldo_channel2"
AMPLIFIER = {"cc_side": 22, "cn1_side": 12}
BUFFER = {"up_width": 60, "up_fingers": 10}
PASS = {"fingers": 24, "sense": 5}
LOAD = ("n", 2, 2, 1)              # XMBL
OFF = ("n", 0.3, 2, 1)             # XMOFF
GROUP_GAP = 0.6            # Activ space between separate PCells
DECOUPLING = 52                    # XCVBN, plate side in um

RING = 0.6                 # substrate ring width
RING_SIDE = 0.7            # ring to Activ, sideways
RING_END = 0.9             # ring to Activ, past the gate ends and pads


def draw_load(cell, kit, x, y):
    """XMBL with its Activ's lower left corner at (x, y) and XMOFF left of it, in a substrate ring of their own.

    Returns the ring, XMBL's gate Metal2 landing, its drain's Metal4 landing, XMOFF's gate
    Metal3 landing and XMOFF's drain Metal4 landing.
    """
    device = Placed(cell, kit.mos(mos_name(*LOAD)), x, y)
    off = kit.mos(mos_name(*OFF))
    off = Placed(cell, off, x - GROUP_GAP - (off.activ[2] - off.activ[0]), y)
    ring = (off.activ[0] - RING_SIDE - RING, device.activ[1] - RING_END - RING,
            device.activ[2] + RING_SIDE + RING, device.activ[3] + RING_END + RING)
    guard_ring(cell, ring, RING)
    rect(cell, THICKGATEOX, ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)

    source, drain = device.strips
    rect(cell, METAL1, source[0], ring[1] + RING, source[2], source[3])

    gate = device.gates[0]
    pad = (gate[0], device.activ[3] + 0.18, gate[2], device.activ[3] + 0.62)
    poly_contact(cell, pad)
    gate_landing = (pad[0] + 0.06, pad[1] + 0.02, pad[0] + 0.46, pad[3] - 0.02)
    via_stack(cell, gate_landing, METAL1, METAL2)

    drain_x = device.x(1)
    drain_y = (device.activ[1] + device.activ[3]) / 2
    drain_landing = (drain_x - 0.15, drain_y - 0.25, drain_x + 0.15, drain_y + 0.25)
    via_stack(cell, drain_landing, METAL1, METAL4)

    # XMOFF: its source strip beside XMBL's, its drain up to Metal4, its gate pad on top for ENB.
    rect(cell, METAL1, off.strips[1][0], off.activ[1], source[2], off.activ[3])
    off_drain = (off.x(0) - 0.15, off.activ[1], off.x(0) + 0.15, off.activ[3])
    via_stack(cell, off_drain, METAL1, METAL4)
    for layer in (METAL2, METAL3):
        rect(cell, layer, off_drain[0], off_drain[1] - 0.15, off_drain[2], off_drain[3] + 0.15)
    gate = off.gates[0]
    pad = (gate[0], off.activ[3] + 0.18, gate[2], off.activ[3] + 0.62)
    poly_contact(cell, pad)
    off_gate = (gate[2] - 1.0, pad[1] + 0.02, gate[2] - 0.6, pad[3] - 0.02)
    via_stack(cell, off_gate, METAL1, METAL3)
    return ring, gate_landing, drain_landing, off_gate, off_drain


def draw_decoupling(cell, kit, x, y):
    """XCVBN with its plate's lower left corner at (x, y).

    The top plate leaves on TopMetal1 past the bottom plate's left rim to a Metal5 island,
    and the rim itself takes Via4 cuts for VSS. Returns the island's Metal4 landing.
    """
    place(cell, kit[cap_name(DECOUPLING)], x, y)
    island_y = y + 16.0
    top_plate(cell, (x - 3.7, island_y, x + 1.0, island_y + 1.64),
              (x - 3.7, island_y + 0.2, x - 1.2, island_y + 1.44), (x - 3.0, island_y + 0.82))
    landing = (x - 1.8, island_y + 0.52, x - 1.4, island_y + 1.12)
    via_stack(cell, landing, METAL4, METAL5)
    return landing


def assemble(cells, kit):
    top_cell = gdstk.Cell(CELL)

    # FLOORPLAN
    # As in ldo_core without the bias: the amplifier on the left, the pass array and the
    # buffer over it on the right, N1 straight across the channel. XMBL sits in its own ring
    # at the foot of the channel, under the VSS strap that ties it.
    amplifier_cell, buffer_cell, pass_cell = (cells[name] for name in ("error_amp", "buffer", "pass"))
    width = error_amp.block_width(AMPLIFIER["cc_side"])
    channel = (width, width + 14.0)
    pass_block = Block(top_cell, pass_cell, channel[1] + 9.0, 7.07)
    buffer_y = pass_block.box[3] + 1.0
    buffer_block = Block(top_cell, buffer_cell, channel[1], buffer_y)
    amplifier_y = centre(buffer_block.port("N1"))[1] - centre(ports(amplifier_cell)["N1"][0][1])[1]
    amplifier = Block(top_cell, amplifier_cell, 0.0, amplifier_y)
    vss_x, vin_x = channel[0] + 5.0, channel[0] + 9.0

    # XCVBN stands over the buffer, its top plate's island 0.6 um clear of the VIN strap.
    plate_x = vin_x + STRAP + 0.6 + 3.7
    plate_y = buffer_block.box[3] + 1.4
    top = max(amplifier.box[3] + 5.0, plate_y + DECOUPLING + 1.4)
    vss_strap = (vss_x, 0.5, vss_x + STRAP, top - 0.5)
    vin_strap = (vin_x, 0.5, vin_x + STRAP, top - 0.5)

    join_channel(top_cell, pass_block, buffer_block, amplifier)

    # MINIMUM LOAD
    ring, gate_landing, drain_landing, off_gate, off_drain = draw_load(top_cell, kit, vss_strap[0] + 1.3, 2.0)
    via_stack(top_cell, (vss_strap[0] + 0.2, ring[1], vss_strap[2] - 0.2, ring[1] + RING), METAL1, METAL5)
    vout = pass_block.port("VOUT")
    drain_y = centre(drain_landing)[1]
    rect(top_cell, METAL4, off_drain[0], drain_y - WIRE / 2, vout[0] + 1.0, drain_y + WIRE / 2)
    rect(top_cell, METAL4, off_drain[0], off_drain[1], off_drain[2], drain_y)

    # VBN DECOUPLING
    # The bottom plate's rim joins the VSS strap on Metal4 under the VIN strap, and the top
    # plate's island reaches the VBN track on Metal4 higher up.
    island = draw_decoupling(top_cell, kit, plate_x, plate_y)
    rim = (plate_x - 0.55, plate_y + 6.0, plate_x - 0.05, plate_y + 8.0)
    rect(top_cell, METAL4, vss_strap[0], rim[1], rim[2], rim[3])
    cuts(top_cell, rim, METAL4, METAL5)
    via_stack(top_cell, (vss_strap[0], rim[1], vss_strap[2], rim[3]), METAL4, METAL5)
    vbn_y = centre(island)[1]

    # BIAS, ENABLE AND REFERENCE LINES
    # VBN, ENA and VBPL climb their own Metal2 tracks in the channel to a band over the
    # amplifier, tracks further left turning lower, so no two Metal2 runs cross. VBN comes
    # down past XCVBN's island to XMBL's gate, ENA and VBPL to the buffer. VBN, ENA, ENB and
    # VREF rise from the amplifier on Metal3 to the top edge.
    band = amplifier.box[3] + 1.0
    tracks = {"VBN": (channel[0] + 1.0, band, centre(gate_landing)[1]),
              "ENA": (channel[0] + 2.0, band + 1.0, None), "VBPL": (channel[0] + 3.0, band + 2.0, None)}
    buffer_ports = {"ENA": "ENA", "VBPL": "VBP"}
    hline(top_cell, METAL4, tracks["VBN"][0], island[2], vbn_y)
    via(top_cell, tracks["VBN"][0], vbn_y, METAL2, METAL4)
    for name, (x, level, bottom) in tracks.items():
        if name in buffer_ports:
            port = buffer_block.port(buffer_ports[name])
            bottom = centre(port)[1]
            hline(top_cell, METAL2, x, centre(port)[0], bottom)
            via(top_cell, centre(port)[0], bottom, METAL2, METAL3)
        else:
            hline(top_cell, METAL2, x, centre(gate_landing)[0], bottom)
        vline(top_cell, METAL2, x, bottom, level)
        target = amplifier.port(name)
        tx = centre(target)[0]
        hline(top_cell, METAL2, x, tx, level)
        via(top_cell, tx, level, METAL2, METAL3)
        vline(top_cell, METAL3, tx, target[1], level)
    # ENB comes down to XMOFF's gate on a Metal2 track of its own right of the others,
    # turning to Metal3 below the buffer's port lines.
    enb_x, enb_turn = centre(off_gate)[0], buffer_block.port("VBP")[3] + 1.0
    port = amplifier.port("ENB")
    hline(top_cell, METAL2, centre(port)[0], enb_x, band + 3.0)
    via(top_cell, centre(port)[0], band + 3.0, METAL2, METAL3)
    vline(top_cell, METAL2, enb_x, enb_turn, band + 3.0)
    via(top_cell, enb_x, enb_turn, METAL2, METAL3)
    vline(top_cell, METAL3, enb_x, centre(off_gate)[1], enb_turn)

    for name in ("VBN", "ENA", "ENB", "VREF"):
        port = amplifier.port(name)
        rect(top_cell, METAL3, port[0], port[1], port[2], top)
        pin(top_cell, name, METAL3, (port[0], top - 0.8, port[2], top))

    # VSENSE2
    # The amplifier's FB and VSENSE ports are the one node here, joined under the amplifier.
    fb, sense = amplifier.port("FB"), amplifier.port("VSENSE")
    sense_x = channel[0] + 1.5
    join_y = 2.0
    y = centre(sense)[1]
    hline(top_cell, METAL3, sense[0], sense_x, y)
    vline(top_cell, METAL3, sense_x, join_y, y)
    hline(top_cell, METAL3, centre(fb)[0], sense_x, join_y)
    rect(top_cell, METAL3, fb[0], 0.0, fb[2], fb[3])
    pin(top_cell, "VSENSE2", METAL3, (fb[0], 0.0, fb[2], 0.8))

    # SUPPLIES
    # Two Metal5 straps in the channel gather every block's Metal4 rails, as in ldo_core.
    strap_supplies(top_cell, vss_strap, vin_strap,
                   ((amplifier, "VSS"), (buffer_block, "VSS"), (amplifier, "VIN"), (buffer_block, "VIN"),
                    (pass_block, "VIN")), pass_block)
    pin(top_cell, "VOUT2", METAL4, vout)
    return top_cell


def main():
    entries = collect([error_amp.entries(**AMPLIFIER), buffer.entries(**BUFFER), pass_array.entries(**PASS),
                       {mos_name(*LOAD): mos_entry(*LOAD), mos_name(*OFF): mos_entry(*OFF),
                        cap_name(DECOUPLING): ["cmim", {"w": f"{DECOUPLING:g}u", "l": f"{DECOUPLING:g}u"}]}])
    kit = Kit(entries, stem="pcells_channel2")
    cells = {"error_amp": error_amp.draw(kit, name=f"{CELL}_error_amp", **AMPLIFIER),
             "buffer": buffer.draw(kit, name=f"{CELL}_buffer", **BUFFER),
             "pass": pass_array.draw(kit, name=f"{CELL}_pass", **PASS)}
    for cell in cells.values():
        write(cell, BUILD / f"{cell.name}.gds")
    write(assemble(cells, kit), BUILD / f"{CELL}.gds")


if __name__ == "__main__":
    main()
