"""The trimmed delay line."""

import math

import gdstk

from kit import (GATPOLY, METAL1, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, NSD, NWELL,
                 PSD, VIA1, VIA2, VIA1_SIZE, finger_strips, gate_fingers, pin, poly_contact, rect, square, tap)

GAP = 0.8          # Activ to Activ between row parts
LANE = 0.4         # gate riser left of its device
TIE_SPACING = 12.0
PITCH = 0.3        # Metal3 track space
VIA_HALF = 0.145   # Via1 or Via2 centre to the end of its Metal2


def mos(kind, w, l, ng=1):
    name = f"dline_{kind}_{w}_{l}_{ng}".replace(".", "p")
    return (name, kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})


# Delay cell: one column each for the input inverter, the output inverter and the two tap buffers
CELL = {
    "p1": mos("pmos", 1, 0.13), "n1": mos("nmos", 1, 0.13), "st1": mos("nmos", 3, 1),
    "p2": mos("pmos", 1, 0.13), "n2": mos("nmos", 0.5, 0.13), "st2": mos("nmos", 2, 1),
    "tapa_p": mos("pmos", 1.2, 0.13), "tapa_n": mos("nmos", 0.6, 0.13),
    "tapb_p": mos("pmos", 1.2, 0.13), "tapb_n": mos("nmos", 0.6, 0.13),
    "res": ("dline_rhigh_4p4", "rhigh", {"w": "0.5u", "l": "4.4u"}), "cap": mos("nmos", 1, 4),
}
RES_LENGTH = 4.4


def fingers(source, drain, count):
    return [source if index % 2 == 0 else drain for index in range(count + 1)]


def periphery():
    """Devices of the periphery in row order, each trim bit's buffers beside its mirror unit and switches."""
    def loads(pairs):
        return ([(mos("pmos", 1, 0.13), tap_net, ["vdda", out]) for tap_net, out in pairs]
                + [(mos("nmos", 0.5, 0.13), tap_net, ["vss", out]) for tap_net, out in pairs])

    # Loads of the first dummy's taps and of tapb0
    parts = loads([("tapb0", "tapb0_l"), ("dum_in_a", "dum_in_a_l"), ("dum_in_b", "dum_in_b_l")])

    # Trim bits: buffers, mirror unit and its two switches
    units = [(0.8, 1, 1), (1.6, 1, 1), (3.2, 1, 1), (6.4, 2, 1), (12.8, 4, 2), (25.6, 8, 4)]
    for bit, (width, count, switch) in enumerate(units):
        parts += [(mos("pmos", 0.3, 0.5), f"trim{bit}", ["vdda", f"trim_b{bit}"]),
                  (mos("pmos", 0.3, 0.5), f"trim_b{bit}", ["vdda", f"trim_on{bit}"]),
                  (mos("pmos", width, 1, count), "pvt", fingers("vdda", f"dac{bit}", count)),
                  (mos("pmos", switch, 0.13), f"trim_b{bit}", [f"dac{bit}", "nstarve"]),
                  (mos("pmos", switch, 0.13), f"trim_on{bit}", [f"dac{bit}", "vss"]),
                  (mos("nmos", 1, 0.13), f"trim{bit}", ["vss", f"trim_b{bit}"]),
                  (mos("nmos", 1, 0.13), f"trim_b{bit}", ["vss", f"trim_on{bit}"])]

    # Bench mirror, threshold reference, trim mirror reference, base current and starve mirror
    parts += [(mos("pmos", 4, 1), "vref_g", ["vdda", "vref_g"]),
              (mos("pmos", 4, 1), "vref_g", ["vdda", "vx"]),
              (mos("pmos", 15.6, 1, 2), "pvt", fingers("vdda", "pvt", 2)),
              (mos("pmos", 20, 5, 4), "pvt", fingers("vdda", "vdda", 4)),
              (mos("pmos", 20, 5, 4), "pvt", fingers("vdda", "vdda", 4)),
              (mos("pmos", 114.4, 1, 22), "pvt", fingers("vdda", "nstarve", 22)),
              (mos("nmos", 36, 1, 12), "nstarve", fingers("vss", "nstarve", 12)),
              (mos("nmos", 16, 0.5, 4), "vx", fingers("vy", "pvt", 4)),
              (mos("nmos", 4, 1), "vy", ["vss", "vx"]),
              (mos("nmos", 2, 1), "nbias", ["vss", "vref_g"])]

    # Loads of the last dummy
    parts += loads([("dum_out_a", "dum_out_a_l"), ("dum_out_b", "dum_out_b_l")])
    parts += [(mos("pmos", 1, 0.13), "dum_out_x", ["vdda", "dum_out_xb2"]),
              (mos("nmos", 1, 0.13), "dum_out_x", ["vss", "dum_out_xb2"])]
    return parts


