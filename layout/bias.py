"""ldo_bias: mirrors and stacks on the left, enable logic around a Metal3 bus on the right."""
import math

import gdstk

from buffer import extend
from geometry import (GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKGATEOX, Placed, cuts, guard_ring,
                      merged_spans, mos_entry, mos_name, ntap, pin, place, poly_contact, rect, strip_via, via_stack)

STACK = ("p", 0.3, 10, 1)          # XMRP1-8, XMSP1-8 and XMQP1-8
PMOS_MIRROR = ("p", 30, 2, 10)     # XMP1 and XMP2 in 3 um fingers, a dummy at each end
NMOS_UNIT = ("n", 4, 2, 1)         # XMN1 and the mirror's dummies
NMOS_PAIR = ("n", 8, 2, 2)         # half of XMN2
LOGIC = {
    "MAP_GP1": ("p", 2, 0.5, 2),   # both gates on enx, sharing the VIN strip
    "MHP_MOP": ("p", 2, 0.5, 2),   # both gates on ona, sharing the VIN strip
    "MBP": ("p", 1, 0.5, 1),
    "MCP": ("p", 1, 0.5, 1),
    "MGP2": ("p", 2, 0.5, 2),      # XMGP2 on the ona side, XMGK on the gn side, sharing the VIN strip
    "MDP": ("p", 1, 0.5, 1),
    "MRN": ("n", 0.5, 2, 1),
    "MAN": ("n", 0.5, 0.5, 1),
    "MBN": ("n", 0.5, 0.5, 1),
    "MSD": ("n", 0.5, 0.5, 1),
    "MQN": ("n", 0.5, 2, 1),
    "MCN": ("n", 0.5, 0.5, 1),
    "MDN": ("n", 0.5, 0.5, 1),
    "MON": ("n", 1, 0.5, 1),
    "MSS": ("n", 1, 2, 1),
    "MSI": ("n", 1, 1, 1),
    "MHN": ("n", 0.5, 0.5, 1),
    "MGN": ("n", 2, 0.5, 2),       # XMGN2 on the VSS side, XMGN1 on the ona side
}
# XRB: five segments of 15.99 um give the same effective length as one of 85 um in
# the kit's model, (b + 1) l + 1.27 um per bend.
RESISTOR = "rppd_w1_l15.99_b4"

ENTRIES = {mos_name(*d): mos_entry(*d) for d in (STACK, PMOS_MIRROR, NMOS_UNIT, NMOS_PAIR, *LOGIC.values())}
ENTRIES[RESISTOR] = ["rppd", {"w": "1u", "l": "15.99u", "b": "4"}]

EDGE = 0.3                 # ThickGateOx margin at the block edge
RING = 0.6
WELL = 0.62                # NWell enclosure and NWell space to ties inside ThickGateOx
TAP = 0.6
PAD_GAP = 0.85             # PMOS Activ to tie row where a gate pad sits between them (M1.e beside the pad)
GROUP_GAP = 0.6
STACK_PITCH = 0.55         # stacked devices share one poly sheet, Gat.b1 between their gates
SPLIT_PITCH = 0.84         # XMSP8 keeps its own gate
LOGIC_PITCH = 1.2          # Activ top to the next Activ bottom in a logic column
LINE = 0.3                 # Metal3 bus line width
LINE_PITCH = 0.55
RAIL = 2.0
PAD = 0.145

BUS = ["VBN", "VBP", "st", "onb", "ona", "gn", "ENB", "ENA", "enx", "EN", "enx2", "ENA2", "ENB2", "EN2"]
PORTS = ["VBN", "VBP", "ENB", "ENA", "EN", "ENA2", "ENB2", "EN2"]


def gate_pad(cell, x0, x1, edge, up=True):
    """Poly pad on the gate end over [x0, x1] with a Via1 landing for a Metal2 stub; returns the landing."""
    if up:
        poly_contact(cell, (x0, edge + 0.18, x1, edge + 0.8))
        landing = (x0 + 0.02, edge + 0.45, x1 - 0.02, edge + 0.78)
    else:
        poly_contact(cell, (x0, edge - 0.8, x1, edge - 0.18))
        landing = (x0 + 0.02, edge - 0.78, x1 - 0.02, edge - 0.45)
    via_stack(cell, landing, METAL1, METAL2)
    return landing


