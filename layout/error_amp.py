"""ldo_error_amp: folded cascode core between the soft-start capacitors and the compensation caps."""
import gdstk

from geometry import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, METALS, NWELL, PSD, THICKGATEOX,
                      TOPMETAL1, TOPVIA1, VIAS, Placed, cuts, guard_ring, mos_entry, mos_name, ntap, pin,
                      place, poly_contact, rect, snap, strip_via, via_stack)

CELL = "ldo_error_amp"


MOS = [("p", 6, 2, 1), ("p", 2, 2, 1), ("p", 12, 2, 2), ("p", 1, 3, 1), ("p", 1, 0.5, 1), ("p", 2, 0.5, 1),
       ("p", 2, 0.5, 2), ("n", 2, 0.5, 2),
       ("p", 100, 4, 10), ("p", 20, 0.5, 2), ("p", 10, 0.5, 1), ("p", 24, 1, 4), ("p", 6, 1, 1),
       ("n", 48, 6, 6), ("n", 8, 6, 2), ("n", 4, 2, 1), ("n", 0.6, 3, 1), ("n", 1, 0.5, 1), ("n", 2, 0.5, 1),
       ("n", 40, 0.5, 4), ("n", 10, 0.5, 1)]


def cap_name(side):
    return f"cmim_w{side:g}_l{side:g}"


CAPS = {"XCRC": 26, "XCSS": 22.8}  # square plates, side in um
CC_SIDE = 16.3
CN1_SIDE = 10
RESISTOR = "rhigh_w0.5_l20.3_b29"


def entries(cc_side=CC_SIDE, cn1_side=CN1_SIDE):
    found = {mos_name(*m): mos_entry(*m) for m in MOS}
    sides = list(CAPS.values()) + [cc_side, cn1_side]
    found.update({cap_name(s): ["cmim", {"w": f"{s:g}u", "l": f"{s:g}u"}] for s in sides})
    # Thirty stripes of 20.3 um at the kit's default spacing fill the corner beside XCRC; a
    # wider spacing leaves pSD and EXTBlock notches at the lower bends.
    found[RESISTOR] = ["rhigh", {"w": "0.5u", "l": "20.3u", "b": "29"}]
    return found


ENTRIES = entries()

# FLOORPLAN
# Soft-start capacitors on the left, the amplifier core in the middle, Cc and C_N1 on the right.
# The block's width follows Cc, whose right rim keeps 0.9 um from the edge.
HEIGHT = 82.0
RAIL = 2.0
CORE = 57.0                # x of the core's reference line, the mirror's left Activ edge
TIE = 0.6
RING = (55.0, 1.0, CORE + 45.7, 32.2)
VIN_WELL_BOTTOM = 49.0
TAIL_WELL = (19.18, 32.82, 31.8, 47.12)      # relative to CORE in x

# Activ bottoms of the rows
SINK_LOW = 2.6
SINK_HIGH = 11.3
CASCODE_N = 20.6
LOGIC_N = 33.5
LOGIC_P = 36.8
PAIR_LOW = 33.44
PAIR_HIGH = 40.5
CASCODE_P = 51.1
MIRROR = 62.1
BIAS = 73.5
NTAP_LOW = (49.62, 50.22)
NTAP_HIGH = (79.95, 80.55)

# Metal3 tracks, relative to CORE
T_VBNE = -0.5
T_ENB = 0.89
T_RDY = 1.8
T_VREFS = 5.33
T_RDYA = 7.7
T_VREFR = 8.45
T_VREF = 9.33
T_VIN = (11.5, 24.5)
T_VBPL = 12.6
T_VBPC = 13.91
T_VBNC = 18.13
T_SA_PAIR = 24.0
T_SB_PAIR = 26.8
T_FB = 28.2
T_TAIL = 30.53
T_ENA = 33.0
T_VBN = 34.4
T_LEG = 36.11
T_SA = 34.6
T_A = 37.0
T_PA = 38.2
T_SB = 39.0
T_PB = 41.5
T_N1 = 43.5
T_PA_HOLD = 19.15
T_PB_HOLD = 20.91
T_LEG_HOLD = 35.25


def x_of(rel):
    return snap(CORE + rel)


# WIRING PRIMITIVES

def bar_via(cell, device, index, y0, y1):
    """Strip pad and Via1 to a Metal2 bar spanning y0..y1, kept 0.1 um inside the bar."""
    strip_via(cell, device.strips[index], y0 + 0.1, y1 - 0.1)


def gate_pad(cell, device, first, last, side, height=0.4, inset=0.0):
    """Contacted poly pad over the gate ends of fingers first..last; returns its Metal1."""
    x0 = device.gates[first][0] + inset
    x1 = device.gates[last][2] - inset
    if side == "top":
        y0 = device.activ[3] + 0.18
        y1 = y0 + height
    else:
        y1 = device.activ[1] - 0.18
        y0 = y1 - height
    poly_contact(cell, (x0, y0, x1, y1))
    return (snap(x0 + 0.02), snap(y0 + 0.02), snap(x1 - 0.02), snap(y1 - 0.02))


def lift(cell, x, y, lower, upper):
    """Stacked vias at (x, y) from a lower metal already drawn there, with 0.4 um pads above it."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(first + 1, last + 1):
        rect(cell, METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def drop(cell, x, y, lower, upper):
    """Via cuts only at (x, y) between two metals both drawn there."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def trunk(cell, x, y0, y1, layer=METAL3, half=0.2):
    rect(cell, layer, x - half, min(y0, y1) - 0.2, x + half, max(y0, y1) + 0.2)


def bar(cell, x0, x1, y0, y1):
    rect(cell, METAL2, x0, y0, x1, y1)


def blob(cell, device, first, last, y0, y1):
    """Metal1 over strips first..last between y0 and y1, tying a dummy to its neighbours."""
    rect(cell, METAL1, device.strips[first][0], y0, device.strips[last][2], y1)


def extend(cell, device, index, y0, y1):
    strip = device.strips[index]
    rect(cell, METAL1, strip[0], y0, strip[2], y1)


