"""ldo_pass: two rows of unit fingers, the sense fingers point-symmetric about the centre."""
import math

import gdstk

from geometry import (GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKGATEOX, cuts, guard_ring,
                      mos_entry, mos_name, ntap, pin, place, poly_contact, rect, strip_via, via_stack)

UNIT = 10                  # finger width, um
LENGTH = 0.45
GROUP_GAP = 0.6            # Activ space between finger groups
CHANNEL = 0.7              # Activ space between the rows, holding the shared gate poly
FINGERS = 100              # pass fingers of XMP
SENSE = 10                 # sense finger width, um

# Metal2 bars across a row, from its outer edge (y = 0) to the gate channel (y = 10)
BARS = [("VIN", 0.6, 2.0), ("VOUT", 2.6, 4.0), ("VIN", 6.0, 7.4), ("VOUT", 8.0, 9.4)]
SENSE_PAD = (4.6, 5.4)
BUS = 3.0                  # width of the Metal3 end buses
BUS_GAP = 1.0
TAP = 0.6                  # height of the NWell tie rows
TAP_GAP = 0.45             # tie Activ to the fingers' pSD edge, 0.4 um out
RAIL = 2.0                 # Metal4 rails along the top and bottom


def device_name(count):
    return mos_name("p", UNIT * count, LENGTH, count)


def row_plan(fingers):
    """Groups of one row, left to right: half the pass fingers, split one short of the
    middle on the left so that the sense finger sits just left of the row's centre."""
    half = fingers // 2
    left = half // 2 - 1
    return [("dummy", 2), ("pass", left), ("sense", 1), ("pass", half - left), ("dummy", 2)]


def group_device(kind, count, sense):
    if kind == "sense":
        return mos_name("p", sense, LENGTH, 1), mos_entry("p", sense, LENGTH, 1)
    return device_name(count), mos_entry("p", UNIT * count, LENGTH, count)


def entries(fingers=FINGERS, sense=SENSE):
    return dict(group_device(kind, count, sense) for kind, count in row_plan(fingers))


ENTRIES = entries()


def strip_net(kind, index):
    """Net of a group's source/drain strip; strip 0 is a source."""
    if kind == "dummy" or index % 2 == 0:
        return "VIN"
    return "VOUT" if kind == "pass" else "ISNS"


def draw_row(kit, name, fingers, sense):
    """One row, gate poly ends up at y = 10.18, strips wired to the Metal2 bars."""
    row = gdstk.Cell(f"{name}_row")
    groups = []
    x = 0.0
    for kind, count in row_plan(fingers):
        device = kit.mos(group_device(kind, count, sense)[0])
        shift = x - device.activ[0]
        place(row, device.cell, shift, 0)
        strips = [(s[0] + shift, s[1], s[2] + shift, s[3]) for s in device.strips]
        gates = [(g[0] + shift, g[1], g[2] + shift, g[3]) for g in device.gates]
        groups.append({"kind": kind, "strips": strips, "gates": gates})
        x += device.activ[2] - device.activ[0] + GROUP_GAP
    width = x - GROUP_GAP

    # A sense finger narrower than the unit stands on the row's outer edge, under its
    # pad as before, and its gate runs on over the field to the channel's poly bar.
    for group in groups:
        if group["kind"] == "sense" and sense < UNIT:
            gate = group["gates"][0]
            rect(row, GATPOLY, gate[0], gate[3] - 0.1, gate[2], UNIT + 0.3)

    # STRIP VIAS
    # A strip takes vias to every bar of its net that it reaches; a sense drain takes a
    # pad between the bars instead, carried up to Metal3.
    for group in groups:
        for index, strip in enumerate(group["strips"]):
            net = strip_net(group["kind"], index)
            centre = (strip[0] + strip[2]) / 2
            if net == "ISNS":
                y0, y1 = SENSE_PAD
                strip_via(row, strip, y0, y1)
                via_stack(row, (centre - 0.4, y0, centre + 0.4, y1), METAL2, METAL3)
                continue
            for bar_net, y0, y1 in BARS:
                if bar_net == net and y1 <= strip[3]:
                    strip_via(row, strip, y0 + 0.1, y1 - 0.1)

    # METAL2 BARS
    # They run out over both end buses, which pick up their own net with Via2.
    for net, y0, y1 in BARS:
        rect(row, METAL2, -(2 * BUS + 2 * BUS_GAP), y0, width + 2 * BUS + 2 * BUS_GAP, y1)
    return row, groups, width