def layer_boxes(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(depth=None):
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return sorted(boxes, key=lambda box: box[1])


def strip_landing(cell, strip, y0, y1):
    strip_via(cell, strip, y0, y1)
    x = (strip[0] + strip[2]) / 2
    return (x - PAD, y0, x + PAD, y1)


def draw(kit):
    cell = gdstk.Cell("ldo_bias")

    # RING AND ROW HEIGHTS
    # The resistor PCell is turned a quarter and mirrored, so its x becomes y and its
    # segments lie along the ring's bottom side.
    resistor = kit[RESISTOR]
    resistor_height = max(box[2] for box in layer_boxes(resistor, GATPOLY))
    ring_y0 = EDGE
    resistor_y = ring_y0 + RING + 1.0
    nmos_y = resistor_y + resistor_height + 1.08
    ring_top = nmos_y + 4.0 + 0.85
    well_y0 = ring_top + RING + WELL
    low_tap_y = well_y0 + WELL
    stack_y = low_tap_y + TAP + PAD_GAP

    # NMOS MIRROR
    # XMN2 in two pairs of 4 um fingers either side of XMN1, a dummy at each end.
    x = EDGE + RING + 0.7
    row = []
    for name in ("dummy", "pair", "unit", "pair", "dummy"):
        spec = NMOS_PAIR if name == "pair" else NMOS_UNIT
        device = Placed(cell, kit.mos(mos_name(*spec)), x, nmos_y)
        row.append(device)
        x = device.activ[2] + GROUP_GAP
    left_dummy, pair_left, unit, pair_right, right_dummy = row
    nmos_top = nmos_y + 4.0
    spine = (right_dummy.activ[2] + 0.6, right_dummy.activ[2] + 1.0)

    for dummy in (left_dummy, right_dummy):
        gate = dummy.gates[0]
        poly_contact(cell, (gate[0], nmos_y - 0.62, gate[2], nmos_y - 0.18))
        rect(cell, METAL1, dummy.strips[0][0], nmos_y - 0.6, dummy.strips[1][2], nmos_y)
    rect(cell, METAL1, EDGE + RING, nmos_y - 0.6, left_dummy.strips[0][0], nmos_y)
    rect(cell, METAL1, right_dummy.strips[1][2], nmos_y - 0.6, spine[0], nmos_y)

    vbn_bar = (pair_left.gates[0][0], nmos_top + 0.18, pair_right.gates[-1][2], nmos_top + 0.62)
    poly_contact(cell, vbn_bar)
    extend(cell, unit.strips[1], vbn_bar[1] + 0.02)

    nr_bar = (nmos_y + 0.3, nmos_y + 1.1)
    vss_bar = (nmos_y + 1.6, nmos_y + 2.4)
    vbp_bar = (nmos_y + 2.9, nmos_y + 3.7)
    for pair in (pair_left, pair_right):
        for index in (0, 2):
            strip_via(cell, pair.strips[index], nr_bar[0] + 0.1, nr_bar[1] - 0.1)
        strip_via(cell, pair.strips[1], vbp_bar[0] + 0.1, vbp_bar[1] - 0.1)
    strip_via(cell, unit.strips[0], vss_bar[0] + 0.1, vss_bar[1] - 0.1)
    strip_via(cell, right_dummy.strips[0], vss_bar[0] + 0.1, vss_bar[1] - 0.1)
    rect(cell, METAL2, unit.strips[0][0] - 0.2, vss_bar[0], right_dummy.strips[0][2] + 0.2, vss_bar[1])

    # RESISTOR
    # VSS head at the lower left, nr head at the upper right below the nr bar.
    resistor_x = EDGE + RING + 1.2
    place(cell, resistor, resistor_x, resistor_y, rotation=math.pi / 2, x_reflection=True)
    vss_head, nr_head = [(resistor_x + box[1], resistor_y + box[0], resistor_x + box[3], resistor_y + box[2])
                         for box in layer_boxes(resistor, METAL1)]
    rect(cell, METAL1, EDGE, vss_head[1], vss_head[2], vss_head[3])
    via_stack(cell, (nr_head[0], nr_head[1] + 0.1, nr_head[2], nr_head[3] - 0.1), METAL1, METAL2)
    rect(cell, METAL2, nr_head[0], nr_head[1] + 0.1, nr_head[2], nr_bar[1])
    rect(cell, METAL2, pair_left.strips[0][0] - 0.2, nr_bar[0], nr_head[2], nr_bar[1])

    # STACKS
    # Eight devices one above the other on a shared poly sheet, drains joined alternately
    # at the ends: VIN enters at the lower right and the output leaves at the upper right.
    stack = kit.mos(mos_name(*STACK))
    columns = []
    x = EDGE + WELL
    for split in (False, True, False):
        devices = []
        y = stack_y
        for k in range(8):
            devices.append(Placed(cell, stack, x, y))
            y += SPLIT_PITCH if split and k == 6 else STACK_PITCH
        for k in range(7):
            side = 0 if k % 2 == 0 else 1
            lower, upper = devices[k].strips[side], devices[k + 1].strips[side]
            rect(cell, METAL1, lower[0], lower[1], upper[2], upper[3])
        extend(cell, devices[0].strips[1], low_tap_y + TAP)
        sheet_top = devices[6 if split else 7].gates[0][3]
        gate = devices[0].gates[0]
        rect(cell, GATPOLY, gate[0], gate[1], gate[2], sheet_top)
        pad = (gate[0] + 0.7, gate[1] - 0.44, gate[2] - 0.3, gate[1])
        poly_contact(cell, pad)
        centre = (gate[0] + gate[2]) / 2
        via_stack(cell, (centre - 0.3, pad[1] + 0.02, centre + 0.3, pad[3] - 0.02), METAL1, METAL2)
        rect(cell, METAL2, centre - 0.3, ring_top, centre + 0.3, pad[3] - 0.02)
        via_stack(cell, (centre - 0.3, ring_top, centre + 0.3, ring_top + RING), METAL1, METAL2)
        columns.append(devices)
        x = devices[0].activ[2] + GROUP_GAP
    receiver, startup, receiver2 = columns
    stack_top = startup[7].activ[3]

    # CHANNEL
    # onb onto XMSP8's own gate, then enx, st, enx2 and VBP on Metal2 tracks to the bus.
    switch_gate = startup[7].gates[0]
    onb_pad = (switch_gate[0] + 3.6, stack_top + 0.18, switch_gate[0] + 5.6, stack_top + 0.62)
    poly_contact(cell, onb_pad)
    tracks = {"onb": (onb_pad[0] + 0.02, stack_top + 0.2, onb_pad[2] - 0.02, stack_top + 0.6)}
    via_stack(cell, tracks["onb"], METAL1, METAL2)
    for net, devices, y0 in (("enx", receiver, 0.85), ("st", startup, 1.4), ("enx2", receiver2, 1.95)):
        output = devices[7].strips[1]
        extend(cell, output, stack_top + y0 + 0.3)
        tracks[net] = strip_landing(cell, output, stack_top + y0, stack_top + y0 + 0.3)

    # The PMOS logic column right of the bus sets the mirror's height: a pair on the lower
    # tie row, four single devices, and a pair under the upper tie row whose pad, below it,
    # keeps 0.4 um from the last single's pad.
    singles_y = [stack_y + 2.2 + 2.2 * k for k in range(4)]
    mirror_y = max(stack_top + 2.6, singles_y[-1] + 1.0)

    # PMOS MIRROR
    # Fingers d A A B B B B A A d, A = XMP1 (VBP), B = XMP2 (VBN); sources and dummies on VIN.
    mirror = Placed(cell, kit.mos(mos_name(*PMOS_MIRROR)), EDGE + WELL, mirror_y)
    mirror_top = mirror_y + 3.0
    high_tap_y = mirror_top + PAD_GAP
    for index in (0, 9):
        gate = mirror.gates[index]
        poly_contact(cell, (gate[0], mirror_top + 0.18, gate[2], mirror_top + 0.62))
    for first in (0, 9):
        rect(cell, METAL1, mirror.strips[first][0], mirror_top, mirror.strips[first + 1][2], high_tap_y)
    for index in (3, 5, 7):
        extend(cell, mirror.strips[index], high_tap_y)
    vbp_gate = (mirror.gates[1][0], mirror_y - 0.62, mirror.gates[8][2], mirror_y - 0.18)
    poly_contact(cell, vbp_gate)
    for index in (2, 8):
        extend(cell, mirror.strips[index], vbp_gate[3] - 0.02)
    vbn_track = (mirror_y + 0.8, mirror_y + 2.2)
    for index in (4, 6):
        strip_via(cell, mirror.strips[index], vbn_track[0] + 0.1, vbn_track[1] - 0.1)
    tracks["VBP"] = (vbp_gate[2] - 0.42, vbp_gate[1] + 0.02, vbp_gate[2] - 0.02, vbp_gate[3] - 0.02)
    via_stack(cell, tracks["VBP"], METAL1, METAL2)
    tracks["VBN"] = (mirror.strips[4][0] - 0.2, vbn_track[0], mirror.strips[6][2] + 0.2, vbn_track[1])

    # MIRROR VERTICALS
    # VBP and VBN drop on Metal3 over the stacks to the NMOS mirror's bars.
    vbp_x = pair_left.strips[1][0] - 0.35
    via_stack(cell, (vbp_x, vbp_gate[1] + 0.02, vbp_x + 0.4, vbp_gate[3] - 0.02), METAL1, METAL3)
    via_stack(cell, (vbp_x, vbp_bar[0], vbp_x + 0.4, vbp_bar[1]), METAL2, METAL3)
    rect(cell, METAL3, vbp_x, vbp_bar[0], vbp_x + 0.4, vbp_gate[3] - 0.02)
    rect(cell, METAL2, vbp_x, vbp_bar[0], pair_right.strips[1][2] + 0.2, vbp_bar[1])
    vbn_x = unit.strips[1][0] - 0.6
    via_stack(cell, (vbn_x, vbn_bar[1] + 0.02, vbn_x + 0.4, vbn_bar[3] - 0.02), METAL1, METAL3)
    via_stack(cell, (vbn_x, vbn_track[0], vbn_x + 0.4, vbn_track[0] + 0.4), METAL2, METAL3)
    rect(cell, METAL3, vbn_x, vbn_bar[1] + 0.02, vbn_x + 0.4, vbn_track[0] + 0.4)

    # LOGIC COLUMNS
    # Left of the bus XMON, XMSS, XMSI, XMHN and the NAND pair XMGN1/XMGN2 with their sources
    # on a VSS spine; right of it the receivers' pull-downs and inverters and XMSD with their
    # sources on the ring, and the PMOS logic in the well. Every other terminal reaches its
    # bus line on a Metal2 stub.
    left_x = spine[1] + 0.6
    landings = []
    left = {}
    for name, y in (("MSI", nmos_top - 1.2), ("MSS", nmos_top - 3.4), ("MON", nmos_top - 5.6),
                    ("MHN", nmos_top - 7.8), ("MGN", nmos_top - 10.0)):
        left[name] = Placed(cell, kit.mos(mos_name(*LOGIC[name])), left_x, y)
    bus_x0 = max([device.activ[2] for device in left.values()] + [receiver2[0].activ[2], mirror.activ[2]]) + 0.6
    lines = {net: (bus_x0 + k * LINE_PITCH, bus_x0 + k * LINE_PITCH + LINE) for k, net in enumerate(BUS)}
    right_x = lines[BUS[-1]][1] + 0.6
    right = {}
    for name, y in (("MRN", nmos_top - 0.7), ("MAN", nmos_top - 2.4), ("MBN", nmos_top - 4.1),
                    ("MSD", nmos_top - 5.8), ("MQN", nmos_top - 7.5), ("MCN", nmos_top - 9.2),
                    ("MDN", nmos_top - 10.9)):
        right[name] = Placed(cell, kit.mos(mos_name(*LOGIC[name])), right_x, y)
    if min(device.activ[1] for device in (*left.values(), *right.values())) < ring_y0 + RING + 0.9:
        raise SystemExit("ldo_bias: the logic columns reach the bottom of the ring")
    ring = (EDGE, ring_y0, right["MRN"].activ[2] + 0.7 + RING, ring_top + RING)
    guard_ring(cell, ring, RING)
    rect(cell, METAL1, spine[0], ring_y0 + RING, spine[1], ring_top)

    def jumper(device, side, target):
        strip = device.strips[side]
        rect(cell, METAL1, min(strip[0], target), strip[1], max(strip[2], target), strip[3])

    def top_gate(device, finger=0):
        gate = device.gates[finger]
        return gate_pad(cell, gate[0], gate[2], device.activ[3])

    for name in ("MSS", "MON", "MHN", "MGN"):
        jumper(left[name], 0, spine[1])
    for device in right.values():
        jumper(device, 1, ring[2] - RING)

    def level(device, index, part):
        y0, y1 = device.activ[1], device.activ[3]
        if part == "low":
            y1 = y0 + 0.35
        elif part == "high":
            y0 = y1 - 0.35
        return strip_landing(cell, device.strips[index], y0, y1)

    msi, mss, mon, mhn, mgn = (left[name] for name in ("MSI", "MSS", "MON", "MHN", "MGN"))
    landings += [("VBN", level(msi, 0, "low")), ("VBP", level(msi, 1, "high")), ("st", top_gate(msi)),
                 ("st", level(mss, 1, "all")), ("VBN", top_gate(mss)),
                 ("VBN", level(mon, 1, "all")), ("onb", top_gate(mon)),
                 ("onb", level(mhn, 1, "all")), ("ona", top_gate(mhn)),
                 ("ona", level(mgn, 2, "high")), ("gn", level(mgn, 1, "low")), ("enx2", top_gate(mgn, 0)),
                 ("enx", gate_pad(cell, mgn.gates[1][0], mgn.gates[1][2], mgn.activ[1], up=False))]
    for name, drain, gate in (("MRN", "enx", "EN"), ("MAN", "ENA", "enx"), ("MBN", "ENB", "ENA"),
                              ("MSD", "st", "onb"), ("MQN", "enx2", "EN2"), ("MCN", "ENA2", "enx2"),
                              ("MDN", "ENB2", "ENA2")):
        device = right[name]
        landings += [(drain, level(device, 0, "all")), (gate, top_gate(device))]

    # PMOS LOGIC
    # XMHP/XMOP above the lower tie row and XMAP/XMGP1 below the upper one reach VIN through
    # their shared strips, and the single devices between them reach a VIN spine on their right.
    # The singles are ordered so that no stub to a low bus line meets a track from the stacks.
    shared = Placed(cell, kit.mos(mos_name(*LOGIC["MHP_MOP"])), right_x, stack_y)
    extend(cell, shared.strips[1], low_tap_y + TAP)
    landings += [("onb", level(shared, 0, "low")), ("VBP", level(shared, 2, "high")),
                 ("ona", gate_pad(cell, shared.gates[0][0], shared.gates[1][2], shared.activ[3]))]
    inverter = Placed(cell, kit.mos(mos_name(*LOGIC["MAP_GP1"])), right_x, mirror_top - 1.0)
    extend(cell, inverter.strips[1], high_tap_y)
    landings += [("ENA", level(inverter, 0, "high")), ("ona", level(inverter, 2, "low")),
                 ("enx", gate_pad(cell, inverter.gates[0][0], inverter.gates[1][2], inverter.activ[1], up=False))]
    spine_x = max(shared.activ[2], inverter.activ[2]) + 0.4
    for name, y, drain, gate in (("MBP", singles_y[0], "ENB", "ENA"), ("MDP", singles_y[1], "ENB2", "ENA2"),
                                 ("MCP", singles_y[2], "ENA2", "enx2")):
        device = Placed(cell, kit.mos(mos_name(*LOGIC[name])), right_x, y)
        jumper(device, 1, spine_x)
        landings += [(drain, level(device, 0, "all")), (gate, top_gate(device))]

    # XMGP2 and XMGK: the shared VIN strip reaches the spine on Metal2 over the gn strip.
    nand = Placed(cell, kit.mos(mos_name(*LOGIC["MGP2"])), right_x, singles_y[3])
    vin = level(nand, 1, "high")
    rect(cell, METAL2, vin[0], vin[1], spine_x + 0.3, vin[3])
    cuts(cell, (spine_x, vin[1], spine_x + 0.3, vin[3]), METAL1, METAL2)
    landings += [("ona", level(nand, 0, "high")), ("gn", level(nand, 2, "low")),
                 ("enx2", gate_pad(cell, nand.gates[0][0], nand.gates[1][2], nand.activ[3]))]
    landings += [(net, box) for net, box in tracks.items()]

    # BUS
    # Each landing runs on Metal2 to its line; the ports leave at the bottom edge.
    # Landings that overlap on one line share a single Via2 array.
    spans = {net: [] for net in BUS}
    for net, box in landings:
        line = lines[net]
        rect(cell, METAL2, min(box[0], line[0]), box[1], max(box[2], line[1]), box[3])
        spans[net].append([box[1], box[3]])
    reach = {net: [] for net in BUS}
    for net, line in lines.items():
        merged = merged_spans(spans[net])
        for y0, y1 in merged:
            cuts(cell, (line[0], y0, line[1], y1), METAL2, METAL3)
        reach[net] = [merged[0][0], merged[-1][1]]
    for net, line in lines.items():
        low = 0.0 if net in PORTS else min(reach[net])
        rect(cell, METAL3, line[0], low, line[1], max(reach[net]))
        if net in PORTS:
            pin(cell, net, METAL3, (line[0], 0, line[1], 1.0))

    # WELL, TIES AND IMPLANT
    well_x1 = max(spine_x + 0.3, mirror.activ[2]) + WELL
    width = max(ring[2], well_x1) + EDGE
    low_tap = (EDGE + WELL, low_tap_y, well_x1 - WELL, low_tap_y + TAP)
    high_tap = (EDGE + WELL, high_tap_y, well_x1 - WELL, high_tap_y + TAP)
    for box in (low_tap, high_tap):
        ntap(cell, box, well=False)
    rect(cell, METAL1, spine_x, low_tap[3] - 0.1, spine_x + 0.3, high_tap[1] + 0.1)
    well = (EDGE, well_y0, well_x1, high_tap[3] + WELL)
    rect(cell, NWELL, *well)
    rect(cell, PSD, EDGE + WELL - 0.18, stack_y - 0.4, well_x1 - WELL + 0.18, mirror_top + 0.4)
    top = well[3] + 0.3

    # RAILS
    # VIN reaches the lower tie row by a Metal3 strap at the left edge.
    via_stack(cell, high_tap, METAL1, METAL4)
    strap = (low_tap[0], low_tap[1], low_tap[0] + 0.6, low_tap[3])
    via_stack(cell, strap, METAL1, METAL3)
    rect(cell, METAL3, strap[0], strap[1], strap[2], high_tap[3])
    via_stack(cell, (ring[0] + RING, ring[1], lines[BUS[0]][0] - 0.5, ring[1] + RING), METAL1, METAL4)
    pin(cell, "VIN", METAL4, (0, top - RAIL, width, top))
    pin(cell, "VSS", METAL4, (0, 0, width, RAIL))

    rect(cell, THICKGATEOX, 0, 0, width, top)
    return cell
