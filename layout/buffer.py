"""ldo_buffer: follower over the shunt mirror on the left, static pull-up in the VIN well on the right."""
import gdstk

from geometry import (GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKGATEOX, Placed, cuts, guard_ring,
                      mos_entry, mos_name, ntap, pin, poly_contact, rect, strip_via, via_stack)

PULL_UP_WIDTH = 216                # XMU, total width in um
PULL_UP_FINGERS = 36               # XMU, in two rows
PULL_UP_LENGTH = 2
FOLLOWER = ("p", 48, 0.45, 8)      # XMF
MIRROR = ("n", 16, 0.5, 8)         # XMD and XMS, 2 um fingers
MIRROR_DUMMY = ("n", 2, 0.5, 1)
DISABLE = ("p", 4, 0.45, 1)        # XMEN
HOLD = ("n", 1, 0.5, 2)            # XMZF on the fd side, XMIN on the enl side
INVERTER = ("p", 1, 0.5, 1)        # XMIP

TAP = 0.6                  # height of the NWell tie rows
TAP_GAP = 0.45             # tie Activ to PMOS Activ, so the tie clears the PMOS pSD
WELL = 0.62                # NWell enclosure and NWell space to ties inside ThickGateOx
CHANNEL = 0.7              # Activ space between the pull-up rows, holding the VBP poly bar
RING = 0.6                 # substrate ring width
RING_SIDE = 0.7            # ring to mirror Activ, sideways
RING_END = 0.9             # ring to mirror Activ, past the gate ends and pads
GROUP_GAP = 0.6            # Activ space between separate PCells
EDGE = 0.3                 # ThickGateOx margin at the block edge
RAIL = 2.0                 # Metal4 rails
GATE_BAR = 1.4             # Metal3 GATE port along the bottom edge
STRAP = 1.5                # Metal3 bus and strap width
PAD = 0.145                # half width of a Metal1 via pad on a strip