def top_plate(cell, strap, island, via):
    """TopMetal1 strap from a MIM top plate to a Metal5 island outside its bottom plate, with a TopVia1."""
    rect(cell, TOPMETAL1, *strap)
    rect(cell, METAL5, *island)
    x, y = via
    rect(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def strip_lift(cell, device, index, y, upper):
    """Metal1 pad on a strip at height y and stacked vias up to the given metal."""
    x = device.x(index)
    rect(cell, METAL1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    lift(cell, x, y, METAL1, upper)


# NMOS BAND
# Sinks in two cross-coupled rows sharing the vbne poly in the channel, the cascodes
# side by side at the right end of the row above, all inside one substrate ring.
SA_LOW, SB_LOW = (4.0, 4.6), (6.0, 6.6)
VSS_HIGH, SA_HIGH, SB_HIGH = (11.9, 12.5), (14.0, 14.6), (16.0, 16.6)
SOURCE_N, DRAIN_N = (22.0, 22.6), (27.0, 27.6)
VBNC_LINE = (30.7, 31.26)
CC_RIM = 104.2             # left edge of the Cc bottom plate


def draw_nmos(cell, kit):
    X = x_of
    guard_ring(cell, RING, TIE)
    ring_bottom = RING[1] + TIE
    ring_top = RING[3] - TIE
    # ring to the VSS rail, clear of the FB riser
    for x in (56.0, 62.0, 68.0, 74.0, 80.0, 89.0, 95.5, 100.5):
        via_stack(cell, (x, RING[1], x + 1.2, ring_bottom), METAL1, METAL4)

    # SINKS
    low = Placed(cell, kit.mos("nmos_w48_l6_ng6"), X(5.52), SINK_LOW)
    high = Placed(cell, kit.mos("nmos_w48_l6_ng6"), X(5.52), SINK_HIGH)
    for finger, first, last in ((0, 0, 1), (5, 5, 6)):
        gate_pad(cell, low, finger, finger, "bottom")
        blob(cell, low, first, last, ring_bottom - 0.1, SINK_LOW)
        pad = gate_pad(cell, high, finger, finger, "top")
        blob(cell, high, first, last, high.activ[3], pad[3])
    extend(cell, low, 3, ring_bottom - 0.1, SINK_LOW)

    channel = (low.gates[1][0], low.activ[3] + 0.18, low.gates[4][2], high.activ[1] - 0.18)
    poly_contact(cell, channel)
    channel_metal = (channel[0] + 0.02, channel[1] + 0.02, channel[2] - 0.02, channel[3] - 0.02)
    cuts(cell, channel_metal, METAL1, METAL2)
    rect(cell, METAL2, X(T_VBNE) - 0.2, low.activ[3] - 0.1, channel[2], high.activ[1] + 0.1)
    drop(cell, X(T_VBNE), (channel[1] + channel[3]) / 2, METAL2, METAL3)

    bar(cell, RING[0], RING[2], *VSS_HIGH)
    for side in (RING[0], RING[2] - TIE):
        cuts(cell, (side, VSS_HIGH[0], side + TIE, VSS_HIGH[1]), METAL1, METAL2)
    for index in (0, 1, 3, 5, 6):
        bar_via(cell, high, index, *VSS_HIGH)
    bar(cell, X(17.9), X(35.0), *SA_LOW)
    bar(cell, X(17.9), CC_RIM + 0.55, *SB_LOW)
    bar(cell, X(17.9), X(35.0), *SA_HIGH)
    bar(cell, X(17.9), X(39.4), *SB_HIGH)
    bar_via(cell, low, 2, *SA_LOW)
    bar_via(cell, low, 4, *SB_LOW)
    bar_via(cell, high, 4, *SA_HIGH)
    bar_via(cell, high, 2, *SB_HIGH)

    # CASCODES
    left = Placed(cell, kit.mos("nmos_w10_l0.5_ng1"), X(32.3), CASCODE_N)
    side_a = Placed(cell, kit.mos("nmos_w40_l0.5_ng4"), X(34.08), CASCODE_N)
    side_b = Placed(cell, kit.mos("nmos_w40_l0.5_ng4"), X(38.5), CASCODE_N)
    right = Placed(cell, kit.mos("nmos_w10_l0.5_ng1"), X(42.92), CASCODE_N)
    for dummy in (left, right):
        gate_pad(cell, dummy, 0, 0, "top")
        blob(cell, dummy, 0, 1, dummy.activ[3], ring_top + 0.1)
    for device in (side_a, side_b):
        for index in (0, 2, 4):
            bar_via(cell, device, index, *SOURCE_N)
        for index in (1, 3):
            bar_via(cell, device, index, *DRAIN_N)
    bar(cell, X(34.0), X(37.95), *SOURCE_N)
    bar(cell, X(38.45), X(42.4), *SOURCE_N)
    bar(cell, X(34.0), X(37.95), *DRAIN_N)
    bar(cell, X(38.45), X(43.9), *DRAIN_N)

    vbnc = (side_a.gates[0][0], side_a.activ[3] + 0.18, side_b.gates[3][2], side_a.activ[3] + 0.58)
    poly_contact(cell, vbnc)
    cuts(cell, (vbnc[0] + 0.1, vbnc[1] + 0.02, vbnc[2] - 0.1, vbnc[3] - 0.02), METAL1, METAL2)
    rect(cell, METAL2, X(17.1), VBNC_LINE[0], vbnc[2], VBNC_LINE[1])

    # SINK REPLICA, CASCODE BIAS DIODE
    # XMNB and XMB3 share one two-finger PCell with the sinks' length; XMNC sits under the vbnc line.
    replica = Placed(cell, kit.mos("nmos_w8_l6_ng2"), X(1.0), 26.6)
    pad = gate_pad(cell, replica, 0, 1, "bottom")
    extend(cell, replica, 0, pad[1], replica.activ[1] + 0.1)
    rect(cell, METAL1, replica.strips[0][0], pad[1], pad[0] + 0.3, pad[3])
    extend(cell, replica, 1, replica.activ[3] - 0.1, ring_top + 0.1)
    middle = (pad[1] + pad[3]) / 2
    drop(cell, X(1.6), middle, METAL1, METAL2)
    rect(cell, METAL2, X(T_VBNE) - 0.2, pad[1] - 0.02, X(1.85), pad[3] + 0.02)
    drop(cell, X(T_VBNE), middle, METAL2, METAL3)
    strip_lift(cell, replica, 2, 28.6, METAL3)

    diode = Placed(cell, kit.mos("nmos_w0.6_l3_ng1"), X(16.5), 30.0)
    pad = gate_pad(cell, diode, 0, 0, "top", inset=0.15)
    extend(cell, diode, 0, diode.activ[3] - 0.1, ring_top + 0.1)
    extend(cell, diode, 1, diode.activ[3] - 0.1, pad[3])
    rect(cell, METAL1, pad[2] - 0.2, pad[1], diode.strips[1][2], pad[3])
    drop(cell, X(17.5), (pad[1] + pad[3]) / 2, METAL1, METAL2)
    drop(cell, X(T_VBNC), sum(VBNC_LINE) / 2, METAL2, METAL3)

    # DIODE HOLDS
    # XMZE and XMZC share their VSS strip, which drops onto the VSS blob of the upper sink
    # row's left dummy; both gates take ENB from a pad on top.
    holds = Placed(cell, kit.mos("nmos_w2_l0.5_ng2"), X(7.0), 20.6)
    extend(cell, holds, 1, high.activ[3] + 0.3, holds.activ[1] + 0.1)
    pad = gate_pad(cell, holds, 0, 1, "top")
    centre = (pad[1] + pad[3]) / 2
    drop(cell, holds.x(1), centre, METAL1, METAL2)
    rect(cell, METAL2, X(T_ENB) - 0.2, centre - 0.2, holds.x(1) + 0.2, centre + 0.2)
    drop(cell, X(T_ENB), centre, METAL2, METAL3)
    line = (holds.activ[1] + 0.05, holds.activ[1] + 0.65)
    bar_via(cell, holds, 0, *line)
    rect(cell, METAL2, X(T_VBNE) - 0.2, line[0], holds.x(0) + 0.2, line[1])
    drop(cell, X(T_VBNE), sum(line) / 2, METAL2, METAL3)
    bar_via(cell, holds, 2, *line)
    rect(cell, METAL2, holds.x(2) - 0.2, line[0], X(T_VBNC) + 0.2, line[1])
    drop(cell, X(T_VBNC), sum(line) / 2, METAL2, METAL3)

    # TRUNKS
    for x, stops in ((T_SA, (SA_LOW, SA_HIGH, SOURCE_N)), (T_SB, (SB_LOW, SB_HIGH, SOURCE_N))):
        ys = [sum(stop) / 2 for stop in stops]
        trunk(cell, X(x), ys[0], ys[-1])
        for y in ys:
            drop(cell, X(x), y, METAL2, METAL3)
    for x in (T_A, T_N1):
        drop(cell, X(x), sum(DRAIN_N) / 2, METAL2, METAL3)
    via_stack(cell, (CC_RIM + 0.05, SB_LOW[0], CC_RIM + 0.55, SB_LOW[1]), METAL2, METAL5)


# INPUT PAIR
# Two rows in the tail well, A B B A over B A A B, so both devices share one centroid.
# FB is contacted on the outer sides; vrefs runs through the channel as one poly link.
PAIR_BARS = {PAIR_LOW: {"T": (34.0, 34.6), "sa": (35.6, 36.2), "sb": (37.2, 37.8)},
             PAIR_HIGH: {"sa": (42.0, 42.6), "sb": (43.6, 44.2), "T": (45.2, 45.8)}}
PAIR_NETS = {PAIR_LOW: ["sa", "T", "sb", "T", "sa"], PAIR_HIGH: ["sb", "T", "sa", "T", "sb"]}
VREFS_BAR = (39.72, 40.22)
VREFS_LEFT = 53.0          # x of the vrefs riser up to the soft-start island


def draw_pair(cell, kit):
    X = x_of
    cores = {}
    for y, nets in PAIR_NETS.items():
        bars = PAIR_BARS[y]
        left = Placed(cell, kit.mos("pmos_w6_l1_ng1"), X(21.0), y)
        core = Placed(cell, kit.mos("pmos_w24_l1_ng4"), X(23.18), y)
        right = Placed(cell, kit.mos("pmos_w6_l1_ng1"), X(29.5), y)
        cores[y] = core
        side = "bottom" if y == PAIR_LOW else "top"
        for dummy in (left, right):
            pad = gate_pad(cell, dummy, 0, 0, side)
            if side == "bottom":
                blob(cell, dummy, 0, 1, pad[1], dummy.activ[1])
            else:
                blob(cell, dummy, 0, 1, dummy.activ[3], pad[3])
            for index in (0, 1):
                bar_via(cell, dummy, index, *bars["T"])
        for index, net in enumerate(nets):
            bar_via(cell, core, index, *bars[net])
        bar(cell, X(19.8), X(31.4), *bars["T"])
        bar(cell, X(23.0), X(29.2), *bars["sa"])
        bar(cell, X(23.0), X(29.2), *bars["sb"])

    # FB GATES
    low, high = cores[PAIR_LOW], cores[PAIR_HIGH]
    first = gate_pad(cell, low, 0, 0, "bottom")
    last = gate_pad(cell, low, 3, 3, "bottom")
    rect(cell, METAL1, first[0], first[1], last[2], first[3])
    lift(cell, X(T_FB), (first[1] + first[3]) / 2, METAL1, METAL3)
    upper = gate_pad(cell, high, 1, 2, "top")
    rect(cell, METAL1, upper[0], upper[1], X(28.45), upper[3])
    lift(cell, X(T_FB), (upper[1] + upper[3]) / 2, METAL1, METAL3)
    trunk(cell, X(T_FB), 0.2, (upper[1] + upper[3]) / 2)

    # VREFS LINK
    # The link stays 0.18 um clear of the other device's finger ends above and below it.
    lg, hg = low.gates, high.gates
    low_end = low.activ[3] + 0.18
    high_end = high.activ[1] - 0.18
    link = (lg[0][0], low_end + 0.18, lg[3][2], high_end - 0.18)
    rect(cell, GATPOLY, lg[1][0], low_end, lg[2][2], link[1])
    for finger in (0, 3):
        rect(cell, GATPOLY, hg[finger][0], link[3], hg[finger][2], high_end)
    poly_contact(cell, link)
    cuts(cell, (X(23.6), link[1] + 0.02, X(27.6), link[3] - 0.02), METAL1, METAL2)
    rect(cell, METAL2, VREFS_LEFT - 0.2, VREFS_BAR[0], X(27.8), VREFS_BAR[1])

    # TAIL TIE AND WELL
    ntap(cell, (X(19.8), PAIR_LOW, X(20.4), PAIR_HIGH + 6), well=False)
    for y in PAIR_BARS:
        y0, y1 = PAIR_BARS[y]["T"]
        cuts(cell, (X(19.8), y0, X(20.4), y1), METAL1, METAL2)
    rect(cell, NWELL, X(TAIL_WELL[0]), TAIL_WELL[1], X(TAIL_WELL[2]), TAIL_WELL[3])
    rect(cell, PSD, X(20.82), PAIR_LOW - 0.4, X(31.36), PAIR_HIGH + 6.4)

    # TRUNKS
    for x, net, stop in ((T_SA_PAIR, "sa", SA_HIGH), (T_SB_PAIR, "sb", SB_HIGH)):
        ys = [sum(stop) / 2] + [sum(PAIR_BARS[y][net]) / 2 for y in PAIR_BARS]
        trunk(cell, X(x), min(ys), max(ys))
        for y in ys:
            drop(cell, X(x), y, METAL2, METAL3)
    for y in PAIR_BARS:
        drop(cell, X(T_TAIL), sum(PAIR_BARS[y]["T"]) / 2, METAL2, METAL3)


# START-UP LOGIC
# Two inverters drawn as CMOS columns with a shared poly gate, the discharge and switch
# NMOS beside them, above the ring that ties them; the PMOS hang in a tongue of the VIN well.
LOGIC_WIRE = (35.75, 36.05)


def draw_logic(cell, kit):
    X = x_of
    ring_top = RING[3]
    clear = Placed(cell, kit.mos("nmos_w1_l0.5_ng1"), X(0.3), LOGIC_N)         # XMRD
    first_n = Placed(cell, kit.mos("nmos_w1_l0.5_ng1"), X(2.3), LOGIC_N)       # XMI1N
    discharge = Placed(cell, kit.mos("nmos_w1_l0.5_ng1"), X(4.3), LOGIC_N)     # XMDS
    second_n = Placed(cell, kit.mos("nmos_w1_l0.5_ng1"), X(6.3), LOGIC_N)      # XMI2N
    switch = Placed(cell, kit.mos("nmos_w2_l0.5_ng1"), X(8.3), LOGIC_N)        # XMSW
    first_p = Placed(cell, kit.mos("pmos_w1_l0.5_ng1"), X(2.3), LOGIC_P)       # XMI1P
    second_p = Placed(cell, kit.mos("pmos_w1_l0.5_ng1"), X(6.3), LOGIC_P)      # XMI2P

    for device in (clear, first_n, discharge, second_n):
        extend(cell, device, 0, ring_top - 0.2, LOGIC_N)
    for device in (first_p, second_p):
        extend(cell, device, 0, device.activ[3] - 0.1, NTAP_LOW[0] + 0.1)

    # GATES
    wire_y = sum(LOGIC_WIRE) / 2
    enb = gate_pad(cell, clear, 0, 0, "top", inset=0.08)
    lift(cell, X(T_ENB), (enb[1] + enb[3]) / 2, METAL1, METAL3)
    rdyb = gate_pad(cell, discharge, 0, 0, "top", inset=0.08)
    rect(cell, METAL1, rdyb[0], rdyb[1], rdyb[2], LOGIC_WIRE[0] + 0.05)
    rdya = gate_pad(cell, switch, 0, 0, "top", inset=0.08)
    centres = []
    for lower, upper in ((first_n, first_p), (second_n, second_p)):
        gate = lower.gates[0]
        rect(cell, GATPOLY, gate[0], lower.activ[3] + 0.18, gate[2], upper.activ[1] - 0.18)
        centre = snap((gate[0] + gate[2]) / 2)
        rect(cell, CONT, centre - 0.08, wire_y - 0.08, centre + 0.08, wire_y + 0.08)
        rect(cell, METAL1, lower.strips[1][0], lower.activ[3] - 0.1, lower.strips[1][2], upper.activ[1] + 0.1)
        centres.append(centre)

    # LOCAL WIRES
    rect(cell, METAL1, clear.strips[1][0], clear.activ[3] - 0.1, clear.strips[1][2], LOGIC_WIRE[1])
    rect(cell, METAL1, clear.strips[1][0], LOGIC_WIRE[0], centres[0] + 0.13, LOGIC_WIRE[1])        # rdy
    rect(cell, METAL1, first_n.strips[1][0], LOGIC_WIRE[0], centres[1] + 0.13, LOGIC_WIRE[1])      # rdyb
    rect(cell, METAL1, second_n.strips[1][0], LOGIC_WIRE[0], rdya[2], LOGIC_WIRE[1])               # rdya
    lift(cell, X(T_RDY), wire_y, METAL1, METAL3)
    lift(cell, X(T_RDYA), wire_y, METAL1, METAL3)
    strip_lift(cell, discharge, 1, 34.0, METAL3)
    strip_lift(cell, switch, 0, 34.0, METAL3)
    strip_lift(cell, switch, 1, 34.0, METAL3)

    trunk(cell, X(T_VREFS), 34.0, sum(VREFS_BAR) / 2)
    drop(cell, X(T_VREFS), sum(VREFS_BAR) / 2, METAL2, METAL3)
    # The switch's right strip is vrefs too, on the VREF track below the vrefs bar.
    trunk(cell, X(T_VREF), 34.0, sum(VREFS_BAR) / 2)
    drop(cell, X(T_VREF), sum(VREFS_BAR) / 2, METAL2, METAL3)

    # BIAS LEG, NMOS
    # XMLN stands on XMLS with its source strip over XMLS's drain; both gates leave upwards.
    leg_switch = Placed(cell, kit.mos("nmos_w2_l0.5_ng1"), X(32.7), LOGIC_N)          # XMLS
    unit_x = leg_switch.strips[1][0] - 0.07
    unit = Placed(cell, kit.mos("nmos_w4_l2_ng1"), unit_x, LOGIC_N + 3.0)             # XMLN
    extend(cell, leg_switch, 0, ring_top - 0.2, LOGIC_N)
    extend(cell, leg_switch, 1, leg_switch.activ[3] - 0.1, unit.activ[1] + 0.1)
    pad = gate_pad(cell, leg_switch, 0, 0, "top", inset=0.06)
    centre = (pad[1] + pad[3]) / 2
    gate_x = snap((pad[0] + pad[2]) / 2)
    drop(cell, gate_x, centre, METAL1, METAL2)
    rect(cell, METAL2, X(T_ENA) - 0.2, pad[1], gate_x + 0.2, pad[3])
    drop(cell, X(T_ENA), centre, METAL2, METAL3)
    pad = gate_pad(cell, unit, 0, 0, "top", inset=0.15)
    lift(cell, X(T_VBN), (pad[1] + pad[3]) / 2, METAL1, METAL3)
    strip_lift(cell, unit, 1, unit.activ[1] + 1.0, METAL3)

    # The leg rises on its own trunk to XMHL in the VIN well.
    leg_y = unit.activ[1] + 2.0
    strip_lift(cell, unit, 0, leg_y, METAL2)
    rect(cell, METAL2, unit.x(0) - 0.2, leg_y - 0.2, X(T_LEG_HOLD) + 0.2, leg_y + 0.2)
    drop(cell, X(T_LEG_HOLD), leg_y, METAL2, METAL3)
    trunk(cell, X(T_LEG_HOLD), leg_y, CASCODE_P + 0.4)

    # WELL TONGUE
    rect(cell, NWELL, X(1.68), 36.15, X(8.1), VIN_WELL_BOTTOM + 0.5)
    rect(cell, PSD, X(2.12), LOGIC_P - 0.4, X(7.66), LOGIC_P + 1.4)


# PMOS BAND
# Cascodes at the right end next to N1, the mirror in one A B B A row with dummies,
# the VBP mirror outputs along the top under the VIN ties.
A_BAR, PA_BAR = (53.0, 53.6), (58.0, 58.6)
VBPC_LINE = (50.45, 50.99)
RDYA_LINE = (55.55, 55.95)
N1_HOLD = 57.28            # Activ bottom of XMHN1, its ENA line midway between RDYA_LINE and PA_BAR
MIRROR_BARS = {"pa": (63.0, 63.6), "pb": (64.6, 65.2), "VIN": (68.0, 68.6)}
MIRROR_NETS = ["VIN", "VIN", "pa", "VIN", "pb", "VIN", "pb", "VIN", "pa", "VIN", "VIN"]


def draw_pmos(cell, kit):
    X = x_of
    ntap(cell, (X(0.0), NTAP_LOW[0], X(45.88), NTAP_LOW[1]), well=False)
    ntap(cell, (X(0.0), NTAP_HIGH[0], X(45.88), NTAP_HIGH[1]), well=False)
    rect(cell, NWELL, X(-0.62), VIN_WELL_BOTTOM, X(46.5), NTAP_HIGH[1] + 0.62)
    rect(cell, PSD, X(-0.18), CASCODE_P - 0.4, X(46.06), BIAS + 6.4)
    tie = NTAP_LOW[0] + 0.1

    # CASCODES
    left = Placed(cell, kit.mos("pmos_w10_l0.5_ng1"), X(35.82), CASCODE_P)
    side_a = Placed(cell, kit.mos("pmos_w20_l0.5_ng2"), X(37.6), CASCODE_P)
    side_b = Placed(cell, kit.mos("pmos_w20_l0.5_ng2"), X(40.26), CASCODE_P)
    right = Placed(cell, kit.mos("pmos_w10_l0.5_ng1"), X(42.92), CASCODE_P)
    for dummy in (left, right):
        gate_pad(cell, dummy, 0, 0, "bottom")
        blob(cell, dummy, 0, 1, tie, CASCODE_P)
    for device in (side_a, side_b):
        bar_via(cell, device, 0, *PA_BAR)
        bar_via(cell, device, 2, *PA_BAR)
        bar_via(cell, device, 1, *A_BAR)
    bar(cell, X(34.6), X(39.75), *A_BAR)
    bar(cell, X(40.15), X(45.05), *A_BAR)
    bar(cell, X(37.5), X(39.75), *PA_BAR)
    bar(cell, X(40.15), X(42.4), *PA_BAR)

    vbpc = (side_a.gates[0][0], CASCODE_P - 0.58, side_b.gates[1][2], CASCODE_P - 0.18)
    poly_contact(cell, vbpc)
    cuts(cell, (vbpc[0] + 0.1, vbpc[1] + 0.02, vbpc[2] - 0.1, vbpc[3] - 0.02), METAL1, METAL2)
    rect(cell, METAL2, X(T_VBPC) - 0.2, VBPC_LINE[0], vbpc[2], VBPC_LINE[1])

    # XMPC, XMHA, XMHOLD, XMHN1
    diode = Placed(cell, kit.mos("pmos_w1_l3_ng1"), X(29.5), CASCODE_P)
    pad = gate_pad(cell, diode, 0, 0, "bottom", inset=0.15)
    extend(cell, diode, 0, tie, CASCODE_P)
    extend(cell, diode, 1, pad[1], CASCODE_P + 0.1)
    rect(cell, METAL1, pad[2] - 0.2, pad[1], diode.strips[1][2], pad[3])
    drop(cell, X(31.3), (pad[1] + pad[3]) / 2, METAL1, METAL2)

    hold_a = Placed(cell, kit.mos("pmos_w1_l0.5_ng1"), X(33.9), 52.8)
    extend(cell, hold_a, 0, tie, hold_a.activ[1])
    bar_via(cell, hold_a, 1, *A_BAR)
    pad = gate_pad(cell, hold_a, 0, 0, "top", inset=0.06)
    centre = (pad[1] + pad[3]) / 2
    drop(cell, X(34.49), centre, METAL1, METAL2)
    rect(cell, METAL2, X(T_ENA) - 0.2, pad[1], X(34.64), pad[3])
    drop(cell, X(T_ENA), centre, METAL2, METAL3)

    hold = Placed(cell, kit.mos("pmos_w2_l0.5_ng1"), X(44.7), 52.4)
    extend(cell, hold, 1, tie, hold.activ[1])
    bar_via(cell, hold, 0, *A_BAR)
    pad = gate_pad(cell, hold, 0, 0, "top", inset=0.06)
    gate_x = X(45.29)
    drop(cell, gate_x, (pad[1] + pad[3]) / 2, METAL1, METAL2)
    rect(cell, METAL2, gate_x - 0.2, pad[1] - 0.02, gate_x + 0.2, RDYA_LINE[1])
    rect(cell, METAL2, X(T_RDYA) - 0.2, RDYA_LINE[0], gate_x + 0.2, RDYA_LINE[1])
    drop(cell, X(T_RDYA), sum(RDYA_LINE) / 2, METAL2, METAL3)

    # XMHN1 stands on XMHOLD, both strips joined to its N1 and VIN in Metal1, and its gate
    # takes ENA on a Metal2 line between the rdya line and the pa bar.
    n1_hold = Placed(cell, kit.mos("pmos_w2_l0.5_ng1"), X(44.7), N1_HOLD)
    for index in (0, 1):
        extend(cell, n1_hold, index, hold.activ[3] - 0.1, n1_hold.activ[1] + 0.1)
    pad = gate_pad(cell, n1_hold, 0, 0, "bottom", inset=0.06)
    centre = (pad[1] + pad[3]) / 2
    drop(cell, gate_x, centre, METAL1, METAL2)
    rect(cell, METAL2, X(T_ENA) - 0.2, centre - 0.2, gate_x + 0.2, centre + 0.2)
    drop(cell, X(T_ENA), centre, METAL2, METAL3)

    # MIRROR AND BIAS HOLDS
    # XMHPA and XMHPB share a VIN strip, and pa and pb rise on Metal3 to the mirror's bars.
    # XMHC and XMHL share the next one: vbpc drops onto its line, and the leg leaves on Metal2
    # for its own trunk down to XMLN. All four gates take ENA on one Metal2 line.
    mirror_holds = Placed(cell, kit.mos("pmos_w2_l0.5_ng2"), X(19.0), CASCODE_P)
    bias_holds = Placed(cell, kit.mos("pmos_w2_l0.5_ng2"), X(25.3), CASCODE_P)
    for device in (mirror_holds, bias_holds):
        extend(cell, device, 1, tie, CASCODE_P + 0.1)
    lift_y = CASCODE_P + 0.4
    strip_lift(cell, mirror_holds, 0, lift_y, METAL3)
    strip_lift(cell, mirror_holds, 2, lift_y, METAL3)
    x = bias_holds.x(0)
    rect(cell, METAL1, x - 0.145, VBPC_LINE[0] + 0.05, x + 0.145, CASCODE_P + 0.05)
    cuts(cell, (x - 0.145, VBPC_LINE[0] + 0.05, x + 0.145, VBPC_LINE[1] - 0.05), METAL1, METAL2)
    strip_lift(cell, bias_holds, 2, lift_y, METAL2)
    rect(cell, METAL2, bias_holds.x(2) - 0.2, lift_y - 0.2, X(T_LEG_HOLD) + 0.2, lift_y + 0.2)
    drop(cell, X(T_LEG_HOLD), lift_y, METAL2, METAL3)
    enable_y = None
    for device in (mirror_holds, bias_holds):
        pad = gate_pad(cell, device, 0, 1, "top")
        enable_y = (pad[1] + pad[3]) / 2
        drop(cell, device.x(1), enable_y, METAL1, METAL2)
    rect(cell, METAL2, mirror_holds.x(1) - 0.2, enable_y - 0.2, X(T_ENA) + 0.2, enable_y + 0.2)
    drop(cell, X(T_ENA), enable_y, METAL2, METAL3)
    for x, net in ((T_PA_HOLD, "pa"), (T_PB_HOLD, "pb")):
        y = sum(MIRROR_BARS[net]) / 2
        trunk(cell, X(x), lift_y, y)
        drop(cell, X(x), y, METAL2, METAL3)

    # MIRROR
    mirror = Placed(cell, kit.mos("pmos_w100_l4_ng10"), X(0.0), MIRROR)
    a_pad = (mirror.gates[1][0], MIRROR - 0.58, mirror.gates[8][2], MIRROR - 0.18)
    poly_contact(cell, a_pad)
    lift(cell, X(T_A), (a_pad[1] + a_pad[3]) / 2, METAL1, METAL3)
    for finger, first, last in ((0, 0, 1), (9, 9, 10)):
        pad = gate_pad(cell, mirror, finger, finger, "top")
        blob(cell, mirror, first, last, mirror.activ[3], pad[3])
    for index, net in enumerate(MIRROR_NETS):
        bar_via(cell, mirror, index, *MIRROR_BARS[net])
    bar(cell, X(8.5), X(38.5), *MIRROR_BARS["pa"])
    bar(cell, X(17.2), X(41.8), *MIRROR_BARS["pb"])
    bar(cell, X(-0.1), X(44.2), *MIRROR_BARS["VIN"])

    # VBP MIRROR OUTPUTS
    unit_vbne = Placed(cell, kit.mos("pmos_w6_l2_ng1"), X(0.6), BIAS)        # XMB1
    ready = Placed(cell, kit.mos("pmos_w2_l2_ng1"), X(4.04), BIAS)           # XMRC
    unit_vbnc = Placed(cell, kit.mos("pmos_w6_l2_ng1"), X(15.6), BIAS)       # XMB2
    unit_tail = Placed(cell, kit.mos("pmos_w6_l2_ng1"), X(28.0), BIAS)       # XMT
    hold_tail = Placed(cell, kit.mos("pmos_w1_l0.5_ng1"), X(31.6), BIAS)     # XMHT
    top_tie = NTAP_HIGH[0] + 0.1
    for device, index in ((unit_vbne, 1), (ready, 1), (unit_vbnc, 0), (unit_tail, 0), (hold_tail, 1)):
        extend(cell, device, index, device.activ[3] - 0.1, top_tie)
    vbp = (unit_vbne.gates[0][0], BIAS - 0.58, unit_tail.gates[0][2], BIAS - 0.18)
    poly_contact(cell, vbp)
    lift(cell, X(T_VBPL), (vbp[1] + vbp[3]) / 2, METAL1, METAL3)

    bar_via(cell, unit_vbne, 0, 76.2, 76.8)
    rect(cell, METAL2, X(T_VBNE) - 0.2, 76.2, X(0.95), 76.8)
    drop(cell, X(T_VBNE), 76.5, METAL2, METAL3)
    bar_via(cell, ready, 0, 74.2, 74.8)
    rect(cell, METAL2, X(T_RDY) - 0.2, 74.2, X(4.4), 74.8)
    drop(cell, X(T_RDY), 74.5, METAL2, METAL3)
    strip_lift(cell, unit_vbnc, 1, 76.5, METAL3)
    strip_lift(cell, unit_tail, 1, 76.5, METAL3)
    bar_via(cell, hold_tail, 0, 73.7, 74.3)
    rect(cell, METAL2, X(T_TAIL) - 0.2, 73.7, X(31.95), 74.3)
    drop(cell, X(T_TAIL), 74.0, METAL2, METAL3)
    pad = gate_pad(cell, hold_tail, 0, 0, "top", inset=0.06)
    centre = (pad[1] + pad[3]) / 2
    drop(cell, X(32.19), centre, METAL1, METAL2)
    rect(cell, METAL2, X(31.99), pad[1] - 0.02, X(T_ENA) + 0.2, pad[3] + 0.02)
    drop(cell, X(T_ENA), centre, METAL2, METAL3)

    # BIAS LEG, PMOS
    # XMLD has its own gate bar, joined to the VBPL bar on Metal2, and XMLH's drain reaches it in Metal1.
    diode = Placed(cell, kit.mos("pmos_w12_l2_ng2"), X(34.2), BIAS)              # XMLD
    leg_hold = Placed(cell, kit.mos("pmos_w1_l0.5_ng1"), X(40.0), BIAS)         # XMLH
    for device, index in ((diode, 0), (diode, 2), (leg_hold, 1)):
        extend(cell, device, index, device.activ[3] - 0.1, top_tie)
    leg_bar = (diode.gates[0][0], BIAS - 0.58, diode.gates[1][2], BIAS - 0.18)
    poly_contact(cell, leg_bar)
    extend(cell, diode, 1, leg_bar[3] - 0.02, BIAS + 0.1)
    bar_y = (leg_bar[1] + leg_bar[3]) / 2
    extend(cell, leg_hold, 0, leg_bar[1] + 0.02, BIAS + 0.1)
    rect(cell, METAL1, leg_bar[2] - 0.1, leg_bar[1] + 0.02, leg_hold.strips[0][2], leg_bar[3] - 0.02)
    lift(cell, X(T_LEG), bar_y, METAL1, METAL3)
    drop(cell, X(30.0), bar_y, METAL1, METAL2)
    rect(cell, METAL2, X(30.0) - 0.2, bar_y - 0.2, X(T_LEG) + 0.2, bar_y + 0.2)
    pad = gate_pad(cell, leg_hold, 0, 0, "top", inset=0.06)
    gate_x = snap((pad[0] + pad[2]) / 2)
    drop(cell, gate_x, (pad[1] + pad[3]) / 2, METAL1, METAL2)
    rect(cell, METAL2, X(T_ENA) - 0.2, pad[1], gate_x + 0.2, pad[3])

    # VIN
    for rel in T_VIN:
        x = X(rel)
        via_stack(cell, (x - 0.2, NTAP_LOW[0], x + 0.2, NTAP_LOW[1] - 0.12), METAL1, METAL3)
        trunk(cell, x, NTAP_LOW[0] + 0.2, 81.0)
        drop(cell, x, sum(MIRROR_BARS["VIN"]) / 2, METAL2, METAL3)
        drop(cell, x, 81.0, METAL3, METAL4)
    for rel in (3.5, 6.5, 20.0, 27.0, 36.0, 42.0):
        via_stack(cell, (X(rel), HEIGHT - RAIL, X(rel) + 0.8, NTAP_HIGH[1]), METAL1, METAL4)

    # TRUNKS
    drop(cell, X(T_A), sum(A_BAR) / 2, METAL2, METAL3)
    drop(cell, X(T_N1), sum(A_BAR) / 2, METAL2, METAL3)
    for x, net in ((T_PA, "pa"), (T_PB, "pb")):
        y = sum(MIRROR_BARS[net]) / 2
        trunk(cell, X(x), sum(PA_BAR) / 2, y)
        drop(cell, X(x), sum(PA_BAR) / 2, METAL2, METAL3)
        drop(cell, X(x), y, METAL2, METAL3)
    drop(cell, X(T_VBPC), sum(VBPC_LINE) / 2, METAL2, METAL3)


# SOFT START
# XCSS sits on the VSS rail with XCRC stacked above it, their bottom plates joined on
# Metal5; the resistor fills the corner beside XCRC with both ends facing down.
RDY_LINE = (66.05, 66.45)
VREFR_LINE = (43.8, 44.2)


def terminals(cell):
    """The two Metal1 contact boxes of a resistor PCell, left to right."""
    return sorted(tuple(v for point in polygon.bounding_box() for v in point)
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == METAL1)


def draw_soft_start(cell, kit):
    X = x_of
    side = CAPS["XCSS"]
    place(cell, kit[cap_name(side)], 1.6, 1.2)
    place(cell, kit[cap_name(CAPS["XCRC"])], 1.6, 55.0)
    rect(cell, METAL5, 1.0, side + 1.8, 2.0, 54.4)
    rect(cell, METAL5, 1.0, 0.2, 54.2, 1.2)
    cuts(cell, (1.2, 0.2, 54.0, 1.0), METAL4, METAL5)

    # RDY
    top_plate(cell, (27.0, 66.0, 30.2, 67.64), (28.8, 66.0, 30.0, 67.64), (29.4, 66.82))
    rect(cell, METAL4, 28.8, RDY_LINE[0], X(T_RDY) + 0.2, RDY_LINE[1])
    drop(cell, 29.4, sum(RDY_LINE) / 2, METAL4, METAL5)
    drop(cell, X(T_RDY), sum(RDY_LINE) / 2, METAL3, METAL4)

    # RESISTOR
    origin = (31.0, 57.2)
    resistor = kit[RESISTOR]
    place(cell, resistor, *origin)
    ends = [(box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])
            for box in terminals(resistor)]
    for box in ends:
        rect(cell, METAL1, box[0], box[1] - 0.2, box[2], box[3])
        lift(cell, snap((box[0] + box[2]) / 2), snap(box[3] - 0.2), METAL1, METAL4)
    vrefr_x, vrefr_y = snap((ends[0][0] + ends[0][2]) / 2), snap(ends[0][3] - 0.2)
    vref_x, vref_y = snap((ends[1][0] + ends[1][2]) / 2), snap(ends[1][3] - 0.2)

    # VREFR
    rect(cell, METAL4, vrefr_x - 0.2, VREFR_LINE[0], vrefr_x + 0.2, vrefr_y + 0.2)
    rect(cell, METAL4, vrefr_x - 0.2, VREFR_LINE[0], X(T_VREFR) + 0.2, VREFR_LINE[1])
    drop(cell, X(T_VREFR), sum(VREFR_LINE) / 2, METAL3, METAL4)

    # VREF
    # The resistor's right end takes VREF on a Metal4 line to the VREF trunk, so the resistor
    # sits at VREF while the switch is open.
    rect(cell, METAL4, vref_x - 0.2, 54.6, vref_x + 0.2, vref_y + 0.2)
    rect(cell, METAL4, vref_x - 0.2, 54.6, X(T_VREF) + 0.2, 55.2)
    drop(cell, X(T_VREF), 54.9, METAL3, METAL4)

    # VREFS
    # XCSS's top plate leaves at its upper right corner on a Metal4 line to the vrefs riser.
    corner_x, corner_y = 1.6 + side, 1.2 + side
    top_plate(cell, (corner_x - 2.6, corner_y - 0.4, corner_x - 0.96, corner_y + 3.2),
              (corner_x - 2.4, corner_y + 1.4, corner_x - 1.16, corner_y + 3.2), (corner_x - 1.78, corner_y + 2.5))
    plate_y = corner_y + 1.7
    rect(cell, METAL4, corner_x - 2.4, plate_y - 0.3, VREFS_LEFT + 0.4, plate_y + 0.3)
    drop(cell, corner_x - 1.78, plate_y, METAL4, METAL5)
    drop(cell, VREFS_LEFT, plate_y, METAL3, METAL4)
    trunk(cell, VREFS_LEFT, plate_y, sum(VREFS_BAR) / 2)
    drop(cell, VREFS_LEFT, sum(VREFS_BAR) / 2, METAL2, METAL3)


# COMPENSATION
# Cc on the sb bar's end beside the sinks, C_N1 at the height of the N1 trunk; the N1
# port is taken off C_N1's far rim so that the plate itself carries N1 to the edge.
# Cc's top plate leaves over its upper rim, so the VSENSE line rises with its side.
N1_LINE = (39.55, 40.05)
CC_BOTTOM = 3.2


def block_width(cc_side):
    return snap(CC_RIM + 1.5 + cc_side)


def vsense_line(cc_side):
    top = CC_BOTTOM + cc_side
    return (snap(top + 1.25), snap(top + 1.75))


def draw_compensation(cell, kit, cc_side, cn1_side):
    X = x_of
    width = block_width(cc_side)
    place(cell, kit[cap_name(cc_side)], CC_RIM + 0.6, CC_BOTTOM)
    top = CC_BOTTOM + cc_side
    top_plate(cell, (112.0, top - 0.5, 113.64, top + 3.7), (112.2, top + 1.2, 113.44, top + 3.7),
              (112.82, top + 3.0))
    line = vsense_line(cc_side)
    rect(cell, METAL4, 112.4, line[0], 113.24, line[1])
    rect(cell, METAL3, 112.4, line[0], width, line[1])
    drop(cell, 112.82, sum(line) / 2, METAL3, METAL5)

    # The top plate's strap and the far-rim drop follow the plate's side, so C_N1 can be re-sized.
    side = cn1_side
    place(cell, kit[cap_name(side)], CC_RIM + 0.6, 35.6)
    y = sum(N1_LINE) / 2
    rim = CC_RIM + side + 1.2
    rect(cell, METAL4, X(T_N1) - 0.2, N1_LINE[0], CC_RIM + 0.55, N1_LINE[1])
    drop(cell, X(T_N1), y, METAL3, METAL4)
    drop(cell, CC_RIM + 0.3, y, METAL4, METAL5)
    rect(cell, METAL4, rim - 0.55, N1_LINE[0], rim - 0.05, N1_LINE[1])
    rect(cell, METAL3, rim - 0.55, N1_LINE[0], width, N1_LINE[1])
    drop(cell, rim - 0.3, y, METAL3, METAL5)

    island = 36.8 + side
    top_plate(cell, (106.0, island - 1.7, 107.64, island + 2.4), (106.2, island, 107.44, island + 2.4),
              (106.82, island + 1.7))
    rect(cell, METAL5, 106.2, island, 107.44, HEIGHT)
    cuts(cell, (106.2, HEIGHT - RAIL, 107.44, HEIGHT), METAL4, METAL5)


# TOP CELL

def draw(kit, name=CELL, cc_side=CC_SIDE, cn1_side=CN1_SIDE):
    X = x_of
    width = block_width(cc_side)
    cell = gdstk.Cell(name)
    rect(cell, METAL4, 0, 0, width, RAIL)
    rect(cell, METAL4, 0, HEIGHT - RAIL, width, HEIGHT)
    rect(cell, THICKGATEOX, RING[0] - 0.4, RING[1] - 0.4, X(46.6), HEIGHT - 0.4)
    draw_nmos(cell, kit)
    draw_pair(cell, kit)
    draw_logic(cell, kit)
    draw_pmos(cell, kit)
    draw_soft_start(cell, kit)
    draw_compensation(cell, kit, cc_side, cn1_side)

    # LONG TRUNKS
    trunks = [(T_VBNE, 10.95, 76.5), (T_ENB, 22.0, HEIGHT - 0.2), (T_RDY, 35.9, 74.5),
              (T_RDYA, 35.9, sum(RDYA_LINE) / 2), (T_VREFR, 34.0, sum(VREFR_LINE) / 2),
              (T_VREF, 54.9, HEIGHT - 0.2), (T_VBPL, 73.12, HEIGHT - 0.2), (T_VBPC, 28.6, sum(VBPC_LINE) / 2),
              (T_VBNC, 20.9, 76.5), (T_TAIL, sum(PAIR_BARS[PAIR_LOW]["T"]) / 2, 76.5),
              (T_ENA, 35.88, HEIGHT - 0.2), (T_VBN, 40.88, HEIGHT - 0.2),
              (T_LEG, 37.5, 73.12), (T_A, sum(DRAIN_N) / 2, MIRROR - 0.38), (T_N1, sum(DRAIN_N) / 2, 53.3)]
    for x, y0, y1 in trunks:
        trunk(cell, X(x), y0, y1)

    # PORTS
    pin(cell, "VSS", METAL4, (0, 0, width, RAIL))
    pin(cell, "VIN", METAL4, (0, HEIGHT - RAIL, width, HEIGHT))
    for name, x in (("VBPL", T_VBPL), ("VBN", T_VBN), ("ENA", T_ENA), ("ENB", T_ENB), ("VREF", T_VREF)):
        pin(cell, name, METAL3, (X(x) - 0.2, HEIGHT - 0.8, X(x) + 0.2, HEIGHT))
    pin(cell, "FB", METAL3, (X(T_FB) - 0.2, 0, X(T_FB) + 0.2, 0.8))
    line = vsense_line(cc_side)
    pin(cell, "VSENSE", METAL3, (width - 0.8, line[0], width, line[1]))
    pin(cell, "N1", METAL3, (width - 0.8, N1_LINE[0], width, N1_LINE[1]))
    return cell