# Nets at the right and left ends of each resistor. The bleed resistor has vy at its left end, so that vy's track
# stops at the reference, clear of the last dummy's wires at the right of the channel.
RESISTORS = [(("dline_rppd_26", "rppd", {"w": "0.5u", "l": "26u"}), 26, ["vy", "vss"]),
             (("dline_rppd_172", "rppd", {"w": "0.5u", "l": "172u"}), 172, ["vdda", "vy"])]

# Inverter loads drawn on top of the line, as (p device, n device)
# Every tapa carries the same gate load as tapa16 and tapa3, which drive the early-late arbiter's input and its
# sampling clock besides a capture flop. tapa17 and tapa18 also stand in for a capture flop's clock.
ARBITER_LOAD = (mos("pmos", 0.8, 0.13), mos("nmos", 0.75, 0.13))
LOADS = {"tapb1": (mos("pmos", 1, 0.13), mos("nmos", 0.5, 0.13)),
         "tapa0": (mos("pmos", 0.3, 0.13), mos("nmos", 0.3, 0.13)),
         "tapa3": (mos("pmos", 0.5, 0.13), mos("nmos", 0.6, 0.13)),
         "tapa16": (mos("pmos", 0.3, 0.13), mos("nmos", 0.3, 0.13)),
         "tapa17": (mos("pmos", 1.8, 0.13), mos("nmos", 1.65, 0.13)),
         "tapa18": (mos("pmos", 1.8, 0.13), mos("nmos", 1.65, 0.13))}
LOADS.update({f"tapa{index}": ARBITER_LOAD for index in [1, 2] + list(range(4, 16))})

# Kit devices drawn through KLayout
DEVICES = list({device[0]: device for device in list(CELL.values()) + [part for pair in LOADS.values() for part in pair]
                + [part[0] for part in periphery() + RESISTORS]}.values())
KINDS = {name: kind for name, kind, _ in DEVICES}
PORTS = [f"tapa{index}" for index in range(17)] + [f"tapb{index}" for index in range(2, 19)]


def place_row(cell, pcells, parts, x):
    """Place devices left to right on y = 0 with a tie at each change of well and every TIE_SPACING.

    Every source, drain and gate ends in a Via1 whose Metal2 riser the channel above takes up. Returns the
    risers as (net, x, y) and the right end of the row."""
    risers = []
    runs = []
    last_tie = {}

    def add_tie(x, pmos):
        tap(cell, x, 0, x + 0.36, 0.6, NSD if pmos else PSD)
        square(cell, VIA1, x + 0.18, 0.3, VIA1_SIZE)
        risers.append(("vdda" if pmos else "vss", x + 0.18, 0.3))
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
        cell.add(gdstk.Reference(pcell, (x, 0)))
        strips = finger_strips(pcell)
        if len(strips) != len(nets):
            raise ValueError(f"{name} has {len(strips)} strips, not {len(nets)}")
        for (strip_x, _, top), net in zip(strips, nets):
            rect(cell, METAL1, x + strip_x - 0.105, top - 0.45, x + strip_x + 0.105, top)
            square(cell, VIA1, x + strip_x, top - VIA_HALF, VIA1_SIZE)
            risers.append((net, x + strip_x, top - VIA_HALF))

        # Join the gate fingers above the channel and take the gate out to the lane on the left
        gates = gate_fingers(pcell)
        gate_top = gates[0][2]
        pad_y = gate_top + 0.27
        pad_x = x + (gates[0][0] + gates[-1][1]) / 2
        rect(cell, GATPOLY, x + gates[0][0], gate_top - 0.01, x + gates[-1][1], pad_y + 0.15)
        poly_contact(cell, pad_x, pad_y)
        rect(cell, METAL1, x - LANE - 0.105, pad_y - 0.155, pad_x, pad_y + 0.155)
        square(cell, VIA1, x - LANE, pad_y, VIA1_SIZE)
        risers.append((gate, x - LANE, pad_y))

        top = max(strip[2] for strip in strips)
        width = max(strip[0] for strip in strips) + 0.15
        x += width
        runs[-1][2] = x
        runs[-1][3] = max(runs[-1][3], top)

        # Tie a wide device on its right too, so that no part of it lies far from a tie
        if width > TIE_SPACING:
            x = add_tie(x + GAP, pmos)

    # Draw one well over each run of p-type parts
    for pmos, x0, x1, top in runs:
        if pmos:
            rect(cell, NWELL, x0 - 0.31, -0.31, x1 + 0.31, top + 0.31)
    return risers, x


