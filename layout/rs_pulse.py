"""The retimed pulse generator."""

import math

import gdstk

from kit import (GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN,
                 METAL3_TEXT, NSD, NWELL, PSD, VIA1, VIA1_SIZE, VIA2, finger_strips, gate_fingers, pin,
                 poly_contact, rect, square, tap, via1)

VIA_HALF = 0.145   # Via1 or Via2 centre to the end of its Metal2 or Metal3


def mos(kind, w, l=0.13):
    name = f"pulse_{kind}_{w}_{l}".replace(".", "p")
    return (name, kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"})


# Unit columns, left to right: upper p device, lower n device, gate contact side
COLUMNS = [
    (mos("pmos", 1.2), mos("nmos", 0.6), "left"),     # tap inverter
    (mos("pmos", 1.2), mos("nmos", 0.4), "left"),     # copy of the tap for the previous unit
    (mos("pmos", 1.2), mos("nmos", 0.5), "left"),     # gate input tapn
    (mos("pmos", 1.2), mos("nmos", 1.5), "left"),     # gate input tapnext
    (mos("pmos", 1.2), mos("nmos", 0.3), "left"),     # gate input dis
    (mos("pmos", 0.6), mos("nmos", 0.3), "right"),    # enable inverter
    (None, mos("nmos", 2.0), "left"),                 # term pull-down
]
Q_INVERTER = (mos("pmos", 0.6), mos("nmos", 0.3))

# One half of the latch, feet and drivers, from the outer end to the middle: device, gate, strips left to right.
# The reset half is its mirror image, where own is lqb, other is lq, out is pqb and outo is pq.
HALF = [
    (mos("pmos", 6.0), "outo", ["out", "pa"]),
    (mos("pmos", 6.0), "dn", ["pa", "vdda"]),
    (mos("pmos", 2.0), "fm", ["vdda", "foot"]),
    (mos("pmos", 0.6), "win", ["fm", "vdda"]),
    (mos("pmos", 0.6), "own", ["vdda", "fm"]),
    (mos("pmos", 2.4), "own", ["vdda", "dn"]),
    (mos("nmos", 1.0), "outo", ["out", "vss"]),
    (mos("nmos", 3.0), "dn", ["vss", "out"]),
    (mos("nmos", 4.0), "fm", ["vss", "foot"]),
    (mos("nmos", 1.0), "win", ["vss", "fx"]),
    (mos("nmos", 1.0), "own", ["fx", "fm"]),
    (mos("nmos", 1.2), "own", ["vss", "dn"]),
    (mos("nmos", 3.0), "node", ["vss", "la"]),
    (mos("nmos", 3.0), "other", ["la", "own"]),
    (mos("pmos", 2.0), "node", ["own", "vdda"]),
    (mos("pmos", 2.0), "other", ["vdda", "own"]),
    (mos("pmos", 3.0), "other", ["node", "vdda"]),
    (mos("pmos", 0.3, 0.5), "vss", ["vdda", "node"]),
]
NAMES = {
    "set": {"own": "lq", "other": "lqb", "out": "pq", "outo": "pqb", "node": "sn", "foot": "sf", "win": "tb2"},
    "reset": {"own": "lqb", "other": "lq", "out": "pqb", "outo": "pq", "node": "rn", "foot": "rf", "win": "tb10"},
}

# Kit devices drawn through KLayout
DEVICES = list({device[0]: device for device in [part for column in COLUMNS for part in column[:2] if part]
                + list(Q_INVERTER) + [part[0] for part in HALF]}.values())
KINDS = {name: kind for name, kind, _ in DEVICES}

# Unit floor plan, um
UNIT_WIDTH = 8.11
COLUMN_X = [0.5 + 1.05 * index for index in range(len(COLUMNS))]
VSS_RAIL = (0.0, 0.5)
N_TOP, GATE_Y, P_BOTTOM = 3.0, 3.4, 3.8
VDDA_RAIL = (5.2, 5.8)
LINK_Y = 5.5
Q_P_BOTTOM, Q_GATE_Y, Q_N_BOTTOM = 6.2, 7.2, 7.6
TOP_RAIL = (8.3, 8.8)
PULSE_Y = N_TOP - VIA_HALF
NODE_Y, FOOT_Y = 2.3, 1.15

# Drop points from the unit row into the channel, as (unit, x in the unit). The node and foot drops sit in the
# gaps between columns, mirror images of each other about the middle of the row.
GAPS = [x + 0.93 for x in COLUMN_X]
DROPS = {"sn": (7, GAPS[4]), "sf": (7, GAPS[3]), "rn": (10, GAPS[1]), "rf": (10, GAPS[2]),
         "tb2": (2, COLUMN_X[1] + 0.15), "tb10": (10, COLUMN_X[1] + 0.15)}

# Periphery
GAP = 0.8          # Activ to Activ between devices
LANE = 0.4         # gate riser left of its device
TIE_SPACING = 12.0
PITCH = 0.5        # Metal3 track pitch
MIDDLE = 3.0       # free space each side of the middle for the crossovers
PRIORITY = ["own", "la", "other", "dn", "out", "fm", "outo", "fx", "pa", "vdda", "vss", "node", "foot", "win"]
ON_TOP = ["node", "foot", "win"]


def left(x):
    return x + 0.15


def right(x):
    return x + 0.66


def strip(cell, x, y0, y1):
    rect(cell, METAL1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def riser(cell, x, y0, y1, layer=METAL2):
    rect(cell, layer, x - 0.1, min(y0, y1) - VIA_HALF, x + 0.1, max(y0, y1) + VIA_HALF)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA1_SIZE)
    rect(cell, METAL2, x - 0.1, y - VIA_HALF, x + 0.1, y + VIA_HALF)
    rect(cell, METAL3, x - VIA_HALF, y - 0.1, x + VIA_HALF, y + 0.1)


def stack(cell, x, y):
    """Via1 and Via2 on one spot, from Metal1 to Metal3, on a Metal2 pad of the minimum area."""
    via1(cell, x, y)
    via2(cell, x, y)
    rect(cell, METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def column(cell, pcells, x, lower, upper, lower_top, upper_bottom, side):
    """A lower device ending at lower_top and an upper one from upper_bottom on one poly line, contacted in the gap."""
    pad_y = (lower_top + upper_bottom) / 2
    if lower:
        device = pcells[lower[0]]
        cell.add(gdstk.Reference(device, (x, lower_top - finger_strips(device)[0][2])))
    if upper:
        cell.add(gdstk.Reference(pcells[upper[0]], (x, upper_bottom)))
    rect(cell, GATPOLY, x + 0.34, lower_top + 0.17, x + 0.47, upper_bottom - 0.17 if upper else pad_y + 0.15)
    if side == "left":
        rect(cell, GATPOLY, x, pad_y - 0.15, x + 0.47, pad_y + 0.15)
        poly_contact(cell, left(x), pad_y)
    else:
        rect(cell, GATPOLY, x + 0.34, pad_y - 0.15, x + 0.81, pad_y + 0.15)
        poly_contact(cell, right(x), pad_y)


def height(pcells, device):
    return finger_strips(pcells[device[0]])[0][2]


def draw_unit(pcells):
    """One pulse gate with its tap buffers, enable inverter and term pull-down, in seven gate columns."""
    cell = gdstk.Cell("rs_pulse_unit")
    width = UNIT_WIDTH
    x = COLUMN_X

    # Draw the rails with their ties and one well over the p devices
    tap(cell, 0, VSS_RAIL[0] + 0.1, width, VSS_RAIL[1] - 0.1, PSD)
    rect(cell, METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    tap(cell, 0, VDDA_RAIL[0] + 0.15, width, VDDA_RAIL[1] - 0.15, NSD)
    rect(cell, METAL1, 0, VDDA_RAIL[0], width, VDDA_RAIL[1])
    tap(cell, 0, TOP_RAIL[0] + 0.1, width, TOP_RAIL[1] - 0.1, PSD)
    rect(cell, METAL1, 0, TOP_RAIL[0], width, TOP_RAIL[1])
    rect(cell, NWELL, 0, P_BOTTOM - 0.31, width, Q_P_BOTTOM + 0.91)

    # Place the columns
    for column_x, (p_device, n_device, side) in zip(x, COLUMNS):
        column(cell, pcells, column_x, n_device, p_device, N_TOP, P_BOTTOM, side)
    n_bottom = [N_TOP - height(pcells, n_device) for _, n_device, _ in COLUMNS]
    p_top = [P_BOTTOM + height(pcells, p_device) if p_device else None for p_device, _, _ in COLUMNS]

    # Take the sources to the rails
    for index, side in ((0, left), (1, left), (2, left), (3, left), (4, left), (5, right)):
        strip(cell, side(x[index]), VSS_RAIL[1] - 0.01, n_bottom[index] + 0.01)
    for index, side in ((0, left), (1, left), (4, right), (5, right)):
        strip(cell, side(x[index]), p_top[index] - 0.01, VDDA_RAIL[0] + 0.01)

    # Join the tap inverter's drains and run tapn along the gap to its two gates
    strip(cell, right(x[0]), N_TOP - 0.01, P_BOTTOM + 0.01)
    rect(cell, METAL1, right(x[0]) - 0.08, GATE_Y - 0.105, left(x[2]), GATE_Y + 0.105)

    # Join the copy's drains in Metal2 and carry them up to the link to the previous unit
    via1(cell, right(x[1]), N_TOP - VIA_HALF)
    via1(cell, right(x[1]), P_BOTTOM + VIA_HALF)
    riser(cell, right(x[1]), N_TOP - VIA_HALF, LINK_Y)
    via2(cell, right(x[1]), LINK_Y)
    rect(cell, METAL3, 0, LINK_Y - 0.1, right(x[1]) + VIA_HALF, LINK_Y + 0.1)

    # Bring tapnext from the next unit down to its gate
    via1(cell, left(x[3]), GATE_Y)
    riser(cell, left(x[3]), GATE_Y, LINK_Y)
    via2(cell, left(x[3]), LINK_Y)
    rect(cell, METAL3, left(x[3]) - VIA_HALF, LINK_Y - 0.1, width, LINK_Y + 0.1)

    # Chain the p stack of the gate
    jumper_y = P_BOTTOM + 0.6
    for index in (2, 3):
        rect(cell, METAL1, right(x[index]) - 0.08, jumper_y - 0.1, left(x[index + 1]) + 0.08, jumper_y + 0.1)

    # Join the pulse node in Metal2 along the tops of the n drains and take it to the pull-down's gate
    via1(cell, left(x[2]), P_BOTTOM + VIA_HALF)
    riser(cell, left(x[2]), PULSE_Y, P_BOTTOM + VIA_HALF)
    for index in (2, 3, 4):
        via1(cell, right(x[index]), PULSE_Y)
    rect(cell, METAL2, left(x[2]) - 0.1, PULSE_Y - 0.1, left(x[6]) + 0.1, PULSE_Y + 0.1)
    riser(cell, left(x[6]), PULSE_Y, GATE_Y)
    via1(cell, left(x[6]), GATE_Y)

    # Join the enable inverter's drains and run dis along the gap to its gate
    strip(cell, left(x[5]), N_TOP - 0.01, P_BOTTOM + 0.01)
    rect(cell, METAL1, left(x[4]), GATE_Y - 0.105, left(x[5]) + 0.08, GATE_Y + 0.105)

    # Bring the term's foot and node up to the Metal3 lines that cross the row
    stack(cell, left(x[6]), FOOT_Y)
    stack(cell, right(x[6]), NODE_Y)
    return cell


def draw_q_inverter(pcells):
    """The VDDA inverter of a reset unit's q, above the unit's vdda rail, its output at the enable's contact."""
    cell = gdstk.Cell("rs_pulse_qinv")
    x = COLUMN_X[5]
    p_device, n_device = Q_INVERTER
    p_top = Q_P_BOTTOM + height(pcells, p_device)
    column(cell, pcells, x, p_device, n_device, p_top, Q_N_BOTTOM, "left")
    strip(cell, left(x), VDDA_RAIL[1] - 0.01, Q_P_BOTTOM + 0.01)
    strip(cell, left(x), Q_N_BOTTOM + height(pcells, n_device) - 0.01, TOP_RAIL[0] + 0.01)
    strip(cell, right(x), p_top - 0.01, Q_N_BOTTOM + 0.01)
    via1(cell, right(x), Q_P_BOTTOM + VIA_HALF)
    riser(cell, right(x), GATE_Y, Q_P_BOTTOM + VIA_HALF)
    via1(cell, right(x), GATE_Y)
    via1(cell, left(x), Q_GATE_Y)
    return cell


def place_row(cell, pcells, parts, x):
    """Place devices hanging from y = 0, left to right, with a tie at each change of well and every TIE_SPACING.

    Every strip and gate ends in a Via1 for a Metal2 riser up to the channel. Returns the risers as (net, x, y)
    and the right end of the row."""
    risers = []
    runs = []
    last_tie = {}

    def add_tie(x, pmos):
        tap(cell, x, -0.6, x + 0.36, 0, NSD if pmos else PSD)
        square(cell, VIA1, x + 0.18, -0.3, VIA1_SIZE)
        risers.append(("vdda" if pmos else "vss", x + 0.18, -0.3))
        last_tie[pmos] = x
        if not runs or runs[-1][0] != pmos:
            runs.append([pmos, x, x + 0.36, 0.6])
        runs[-1][2] = x + 0.36
        return x + 0.36

    for device, gate, nets in parts:
        name = device[0]
        pmos = KINDS[name] == "pmos"

        # Tie the well or substrate where needed
        if not runs or runs[-1][0] != pmos or x - last_tie.get(pmos, -1e9) > TIE_SPACING:
            x = add_tie(x + GAP, pmos)

        # Place the device and bring up its strips
        x += GAP
        pcell = pcells[name]
        strips = finger_strips(pcell)
        device_height = strips[0][2]
        cell.add(gdstk.Reference(pcell, (x, -device_height)))
        for (strip_x, _, _), net in zip(strips, nets):
            rect(cell, METAL1, x + strip_x - 0.105, -0.45, x + strip_x + 0.105, 0)
            square(cell, VIA1, x + strip_x, -VIA_HALF, VIA1_SIZE)
            risers.append((net, x + strip_x, -VIA_HALF))

        # Join the gate fingers above the channel and take the gate out to the lane on the left
        gates = gate_fingers(pcell)
        gate_top = gates[0][2] - device_height
        pad_y = gate_top + 0.27
        pad_x = x + (gates[0][0] + gates[-1][1]) / 2
        rect(cell, GATPOLY, x + gates[0][0], gate_top - 0.01, x + gates[-1][1], pad_y + 0.15)
        poly_contact(cell, pad_x, pad_y)
        rect(cell, METAL1, x - LANE - 0.105, pad_y - 0.155, pad_x, pad_y + 0.155)
        square(cell, VIA1, x - LANE, pad_y, VIA1_SIZE)
        risers.append((gate, x - LANE, pad_y))

        x += max(strip[0] for strip in strips) + 0.15
        runs[-1][2] = x
        runs[-1][3] = max(runs[-1][3], device_height)

    # Draw one well over each run of p devices
    for pmos, x0, x1, depth in runs:
        if pmos:
            rect(cell, NWELL, x0 - 0.31, -depth - 0.31, x1 + 0.31, 0.31)
    return risers, x


def pack(spans, base):
    """Give each net the lowest track that it shares with no overlapping net, in PRIORITY order.

    The nets that come down from the row take the top tracks, so that their drops pass over the lower risers."""
    tracks = {}
    taken = []
    floor = 0
    for net in PRIORITY:
        x0, x1 = spans[net]
        if net == ON_TOP[0]:
            floor = len(taken)
        for index in range(floor, len(taken)):
            if all(x1 + 0.6 < a or x0 - 0.6 > b for a, b in taken[index]):
                break
        else:
            index = len(taken)
            taken.append([])
        taken[index].append((x0, x1))
        tracks[net] = base + index * PITCH
    return tracks, base + len(taken) * PITCH


def side_spans(risers, drops, middle, centre):
    """Spans of each net of one half in the half's own x, with its drops and the ends that it must reach."""
    spans = {}
    for net, x, _ in risers:
        span = spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
    for net, x in drops.items():
        spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
    for net in ("own", "other", "out", "outo"):
        spans[net][1] = -middle + 0.4
    for net in ("vdda", "vss"):
        spans[net] = [-centre - 1.5, 0.0]
    return spans


def crossover(cell, centre, y_a, y_b, near, far, reach):
    """Swap two tracks at the middle: left y_a goes on at y_b, left y_b goes on at y_a.

    The first net changes track through Metal2 at centre + near; the second passes under it in Metal1 between
    centre - far and centre + far."""
    rect(cell, METAL3, centre - reach, y_a - 0.1, centre + near + VIA_HALF, y_a + 0.1)
    rect(cell, METAL3, centre + near - VIA_HALF, y_b - 0.1, centre + reach, y_b + 0.1)
    via2(cell, centre + near, y_a)
    via2(cell, centre + near, y_b)
    riser(cell, centre + near, y_a, y_b)
    rect(cell, METAL3, centre - reach, y_b - 0.1, centre - far + VIA_HALF, y_b + 0.1)
    rect(cell, METAL3, centre + far - VIA_HALF, y_a - 0.1, centre + reach, y_a + 0.1)
    stack(cell, centre - far, y_b)
    via1(cell, centre + far, y_b)
    via2(cell, centre + far, y_a)
    riser(cell, centre + far, y_a, y_b)
    rect(cell, METAL1, centre - far, y_b - 0.1, centre + far, y_b + 0.1)


def draw(pcells):
    """Eighteen units in a row under the line's taps, the set half of the periphery below the set units and its
    mirror image below the reset units."""
    top = gdstk.Cell("rs_pulse")
    unit = draw_unit(pcells)
    q_inverter = draw_q_inverter(pcells)
    width = UNIT_WIDTH
    count = 18
    centre = 9 * width
    row_end = count * width
    x = COLUMN_X

    # Place the units, a dummy at each end
    for index in range(count):
        origin = index * width
        top.add(gdstk.Reference(unit, (origin, 0)))

        # Tap from the top edge, or the dummy's tap tied to vss through its own n source
        tap_x = origin + left(x[0])
        if index == 0:
            strip(top, tap_x, N_TOP - 0.01, GATE_Y)
        else:
            via1(top, tap_x, GATE_Y)
            riser(top, tap_x, GATE_Y, TOP_RAIL[1] - VIA_HALF)
            pin(top, (METAL2, METAL2_PIN, METAL2_TEXT), f"t{index}", tap_x - 0.1, TOP_RAIL[1] - 0.4, tap_x + 0.1,
                TOP_RAIL[1])

        # Enable straight from q, through the q inverter, or tied to vss in a dummy
        enable_x = origin + right(x[5])
        if index in (0, count - 1):
            strip(top, enable_x, N_TOP - 0.01, GATE_Y)
        elif index <= 8:
            via1(top, enable_x, GATE_Y)
            riser(top, enable_x, GATE_Y, TOP_RAIL[1] - VIA_HALF)
            pin(top, (METAL2, METAL2_PIN, METAL2_TEXT), f"q{index}", enable_x - 0.1, TOP_RAIL[1] - 0.4,
                enable_x + 0.1, TOP_RAIL[1])
        else:
            top.add(gdstk.Reference(q_inverter, (origin, 0)))
            q_x = origin + left(x[5])
            riser(top, q_x, Q_GATE_Y, TOP_RAIL[1] - VIA_HALF)
            pin(top, (METAL2, METAL2_PIN, METAL2_TEXT), f"q{index}", q_x - 0.1, TOP_RAIL[1] - 0.4, q_x + 0.1,
                TOP_RAIL[1])

    # Run sn, rn and the two feet straight through the term pull-downs
    for first, last, node, foot in ((0, 8, "sn", "sf"), (9, 17, "rn", "rf")):
        rect(top, METAL3, first * width + right(x[6]) - VIA_HALF, NODE_Y - 0.1, last * width + right(x[6]) + VIA_HALF,
             NODE_Y + 0.1)
        rect(top, METAL3, first * width + left(x[6]) - VIA_HALF, FOOT_Y - 0.15, last * width + left(x[6]) + VIA_HALF,
             FOOT_Y + 0.15)

    # Tie the last dummy's tapnext to vss past the end of the row
    tie_x = row_end + 0.05
    rect(top, METAL3, row_end - 0.1, LINK_Y - 0.1, tie_x + VIA_HALF, LINK_Y + 0.1)
    via2(top, tie_x, LINK_Y)
    riser(top, tie_x, sum(VSS_RAIL) / 2, LINK_Y)
    via1(top, tie_x, sum(VSS_RAIL) / 2)

    # Carry the rails past both ends of the row, where they come down to the channel
    supply_x = {"vss": (-0.6, row_end + 0.6), "vdda": (-1.25, row_end + 1.25)}
    for x0, x1 in ((-1.0, 0.0), (row_end, row_end + 1.0)):
        rect(top, METAL1, x0, VSS_RAIL[0], x1, VSS_RAIL[1])
        rect(top, METAL1, x0, TOP_RAIL[0], x1, TOP_RAIL[1])
    for x0, x1 in ((-1.6, 0.0), (row_end, row_end + 1.6)):
        rect(top, METAL1, x0, VDDA_RAIL[0], x1, VDDA_RAIL[1])
    rect(top, NWELL, -0.6, P_BOTTOM - 0.31, row_end + 0.6, Q_P_BOTTOM + 0.91)
    pin(top, (METAL1, METAL1_PIN, METAL1_TEXT), "vss", -1.0, VSS_RAIL[0], -0.2, VSS_RAIL[1])
    pin(top, (METAL1, METAL1_PIN, METAL1_TEXT), "vdda", -1.6, VDDA_RAIL[0], -0.8, VDDA_RAIL[1])

    # Draw the periphery half once, ending short of the middle where no drop from the row meets a riser
    half = gdstk.Cell("rs_pulse_half")
    risers, right_end = place_row(half, pcells, HALF, 0.0)
    drop_x = {net: unit_index * width + unit_x - centre for net, (unit_index, unit_x) in DROPS.items()}
    drops = {side: {role: drop_x[net] * (1 if side == "set" else -1) for role, net in names.items() if net in drop_x}
             for side, names in NAMES.items()}
    middle = MIDDLE
    while True:
        shift = -middle - right_end
        half_risers = [(net, rx + shift, ry) for net, rx, ry in risers]
        spans = {side: side_spans(half_risers, drops[side], middle, centre) for side in NAMES}
        union = {net: [min(spans["set"][net][0], spans["reset"][net][0]), max(spans["set"][net][1],
                                                                                spans["reset"][net][1])]
                 for net in spans["set"]}
        row_top = max(ry for _, _, ry in half_risers) + 0.155 + 0.45
        tracks, channel_top = pack(union, row_top)
        if not any(abs(rx - drop) < 0.45 and tracks[net] >= tracks[role] - PITCH
                   for side in NAMES for role, drop in drops[side].items() for net, rx, _ in half_risers):
            break
        middle += 0.05
    half_row = gdstk.Cell("rs_pulse_half_row")
    half_row.add(gdstk.Reference(half, (shift, 0)))

    # Take every riser of the half up to its track
    for net, rx, ry in half_risers:
        riser(half_row, rx, ry, tracks[net])
        square(half_row, VIA2, rx, tracks[net], VIA1_SIZE)

    # Set the periphery below the row with its channel under the rails
    row_y = -0.6 - channel_top
    top.add(gdstk.Reference(half_row, (centre, row_y)))
    top.add(gdstk.Reference(half_row, (centre, row_y), rotation=math.pi, x_reflection=True))

    # Draw each half's tracks with its own spans
    for side, sign in (("set", 1), ("reset", -1)):
        names = NAMES[side]
        for role, (x0, x1) in spans[side].items():
            y = row_y + tracks[role]
            rect(top, METAL3, centre + sign * (x0 - VIA_HALF), y - 0.1, centre + sign * (x1 + VIA_HALF), y + 0.1)

        # Bring the drops down from the row
        for role, net in names.items():
            if net not in drop_x:
                continue
            drop = centre + drop_x[net]
            y = row_y + tracks[role]
            start = {"node": NODE_Y, "foot": FOOT_Y, "win": LINK_Y}[role]
            via2(top, drop, start)
            riser(top, drop, y, start)
            via2(top, drop, y)

        # Bring the supplies down at the ends of the row
        for net in ("vss", "vdda"):
            drop = supply_x[net][0 if sign > 0 else 1]
            y = row_y + tracks[net]
            rail = VSS_RAIL if net == "vss" else VDDA_RAIL
            via1(top, drop, sum(rail) / 2)
            if net == "vss":
                via1(top, drop, sum(TOP_RAIL) / 2)
                riser(top, drop, y, sum(TOP_RAIL) / 2)
            else:
                riser(top, drop, y, sum(rail) / 2)
            via2(top, drop, y)

    # Swap lq with lqb and pq with pqb at the middle
    y = {role: row_y + tracks[role] for role in tracks}
    reach = middle - 0.4 + VIA_HALF
    crossover(top, centre, y["own"], y["other"], -0.4, 1.2, reach)
    crossover(top, centre, y["out"], y["outo"], 0.4, 2.0, reach)

    # Label the switch gates on their tracks
    for net, sign in (("pq", 1), ("pqb", -1)):
        x0 = centre - sign * (middle + 1.0)
        pin(top, (METAL3, METAL3_PIN, METAL3_TEXT), net, min(x0, x0 - sign * 0.5), y["out"] - 0.1,
            max(x0, x0 - sign * 0.5), y["out"] + 0.1)

    return top