def pull_up_row(width, fingers):
    """One row of XMU, half its width and fingers."""
    if fingers % 2:
        raise SystemExit(f"ldo_buffer: XMU needs an even finger count for two rows, not {fingers}")
    half = width // 2 if width % 2 == 0 else width / 2
    return ("p", half, PULL_UP_LENGTH, fingers // 2)


def entries(up_width=PULL_UP_WIDTH, up_fingers=PULL_UP_FINGERS):
    devices = (pull_up_row(up_width, up_fingers), FOLLOWER, MIRROR, MIRROR_DUMMY, DISABLE, HOLD, INVERTER)
    return {mos_name(*d): mos_entry(*d) for d in devices}


ENTRIES = entries()


def centre(box):
    return (box[0] + box[2]) / 2


def extend(cell, strip, y):
    """Metal1 from a strip's end to y, to a tie row or a pad."""
    rect(cell, METAL1, strip[0], min(strip[1], y), strip[2], max(strip[3], y))


def draw(kit, name="ldo_buffer", up_width=PULL_UP_WIDTH, up_fingers=PULL_UP_FINGERS):
    cell = gdstk.Cell(name)

    # SHUNT MIRROR
    # Eight 2 um fingers, drains on the even strips: XMS on the outer four, XMD on the
    # middle one, so the 1:3 pair is centred. The dummies sit on their own Activ because
    # the end strips are XMS drains.
    ring_x0, ring_y0 = EDGE, EDGE
    x = ring_x0 + RING + RING_SIDE
    y = ring_y0 + RING + RING_END
    left_dummy = Placed(cell, kit.mos(mos_name(*MIRROR_DUMMY)), x, y)
    x = left_dummy.activ[2] + GROUP_GAP
    mirror = Placed(cell, kit.mos(mos_name(*MIRROR)), x, y)
    x = mirror.activ[2] + GROUP_GAP
    right_dummy = Placed(cell, kit.mos(mos_name(*MIRROR_DUMMY)), x, y)
    hold = Placed(cell, kit.mos(mos_name(*HOLD)), right_dummy.activ[2] + GROUP_GAP, y)
    nmos_top = mirror.activ[3]
    ring = (ring_x0, ring_y0, hold.activ[2] + RING_SIDE + RING, nmos_top + RING_END + RING)
    guard_ring(cell, ring, RING)

    for dummy in (left_dummy, right_dummy):
        gate = dummy.gates[0]
        poly_contact(cell, (gate[0], gate[1] - 0.44, gate[2], gate[1]))
        rect(cell, METAL1, dummy.strips[0][0], ring_y0 + RING, dummy.strips[1][2], dummy.activ[1])
    for index, strip in enumerate(mirror.strips):
        if index % 2:
            extend(cell, strip, ring_y0 + RING)

    gate_bar = (mirror.gates[0][0], nmos_top + 0.18, mirror.gates[-1][2], nmos_top + 0.62)
    poly_contact(cell, gate_bar)
    extend(cell, mirror.strips[4], gate_bar[1] + 0.02)
    mirror_bar = (y + 0.5, y + 1.5)
    for index in (0, 2, 6, 8):
        strip_via(cell, mirror.strips[index], mirror_bar[0] + 0.1, mirror_bar[1] - 0.1)

    # FD HOLD
    # XMZF and XMIN share the VSS strip, which rises to the ring. fd joins the mirror's gate
    # bar over the right dummy; both gate pads sit below, clear of the strips.
    extend(cell, hold.strips[1], ring[3] - RING + 0.05)
    rect(cell, METAL1, gate_bar[2] - 0.1, gate_bar[1] + 0.02, hold.strips[0][2], gate_bar[3] - 0.02)
    extend(cell, hold.strips[0], gate_bar[3] - 0.02)
    hold_pads = []
    for gate in hold.gates:
        pad = (gate[0], gate[1] - 0.44, gate[2], gate[1])
        poly_contact(cell, pad)
        landing = (pad[0] + 0.02, pad[1] + 0.02, pad[2] - 0.02, pad[3] - 0.02)
        via_stack(cell, landing, METAL1, METAL2)
        hold_pads.append(landing)
    enl_line = (y + 0.1, y + 0.4)
    strip_via(cell, hold.strips[2], *enl_line)
    rect(cell, METAL2, hold_pads[0][0], hold_pads[0][1], hold_pads[0][2], enl_line[1])
    enl_x = (ring[2] - 0.5, ring[2] - 0.2)
    rect(cell, METAL2, hold_pads[0][0], enl_line[0], enl_x[1], enl_line[1])

    # FOLLOWER
    # Its well is tied to GATE by a tie row below the fingers; the source strips drop
    # onto that row in Metal1.
    follower_well_y0 = ring[3] + WELL
    tap_y = follower_well_y0 + WELL
    follower = Placed(cell, kit.mos(mos_name(*FOLLOWER)), left_dummy.activ[0], tap_y + TAP + TAP_GAP)
    follower_tap = (follower.activ[0], tap_y, follower.activ[2], tap_y + TAP)
    ntap(cell, follower_tap, well=False)
    follower_well = (follower.activ[0] - WELL, follower_well_y0, follower.activ[2] + WELL, follower.activ[3] + WELL)
    rect(cell, NWELL, *follower_well)
    for index, strip in enumerate(follower.strips):
        if index % 2 == 0:
            extend(cell, strip, follower_tap[3])
    fd_bar = (follower.activ[1] + 2.0, follower.activ[1] + 4.0)
    for index, strip in enumerate(follower.strips):
        if index % 2:
            strip_via(cell, strip, fd_bar[0] + 0.1, fd_bar[1] - 0.1)
    rect(cell, METAL2, follower.strips[1][0] - 0.2, fd_bar[0], follower.strips[-2][2] + 0.2, fd_bar[1])
    n1_bar = (follower.gates[0][0], follower.activ[3] + 0.18, follower.gates[-1][2], follower.activ[3] + 0.62)
    poly_contact(cell, n1_bar)

    # FD AND GATE IN THE LEFT COLUMN
    # fd rises in Metal2 from the mirror's gate bar to the follower drains; GATE comes down
    # from the follower's tie row to the mirror's drain bar, which carries it to the bus.
    fd_x = follower.strips[3][0] - 0.05
    via_stack(cell, (fd_x, gate_bar[1] + 0.02, fd_x + 0.4, gate_bar[3] - 0.02), METAL1, METAL2)
    rect(cell, METAL2, fd_x, gate_bar[1] + 0.02, fd_x + 0.4, fd_bar[0] + 0.1)
    tie_x = follower.activ[2] - 0.7
    via_stack(cell, (tie_x, follower_tap[1], tie_x + 0.6, follower_tap[3]), METAL1, METAL2)
    rect(cell, METAL2, tie_x, mirror_bar[0], tie_x + 0.6, follower_tap[3])

    # PULL-UP AND DISABLE
    # Two rows of half the fingers each in the VIN well, the upper one mirrored so that both
    # rows' gates meet on the VBP bar in the channel. XMEN stands at the left end of the lower row.
    well_x0 = ring[2] + WELL
    tap_y0 = GATE_BAR + 0.3
    row_y = tap_y0 + TAP + TAP_GAP
    disable = Placed(cell, kit.mos(mos_name(*DISABLE)), well_x0 + WELL, row_y)
    row_x = disable.activ[2] + GROUP_GAP
    pull_up = kit.mos(mos_name(*pull_up_row(up_width, up_fingers)))
    lower = Placed(cell, pull_up, row_x, row_y)
    upper_y = lower.activ[3] + CHANNEL
    upper = Placed(cell, pull_up, row_x, upper_y, mirror=True)
    right = lower.activ[2]
    low_tap = (disable.activ[0], tap_y0, right, tap_y0 + TAP)
    high_tap = (disable.activ[0], upper.activ[3] + TAP_GAP, right, upper.activ[3] + TAP_GAP + TAP)
    for box in (low_tap, high_tap):
        ntap(cell, box, well=False)
    vin_well = (well_x0, low_tap[1] - WELL, right + WELL, high_tap[3] + WELL)
    rect(cell, NWELL, *vin_well)
    rect(cell, PSD, disable.activ[0] - 0.18, row_y - 0.4, right + 0.18, upper.activ[3] + 0.4)

    # ENL INVERTER
    # XMIP stands over XMEN with its gate joined to XMEN's enable pad in poly, its source
    # bridged to the first VIN strip of the lower pull-up row. enl comes down on Metal2 at
    # the ring's edge to XMZF's gate and XMIN's drain.
    inverter_y = disable.activ[3] + 0.62 + 0.35
    inverter = Placed(cell, kit.mos(mos_name(*INVERTER)), disable.gates[0][0] - 0.34, inverter_y)
    rect(cell, GATPOLY, inverter.gates[0][0], disable.activ[3] + 0.5, inverter.gates[0][2], inverter.gates[0][1] + 0.01)

    # Row bars: GATE on Metal2 over the middle of each row; VIN strips drop onto the tie rows.
    lower_bar = (row_y + 1.5, row_y + 4.5)
    upper_bar = (upper.activ[3] - 4.5, upper.activ[3] - 1.5)
    for row, bar, tap in ((lower, lower_bar, low_tap), (upper, upper_bar, high_tap)):
        for index, strip in enumerate(row.strips):
            if index % 2:
                strip_via(cell, strip, bar[0] + 0.1, bar[1] - 0.1)
            else:
                extend(cell, strip, tap[3] if row is lower else tap[1])

    # XMEN: source onto the lower tie row, drain onto the lower GATE bar, gate pad above it
    # running out to the left for ENA.
    extend(cell, disable.strips[0], low_tap[3])
    strip_via(cell, disable.strips[1], lower_bar[0] + 0.1, disable.activ[3] - 0.1)
    enable_pad = (well_x0 - 0.5, disable.activ[3] + 0.18, disable.gates[0][2], disable.activ[3] + 0.62)
    poly_contact(cell, enable_pad)
    enable_via = (enable_pad[0] + 0.02, enable_pad[1] + 0.02, enable_pad[0] + 0.42, enable_pad[3] - 0.02)

    # XMIP's source to the first VIN strip; enl and ENA run down to the hold pair on Metal2.
    bridge = (inverter.activ[1] + 0.45, inverter.activ[1] + 0.85)
    rect(cell, METAL1, inverter.strips[1][0], bridge[0], lower.strips[0][2], bridge[1])
    enl_top = (inverter.activ[1] + 0.05, inverter.activ[1] + 0.4)
    strip_via(cell, inverter.strips[0], *enl_top)
    rect(cell, METAL2, enl_x[0], enl_top[0], inverter.x(0) + 0.145, enl_top[1])
    rect(cell, METAL2, enl_x[0], enl_line[0], enl_x[1], enl_top[1])
    rect(cell, METAL2, enable_via[0], hold_pads[1][1], enable_via[2], enable_via[3])
    rect(cell, METAL2, hold_pads[1][0], hold_pads[1][1], enable_via[2], hold_pads[1][3])

    # VBP channel bar joining every pull-up gate of both rows
    channel = (lower.activ[3] + 0.18, upper.activ[1] - 0.18)
    first, last = lower.gates[0][0], lower.gates[-1][2]
    poly_contact(cell, (first, channel[0], last, channel[1]))
    middle = (channel[0] + channel[1]) / 2
    vbp_x = well_x0 - 0.5
    rect(cell, METAL2, vbp_x, middle - 0.45, last, middle + 0.45)
    cuts(cell, (first + 0.5, middle - 0.13, last - 0.5, middle + 0.13), METAL1, METAL2, margin_y=0.035)

    # GATE BUS
    # Metal3 over the first pull-up fingers, from the bottom port up through both row bars
    # and the mirror's drain bar.
    bus = (row_x, 0.0, row_x + STRAP, upper_bar[1])
    rect(cell, METAL3, *bus)
    last_drain = lower.strips[-1] if len(lower.strips) % 2 == 0 else lower.strips[-2]
    rect(cell, METAL2, disable.strips[1][0] - 0.1, lower_bar[0], last_drain[2] + 0.2, lower_bar[1])
    rect(cell, METAL2, bus[0], upper_bar[0], last_drain[2] + 0.2, upper_bar[1])
    for y0, y1 in (lower_bar, upper_bar):
        cuts(cell, (bus[0], y0, bus[2], y1), METAL2, METAL3)

    # The mirror's drain bar turns to Metal3 over its last source strip, so the enable lines
    # of the hold pair pass under it on Metal2.
    rect(cell, METAL2, mirror.strips[0][0] - 0.1, mirror_bar[0], mirror.strips[8][2] + 0.2, mirror_bar[1])
    link = (mirror.strips[7][0] - 0.2, mirror.strips[7][2] + 0.2)
    cuts(cell, (link[0], mirror_bar[0], link[1], mirror_bar[1]), METAL2, METAL3)
    rect(cell, METAL3, link[0], mirror_bar[0], bus[2], mirror_bar[1])

    # VIN STRAPS
    # Metal3 from the lower tie row to the upper one, which stacks straight up to the rail.
    width = vin_well[2]
    top = vin_well[3] + 0.3
    vin_rail = (0, top - RAIL, width, top)
    for strap_x in (row_x + 0.45 * (right - row_x), right - STRAP):
        via_stack(cell, (strap_x, low_tap[1], strap_x + STRAP, low_tap[3]), METAL1, METAL3)
        rect(cell, METAL3, strap_x, low_tap[1], strap_x + STRAP, high_tap[3])
    via_stack(cell, high_tap, METAL1, METAL4)

    # VSS AND RAILS
    # The ring's stack to the rail stops at the right dummy, where the GATE port begins: the
    # pass array's gate rises into the port there, under the hold pair.
    vss_rail = (0, 0, width, RAIL)
    gate_x = right_dummy.activ[2] + 1.0
    via_stack(cell, (ring[0] + RING, ring[1], gate_x - 0.4, ring[1] + RING), METAL1, METAL4)
    pin(cell, "VIN", METAL4, vin_rail)
    pin(cell, "VSS", METAL4, vss_rail)

    # PORTS
    # GATE along the bottom edge under the VSS rail; N1, VBP and ENA leave on Metal3
    # to the left, where the error amplifier sits.
    pin(cell, "GATE", METAL3, (gate_x, 0, width, GATE_BAR))
    n1_via = (n1_bar[0] + 0.02, n1_bar[1] + 0.02, n1_bar[0] + 0.62, n1_bar[3] - 0.02)
    via_stack(cell, n1_via, METAL1, METAL3)
    rect(cell, METAL3, 0, n1_via[1], n1_via[2], n1_via[3])
    pin(cell, "N1", METAL3, (0, n1_via[1], 1.0, n1_via[3]))

    via_stack(cell, enable_via, METAL1, METAL3)
    rect(cell, METAL3, 0, enable_via[1], enable_via[2], enable_via[3])
    pin(cell, "ENA", METAL3, (0, enable_via[1], 1.0, enable_via[3]))

    vbp_via = (vbp_x, middle - 0.3, vbp_x + 0.6, middle + 0.3)
    via_stack(cell, vbp_via, METAL2, METAL3)
    rect(cell, METAL3, 0, vbp_via[1], vbp_via[2], vbp_via[3])
    pin(cell, "VBP", METAL3, (0, vbp_via[1], 1.0, vbp_via[3]))

    rect(cell, THICKGATEOX, 0, 0, width, top)
    return cell