def row_top(risers):
    """The lowest track that clears every gate contact of the row below."""
    return max(y for _, _, y in risers) + 0.155 + 0.45


def wire(cell, risers, tracks):
    """Run each riser in Metal2 to its net's Metal3 track, given as {net: (y, width)}, and draw the tracks."""
    spans = {}
    for net, x, y in risers:
        track_y = tracks[net][0]
        rect(cell, METAL2, x - 0.1, min(y, track_y) - VIA_HALF, x + 0.1, max(y, track_y) + VIA_HALF)
        square(cell, VIA2, x, track_y, VIA1_SIZE)
        span = spans.setdefault(net, [x - VIA_HALF, x + VIA_HALF])
        span[0] = min(span[0], x - VIA_HALF)
        span[1] = max(span[1], x + VIA_HALF)
    for net, (x0, x1) in spans.items():
        y, width = tracks[net]
        if x1 - x0 < 0.8:
            x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
        rect(cell, METAL3, x0, y - width / 2, x1, y + width / 2)
    return spans


def pack(risers, base, width=0.2):
    """Share tracks between nets whose spans do not overlap, lowest first."""
    spans = {}
    for net, x, _ in risers:
        span = spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
    ends = []
    tracks = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        x0, x1 = min(x0, (x0 + x1) / 2 - 0.4 + VIA_HALF), max(x1, (x0 + x1) / 2 + 0.4 - VIA_HALF)
        for index, end in enumerate(ends):
            if end + 2 * VIA_HALF + 0.4 < x0:
                break
        else:
            index = len(ends)
            ends.append(0)
        ends[index] = x1
        tracks[net] = (base + index * (width + PITCH), width)
    return tracks, base + len(ends) * (width + PITCH)