def draw(kit, name="ldo_pass", fingers=FINGERS, sense=SENSE):
    row, groups, width = draw_row(kit, name, fingers, sense)
    cell = gdstk.Cell(name)
    height = 2 * UNIT + CHANNEL

    # ROWS
    # The upper row is the lower one turned by 180 degrees about the array's centre,
    # so the two sense fingers are point-symmetric about it and the dummies line up.
    place(cell, row, 0, 0)
    place(cell, row, width, height, rotation=math.pi)

    # GATE CHANNEL
    # One poly bar joins every pass and sense gate of both rows; each pair of end
    # dummies has its own bar, tied to its middle VIN strip.
    y0, y1 = UNIT + 0.18, UNIT + CHANNEL - 0.18
    first = groups[1]["gates"][0][0]
    last = groups[-2]["gates"][-1][2]
    poly_contact(cell, (first, y0, last, y1))
    for group in (groups[0], groups[-1]):
        gates = group["gates"]
        poly_contact(cell, (gates[0][0], y0, gates[-1][2], y1))
        middle = group["strips"][1]
        rect(cell, METAL1, middle[0], UNIT - 0.3, middle[2], UNIT + CHANNEL + 0.3)

    # GATE AND SENSE OUTPUTS
    # The gate bar goes up to a Metal2 strip along the channel and leaves on Metal3
    # through the upper row; the two sense pads meet on Metal3 in the channel.
    mid = UNIT + CHANNEL / 2
    rect(cell, METAL2, first, mid - 0.45, last, mid + 0.45)
    cuts(cell, (first + 0.5, mid - 0.13, last - 0.5, mid + 0.13), METAL1, METAL2, margin_y=0.035)
    sense = [g for g in groups if g["kind"] == "sense"][0]["strips"][1]
    sense_low = (sense[0] + sense[2]) / 2
    sense_high = width - sense_low
    gate_x = first + 4.0
    top = height + TAP_GAP + TAP + 2.0 + RAIL + 1.0
    via_stack(cell, (gate_x - 0.4, mid - 0.45, gate_x + 0.4, mid + 0.45), METAL2, METAL3)
    rect(cell, METAL3, gate_x - 0.4, mid - 0.45, gate_x + 0.4, top)
    for x, (ya, yb) in ((sense_low, (SENSE_PAD[0], mid + 0.4)),
                        (sense_high, (mid - 0.4, height - SENSE_PAD[0]))):
        rect(cell, METAL3, x - 0.4, ya, x + 0.4, yb)
    rect(cell, METAL3, min(sense_low, sense_high) - 0.4, mid - 0.4, max(sense_low, sense_high) + 0.4, mid + 0.4)
    rect(cell, METAL3, sense_high - 0.4, height - SENSE_PAD[1], sense_high + 0.4, top)

    # NWELL TIES
    # A tie row along each outer edge, so every finger is within 11 um of one.
    low_tap = (0, -TAP_GAP - TAP, width, -TAP_GAP)
    high_tap = (0, height + TAP_GAP, width, height + TAP_GAP + TAP)
    for box in (low_tap, high_tap):
        ntap(cell, box, well=False)
        via_stack(cell, box, METAL1, METAL2)
        rect(cell, METAL2, -(2 * BUS + 2 * BUS_GAP), box[1], width + 2 * BUS + 2 * BUS_GAP, box[3])

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, PSD, -0.18, -0.4, width + 0.18, height + 0.4)
    well = (-0.62, low_tap[1] - 0.62, width + 0.62, high_tap[3] + 0.62)
    rect(cell, NWELL, *well)
    rect(cell, THICKGATEOX, *well)

    # GUARD RING
    # A substrate ring around the well, 0.62 um out as NW.f1 asks, with Metal1 on it;
    # the core ties it to VSS.
    guard_ring(cell, (well[0] - 0.62 - 0.6 - 2 * BUS - 2 * BUS_GAP, well[1] - 0.62 - 0.6 - RAIL - 2.0,
                well[2] + 0.62 + 0.6 + 2 * BUS + 2 * BUS_GAP, well[3] + 0.62 + 0.6 + RAIL + 2.0), 0.6)

    # END BUSES
    # Metal3, VIN outermost and VOUT inside it at each end, with Via2 to their own bars.
    bars = [(net, y0, y1) for net, y0, y1 in BARS]
    placed = bars + [("VIN", height - y1, height - y0) for net, y0, y1 in bars if net == "VIN"] \
        + [("VOUT", height - y1, height - y0) for net, y0, y1 in bars if net == "VOUT"] \
        + [("VIN", low_tap[1], low_tap[3]), ("VIN", high_tap[1], high_tap[3])]
    bottom = low_tap[1] - 2.0 - RAIL
    buses = {"VIN": [(-(2 * BUS + 2 * BUS_GAP), -(BUS + 2 * BUS_GAP)),
                     (width + BUS + 2 * BUS_GAP, width + 2 * BUS + 2 * BUS_GAP)],
             "VOUT": [(-(BUS + BUS_GAP), -BUS_GAP), (width + BUS_GAP, width + BUS + BUS_GAP)]}
    for net, spans in buses.items():
        for x0, x1 in spans:
            rect(cell, METAL3, x0, bottom, x1, top - 1.0)
            for bar_net, y0, y1 in placed:
                if bar_net == net:
                    cuts(cell, (x0, y0, x1, y1), METAL2, METAL3)

    # RAILS AND PORTS
    # VOUT leaves on a Metal4 rail along the bottom and VIN on one along the top.
    left, right = buses["VIN"][0][0], buses["VIN"][1][1]
    vout_rail = (left, bottom, right, bottom + RAIL)
    vin_rail = (left, top - 1.0 - RAIL, right, top - 1.0)
    for x0, x1 in buses["VOUT"]:
        cuts(cell, (x0, vout_rail[1], x1, vout_rail[3]), METAL3, METAL4)
    for x0, x1 in buses["VIN"]:
        cuts(cell, (x0, vin_rail[1], x1, vin_rail[3]), METAL3, METAL4)
    pin(cell, "VOUT", METAL4, vout_rail)
    pin(cell, "VIN", METAL4, vin_rail)
    pin(cell, "GATE", METAL3, (gate_x - 0.4, top - 0.8, gate_x + 0.4, top))
    pin(cell, "ISNS", METAL3, (sense_high - 0.4, top - 0.8, sense_high + 0.4, top))
    return cell