def draw_cell(pcells):
    """One delay cell: four gate columns of p over n, the starve devices below, taps carried to the top edge.

    The cell is kept narrow because the wire on xb and out adds straight to the starved edges' load."""
    cell = gdstk.Cell("rs_dline_cell")
    width = 6.2
    columns = [1.8 + 1.05 * index for index in range(4)]
    n_top, p_bottom, gate_y = 5.9, 6.7, 6.3
    starve_bottom, starve_pad_y = 1.3, 0.85
    vdda_rail = (8.4, 9.0)
    top = 9.6

    # Draw the rails with their ties, and the starve line in Metal2
    tap(cell, 0, 0.1, width, 0.4, PSD)
    rect(cell, METAL1, 0, 0, width, 0.5)
    tap(cell, 0.3, 8.55, width - 0.3, 8.85, NSD)
    rect(cell, METAL1, 0, vdda_rail[0], width, vdda_rail[1])
    rect(cell, NWELL, 0, p_bottom - 0.31, width, 9.3)
    rect(cell, METAL2, 0.45, starve_pad_y - 0.15, 3.94, starve_pad_y + 0.15)

    # Place the gate columns as (n device, p device, side of the drains)
    names = {role: device[0] for role, device in CELL.items()}
    pairs = [(names["n1"], names["p1"], "right"), (names["n2"], names["p2"], "right"),
             (names["tapa_n"], names["tapa_p"], "left"), (names["tapb_n"], names["tapb_p"], "left")]
    drains = []
    for x, (n_name, p_name, side) in zip(columns, pairs):
        n_device, p_device = pcells[n_name], pcells[p_name]
        n_height = finger_strips(n_device)[0][2]
        cell.add(gdstk.Reference(n_device, (x, n_top - n_height)))
        cell.add(gdstk.Reference(p_device, (x, p_bottom)))
        p_height = finger_strips(p_device)[0][2]
        left, right = x + 0.15, x + 0.66
        drain, source = (right, left) if side == "right" else (left, right)
        drains.append(drain)

        # Take the p source up to vdda
        rect(cell, METAL1, source - 0.08, p_bottom + p_height - 0.01, source + 0.08, vdda_rail[0] + 0.01)

        # Join the gates across the gap and contact them left of the gate
        rect(cell, GATPOLY, x + 0.34, n_top + 0.17, x + 0.47, p_bottom - 0.17)
        rect(cell, GATPOLY, x, gate_y - 0.15, x + 0.47, gate_y + 0.15)
        poly_contact(cell, left, gate_y)

        # Join the drains in Metal2 over the gap, except in the first column, whose drains are xb
        if x != columns[0]:
            for y in (n_top - VIA_HALF, p_bottom + VIA_HALF):
                rect(cell, METAL1, drain - 0.105, y - VIA_HALF, drain + 0.105, y + VIA_HALF)
                square(cell, VIA1, drain, y, VIA1_SIZE)
            riser_top = top if side == "left" else p_bottom + 2 * VIA_HALF
            rect(cell, METAL2, drain - 0.1, n_top - 2 * VIA_HALF, drain + 0.1, riser_top)

    # Run xb from the first column's drains along the gap to the other gates
    rect(cell, METAL1, drains[0] - 0.08, n_top - 0.01, drains[0] + 0.08, p_bottom + 0.01)
    rect(cell, METAL1, drains[0] - 0.08, gate_y - 0.105, columns[3] + 0.15, gate_y + 0.105)

    # Bring the input in Metal3 from the left edge to the first gate, and the output from the second column
    # to the right edge, where the next cell takes it
    in_x = columns[0] + 0.15
    square(cell, VIA1, in_x, gate_y, VIA1_SIZE)
    square(cell, METAL2, in_x, gate_y, 0.4)
    square(cell, VIA2, in_x, gate_y, VIA1_SIZE)
    rect(cell, METAL3, 0, gate_y - 0.1, in_x + VIA_HALF, gate_y + 0.1)
    square(cell, VIA2, drains[1], gate_y, VIA1_SIZE)
    rect(cell, METAL3, drains[1] - VIA_HALF, gate_y - 0.1, width, gate_y + 0.1)

    # Place the starve devices below the first two columns, each drain under the n source it feeds
    starve = [(pcells[names["st1"]], columns[0] - 1.38, "right"), (pcells[names["st2"]], columns[1], "left")]
    for device, x, side in starve:
        cell.add(gdstk.Reference(device, (x, starve_bottom)))
        height = finger_strips(device)[0][2]
        left, right = x + 0.15, x + 1.53
        drain, source = (right, left) if side == "right" else (left, right)
        rect(cell, METAL1, source - 0.08, 0.49, source + 0.08, starve_bottom + 0.01)
        above = columns[0] + 0.15 if side == "right" else columns[1] + 0.15
        bottom = n_top - (1.0 if side == "right" else 0.5)
        rect(cell, METAL1, above - 0.08, starve_bottom + height - 0.01, above + 0.08, bottom + 0.01)

        # Contact the gate below the device, on the starve line
        gate_x = x + 0.84
        rect(cell, GATPOLY, gate_x - 0.15, starve_pad_y, gate_x + 0.15, starve_bottom - 0.17)
        poly_contact(cell, gate_x, starve_pad_y)
        square(cell, VIA1, gate_x, starve_pad_y, VIA1_SIZE)

    # Take the tap buffers' n sources down to vss, the first one through the second starve device's source
    bridge = columns[1] + 1.53
    vss_strips = [columns[2] + 0.66, columns[3] + 0.66]
    n_bottom = n_top - 0.6
    rect(cell, METAL1, bridge - 0.08, starve_bottom + 1.9, vss_strips[0] + 0.08, 4.5)
    rect(cell, METAL1, vss_strips[0] - 0.08, 4.4, vss_strips[0] + 0.08, n_bottom + 0.01)
    rect(cell, METAL1, vss_strips[1] - 0.08, 0.49, vss_strips[1] + 0.08, n_bottom + 0.01)

    # Lift the cell over a strip that holds its starve filter
    for polygon in cell.polygons:
        polygon.translate(0, FILTER_HEIGHT)
    for reference in cell.references:
        reference.origin = (reference.origin[0], reference.origin[1] + FILTER_HEIGHT)
    draw_filter(cell, pcells, width, starve_pad_y + FILTER_HEIGHT)
    top += FILTER_HEIGHT

    rails = {"vss": (FILTER_HEIGHT + 0.25, 0.5, METAL1), "nstarve": (0.15, 0.3, METAL2),
             "vdda": (FILTER_HEIGHT + sum(vdda_rail) / 2, vdda_rail[1] - vdda_rail[0], METAL1),
             "in": (FILTER_HEIGHT + gate_y, 0.2, METAL3)}
    taps = {"tapa": (drains[2], top), "tapb": (drains[3], top)}
    return cell, width, top, rails, taps


FILTER_HEIGHT = 3.8


def draw_filter(cell, pcells, width, local_y):
    """The cell's own RC on its starve gates: rhigh from the starve line, an n gate to vss below the cell.

    The starve line runs in Metal2 along the bottom edge, and the local net joins the starve gates' segment."""
    rect(cell, METAL2, 0, 0.0, width, 0.3)

    # Lay the resistor along the strip, its right end on the starve line
    origin_x, origin_y = 0.3 + RES_LENGTH + 0.61, 0.55
    cell.add(gdstk.Reference(pcells[CELL["res"][0]], (origin_x, origin_y), rotation=math.pi / 2))
    right, left, pad_y = origin_x + 0.28, origin_x - RES_LENGTH - 0.28, origin_y + 0.25
    square(cell, VIA1, right, pad_y, VIA1_SIZE)
    rect(cell, METAL2, right - 0.1, 0.0, right + 0.1, pad_y + VIA_HALF)
    square(cell, VIA1, left, pad_y, VIA1_SIZE)
    rect(cell, METAL2, left - 0.1, pad_y - VIA_HALF, left + 0.1, local_y + 0.15)

    # Place the gate capacitor, its source and drain up to the cell's vss rail
    cap = pcells[CELL["cap"][0]]
    cap_x, cap_y = 0.9, 1.9
    cell.add(gdstk.Reference(cap, (cap_x, cap_y)))
    for strip_x, _, strip_top in finger_strips(cap):
        rect(cell, METAL1, cap_x + strip_x - 0.08, cap_y + strip_top - 0.01, cap_x + strip_x + 0.08,
             FILTER_HEIGHT + 0.01)

    # Contact the gate above the device and take it up to the local segment
    gates = gate_fingers(cap)
    gate_top = cap_y + gates[0][2]
    gate_x = cap_x + (gates[0][0] + gates[-1][1]) / 2
    pad_y = 3.3
    rect(cell, GATPOLY, gate_x - 0.15, gate_top - 0.01, gate_x + 0.15, pad_y)
    poly_contact(cell, gate_x, pad_y)
    square(cell, VIA1, gate_x, pad_y, VIA1_SIZE)
    rect(cell, METAL2, gate_x - 0.1, pad_y - VIA_HALF, gate_x + 0.1, local_y + 0.15)


def draw_load(pcells, name, tap_x, devices, top):
    """An inverter load on top of a cell, its gate on the tap riser at tap_x.

    The p device shares the cell's well and takes vdda from the cell's rail below it. Every load has the same
    height, so that one vss track serves them all. Returns the cell and the point where vss leaves its rail for
    the Metal3 track above."""
    cell = gdstk.Cell(name)
    x = tap_x - 0.15
    p_bottom = top - 0.15
    gate_y = p_bottom + 2.32
    n_bottom = gate_y + 0.53
    rail = (n_bottom + 2.2, n_bottom + 2.5)
    p_device, n_device = pcells[devices[0][0]], pcells[devices[1][0]]
    p_top = p_bottom + finger_strips(p_device)[0][2]
    n_top = n_bottom + finger_strips(n_device)[0][2]

    # Place the pair, p below, and join the gates left of the drains
    cell.add(gdstk.Reference(p_device, (x, p_bottom)))
    cell.add(gdstk.Reference(n_device, (x, n_bottom)))
    rect(cell, GATPOLY, x + 0.34, p_top + 0.1, x + 0.47, n_bottom - 0.1)
    rect(cell, GATPOLY, x, gate_y - 0.15, x + 0.47, gate_y + 0.15)
    poly_contact(cell, tap_x, gate_y)

    # Carry the tap riser up to the gate
    rect(cell, METAL2, tap_x - 0.1, top - 0.4, tap_x + 0.1, gate_y + VIA_HALF)
    square(cell, VIA1, tap_x, gate_y, VIA1_SIZE)

    # Join the drains, and take the sources to vdda below and to the vss rail above
    drain_x = tap_x + 0.51
    rect(cell, METAL1, drain_x - 0.08, p_top - 0.01, drain_x + 0.08, n_bottom + 0.01)
    rect(cell, METAL1, tap_x - 0.08, top - 0.61, tap_x + 0.08, p_bottom + 0.01)
    rect(cell, METAL1, tap_x - 0.08, n_top - 0.01, tap_x + 0.08, rail[0] + 0.01)
    tap(cell, tap_x - 0.3, rail[0], tap_x + 0.8, rail[1], PSD)
    via_x, via_y = tap_x + 0.25, sum(rail) / 2
    square(cell, VIA1, via_x, via_y, VIA1_SIZE)
    rect(cell, METAL2, via_x - 0.25, via_y - 0.15, via_x + 0.25, via_y + 0.15)
    square(cell, VIA2, via_x, via_y, VIA1_SIZE)
    return cell, (via_x, via_y)


def draw(pcells):
    """The line of twenty-one cells above its bias, reference, trim mirrors and buffers."""
    top_cell = gdstk.Cell("rs_dline")
    unit, unit_width, unit_top, unit_rails, unit_taps = draw_cell(pcells)

    # Place the periphery row
    risers, right = place_row(top_cell, pcells, periphery(), 0.0)
    base = row_top(risers)

    # Set where the nets from the line come down, left and right of it
    left_nets = ["nstarve", "vdda", "vss", "dum_in_a", "dum_in_b", "tapb0"]
    right_nets = ["dum_out_x", "dum_out_b", "dum_out_a"]
    count = 21
    line_width = count * unit_width
    left_x = {net: -1.0 - 0.6 * index for index, net in enumerate(left_nets)}
    taken = [x for _, x, _ in risers]

    # Set the resistors along the channel with their risers clear of the row's, which share the channel
    resistor_x = []
    x = 1.0
    for device, length, nets in RESISTORS:
        for _ in range(2000):
            ends = (x + length + 0.89, x + 0.33)
            if all(abs(end - other) > 0.6 for end in ends for other in taken):
                break
            x += 0.1
        else:
            raise RuntimeError(f"no room in the channel for the risers of {device[0]}")
        origin = x + length + 0.61
        resistor_x.append((device[0], origin, length, nets))
        x = origin + 0.61 + 1.5

    # The last dummy's nets come down beyond the periphery and the resistors, so that these toggling wires
    # neither cross the resistors nor share the channel with the reference's high-impedance nodes. Their loads
    # are the row's last parts.
    right_x = {}
    x = max(line_width, right, x) + 1.0
    for net in right_nets:
        for _ in range(2000):
            if all(abs(x - other) > 0.6 for other in taken):
                break
            x += 0.1
        else:
            raise RuntimeError(f"no room in the channel for the riser of {net}")
        right_x[net] = x
        taken.append(x)
        x += 0.6

    # Pack the channel, with the risers still to come standing in at y = 0 for their spans
    extra = [(net, x, 0.0) for net, x in left_x.items()] + [(net, x, 0.0) for net, x in right_x.items()]
    for name, origin, length, nets in resistor_x:
        extra += [(nets[0], origin + 0.28, 0.0), (nets[1], origin - length - 0.28, 0.0)]
    tracks, channel_top = pack(risers + extra, base)

    # Give pvt a track of its own at the top of the channel. Beside nstarve it picked up 35 fF, and each trim
    # step on nstarve then kicked every mirror gate, which stretched the settling from 4 to 14 ns.
    tracks["pvt"] = (channel_top, 0.2)
    channel_top += 0.2 + PITCH

    # Lay the resistors above the channel
    resistor_y = channel_top + 1.0
    for name, origin, length, nets in resistor_x:
        top_cell.add(gdstk.Reference(pcells[name], (origin, resistor_y), rotation=math.pi / 2))
        for net, x in ((nets[0], origin + 0.28), (nets[1], origin - length - 0.28)):
            square(top_cell, VIA1, x, resistor_y + 0.25, VIA1_SIZE)
            risers.append((net, x, resistor_y + 0.25))

    # Place the line, a dummy cell, nineteen tapped cells and a dummy cell, and label its taps
    line_y = resistor_y + 2.0
    for index in range(count):
        top_cell.add(gdstk.Reference(unit, (index * unit_width, line_y)))
    pin_y = line_y + unit_top
    roles = ["dum_in"] + [str(index) for index in range(count - 2)] + ["dum_out"]
    load_risers = []
    load_cells = {}
    vss_taps = []
    for index, role in enumerate(roles):
        for net, (x, _) in unit_taps.items():
            name = {"dum_in": f"dum_in_{net[-1]}", "dum_out": f"dum_out_{net[-1]}"}.get(role, net + role)
            if name in LOADS:
                key = (net, LOADS[name][0][0], LOADS[name][1][0])
                if key not in load_cells:
                    load_cells[key] = draw_load(pcells, f"rs_dline_load_{len(load_cells)}", x, LOADS[name], unit_top)
                load, (via_x, via_y) = load_cells[key]
                top_cell.add(gdstk.Reference(load, (index * unit_width, line_y)))
                vss_taps.append((index * unit_width + via_x, line_y + via_y))
                if name not in PORTS:
                    continue
            x += index * unit_width
            if name in left_nets + right_nets:
                load_risers.append((name, x, pin_y - VIA_HALF))
            else:
                rect(top_cell, METAL2, x - 0.1, pin_y - 0.4, x + 0.1, pin_y)
                pin(top_cell, (METAL2, METAL2_PIN, METAL2_TEXT), name, x - 0.1, pin_y - 0.4, x + 0.1, pin_y)

    # Run the dummies' taps and tapb0 above the line to the ends, nested so that their risers cross none of their
    # tracks
    load_tracks = {"dum_in_a": 0, "dum_in_b": 1, "tapb0": 2, "dum_out_b": 0, "dum_out_a": 1}
    for net, index in load_tracks.items():
        load_risers.append((net, left_x.get(net, right_x.get(net)), pin_y + 0.6 + 0.5 * index))
    wire(top_cell, load_risers, {net: (pin_y + 0.6 + 0.5 * index, 0.2) for net, index in load_tracks.items()})

    # Feed the loads on top of the line from the vss riser at the left end
    vss_y = vss_taps[0][1]
    rect(top_cell, METAL2, left_x["vss"] - 0.1, line_y + unit_rails["vss"][0], left_x["vss"] + 0.1, vss_y + VIA_HALF)
    square(top_cell, VIA2, left_x["vss"], vss_y, VIA1_SIZE)
    rect(top_cell, METAL3, left_x["vss"] - VIA_HALF, vss_y - 0.1, max(x for x, _ in vss_taps) + VIA_HALF, vss_y + 0.1)

    # Take the rails and the last cell's output to the ends of the line, then everything down to the channel
    for net in ("nstarve", "vdda", "vss"):
        y, width, layer = unit_rails[net]
        rect(top_cell, layer, left_x[net] - 0.2, line_y + y - width / 2, 0.0, line_y + y + width / 2)
        if layer == METAL1:
            square(top_cell, VIA1, left_x[net], line_y + y, VIA1_SIZE)
        risers.append((net, left_x[net], line_y + y))
    in_y = line_y + unit_rails["in"][0]
    rect(top_cell, METAL3, line_width, in_y - 0.1, right_x["dum_out_x"] + VIA_HALF, in_y + 0.1)
    square(top_cell, VIA2, right_x["dum_out_x"], in_y, VIA1_SIZE)
    risers.append(("dum_out_x", right_x["dum_out_x"], in_y))
    for net in load_tracks:
        x = left_x.get(net, right_x.get(net))
        risers.append((net, x, pin_y + 0.6 + 0.5 * load_tracks[net]))
    spans = wire(top_cell, risers, tracks)

    # Label the clock on the first cell's input
    rect(top_cell, METAL3, -0.8, in_y - 0.1, 0.0, in_y + 0.1)
    pin(top_cell, (METAL3, METAL3_PIN, METAL3_TEXT), "clkr", -0.8, in_y - 0.1, -0.2, in_y + 0.1)

    # Label the ports of the channel at their left ends
    for net in ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "nbias", "vdda", "vss"]:
        y, width = tracks[net]
        x0 = spans[net][0]
        pin(top_cell, (METAL3, METAL3_PIN, METAL3_TEXT), net, x0, y - width / 2, x0 + 0.5, y + width / 2)
    return top_cell
