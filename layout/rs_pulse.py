"""The retimed pulse generator."""

import gdstk

from kit import (GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, NSD, NWELL, PSD,
                 finger_strips, gate_fingers, pin, poly_contact, rect, tap, via1)

# Kit devices drawn through KLayout
DEVICES = [
    ("pulse_n0p3", "nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    ("pulse_n0p5", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    ("pulse_n0p8", "nmos", {"w": "0.8u", "l": "0.13u", "ng": "1"}),
    ("pulse_n1", "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ("pulse_n1p2", "nmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}),
    ("pulse_n2", "nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    ("pulse_n3x2", "nmos", {"w": "3u", "l": "0.13u", "ng": "2"}),
    ("pulse_p0p6", "pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    ("pulse_p0p8", "pmos", {"w": "0.8u", "l": "0.13u", "ng": "1"}),
    ("pulse_p1", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ("pulse_p1p2", "pmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}),
    ("pulse_p2", "pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    ("pulse_p3", "pmos", {"w": "3u", "l": "0.13u", "ng": "1"}),
    ("pulse_p6x2", "pmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    ("pulse_keeper", "pmos", {"w": "0.5u", "l": "0.5u", "ng": "1"}),
]

TRACK = 0.6                 # Metal2 track pitch
OUTER = ["vss", "vdda"]     # first tracks below every row

# Rows of devices, left to right: (device, gate, strips as (net, "u" or "d")), taps, gaps and jumpers.
# A strip marked "u" runs up to the channel tracks, one marked "d" down to the tracks below the row.
GATE = [
    ("ptap",),
    ("pulse_n0p5", "tap", [("vss", "d"), ("tn", "u")]),
    ("pulse_n1", "tn", [("vss", "d"), ("pl", "u")]),
    ("pulse_n1", "tapn", [("vss", "d"), ("pl", "u")]),
    ("gap",),
    ("ntap",),
    ("pulse_p1", "tap", [("vdda", "d"), ("tn", "u")]),
    ("jumper", "vdda"),
    ("pulse_p0p8", "tapn", [("pm", "d"), ("vdda", "u")]),
    ("pulse_p0p8", "tn", [("pm", "d"), ("pl", "u")]),
]
SET = [
    ("ptap",),
    ("pulse_n0p3", "q", [("vss", "d"), ("qn", "u")]),
    ("pulse_n0p3", "qn", [("vss", "d"), ("en", "u")]),
    ("pulse_n2", "pl", [("node", "d"), ("sa", "u")]),
    ("pulse_n2", "en", [("vss", "d"), ("sa", "u")]),
    ("gap",),
    ("ntap",),
    ("pulse_p0p6", "q", [("vdda", "d"), ("qn", "u")]),
    ("pulse_p0p6", "qn", [("vdda", "d"), ("en", "u")]),
]
RESET = [
    ("ptap",),
    ("jumper", "vss"),
    ("pulse_n0p3", "q", [("vss", "d"), ("qn", "u")]),
    ("pulse_n0p3", "vss", [("vss", "d"), ("held", "u")]),
    ("pulse_n2", "pl", [("node", "d"), ("sa", "u")]),
    ("pulse_n2", "qn", [("vss", "d"), ("sa", "u")]),
    ("gap",),
    ("ntap",),
    ("pulse_p0p6", "q", [("vdda", "d"), ("qn", "u")]),
    ("pulse_p0p6", "vss", [("vdda", "d"), ("held", "u")]),
]
LATCH = [
    ("ptap",),
    ("jumper", "vss"),
    ("pulse_n1p2", "sn", [("la", "d"), ("lq", "u")]),
    ("pulse_n1p2", "lqb", [("la", "d"), ("vss", "u")]),
    ("pulse_n1p2", "rn", [("lb", "d"), ("lqb", "u")]),
    ("pulse_n1p2", "lq", [("lb", "d"), ("vss", "u")]),
    ("gap",),
    ("ntap",),
    ("pulse_p1p2", "sn", [("vdda", "d"), ("lq", "u")]),
    ("pulse_p1p2", "lqb", [("vdda", "d"), ("lq", "u")]),
    ("pulse_p1p2", "rn", [("vdda", "d"), ("lqb", "u")]),
    ("pulse_p1p2", "lq", [("vdda", "d"), ("lqb", "u")]),
    ("pulse_p2", "lqb", [("vdda", "d"), ("sn", "u")]),
    ("pulse_p2", "lq", [("vdda", "d"), ("rn", "u")]),
    ("pulse_keeper", "vss", [("vdda", "d"), ("sn", "u")]),
    ("pulse_keeper", "vss", [("vdda", "d"), ("rn", "u")]),
]
DRIVER = [
    ("ptap",),
    ("pulse_n0p8", "lq", [("vss", "d"), ("lqn", "u")]),
    ("pulse_n0p8", "lqn", [("vss", "d"), ("lqd", "u")]),
    ("pulse_n3x2", "lqn", [("vss", "d"), ("pq", "u"), ("vss", "d")]),
    ("pulse_n1", "pqb", [("vss", "d"), ("pq", "u")]),
    ("pulse_n3x2", "lqd", [("vss", "d"), ("pqb", "u"), ("vss", "d")]),
    ("pulse_n1", "pq", [("vss", "d"), ("pqb", "u")]),
    ("gap",),
    ("ntap",),
    ("pulse_p3", "lq", [("vdda", "d"), ("lqn", "u")]),
    ("pulse_p3", "lqn", [("vdda", "d"), ("lqd", "u")]),
    ("jumper", "vdda"),
    ("pulse_p6x2", "lqn", [("vdda", "u"), ("pa", "d"), ("vdda", "u")]),
    ("pulse_p6x2", "pqb", [("pa", "d"), ("pq", "u"), ("pa", "d")]),
    ("pulse_p6x2", "lqd", [("vdda", "u"), ("pb", "d"), ("vdda", "u")]),
    ("pulse_p6x2", "pq", [("pb", "d"), ("pqb", "u"), ("pb", "d")]),
]


def stub(cell, x, y0, y1):
    rect(cell, METAL1, x - 0.08, y0, x + 0.08, y1)


def draw_row(pcells, name, items, channel, outer, base, left=(), right=()):
    """One row of devices with its channel tracks above and its supply and local tracks below.

    Ports in left and right run to that edge of the cell on their tracks."""
    cell = gdstk.Cell(name)
    channel_y = {net: base + TRACK * index for index, net in enumerate(channel)}
    outer_y = {net: -0.7 - TRACK * index for index, net in enumerate(outer)}
    drops = []
    nwell = None
    x = 0.6

    # Place the devices and contact their gates beside the drain
    for item in items:
        kind = item[0]
        if kind == "gap":
            x += 0.8
        elif kind == "jumper":
            drops.append((x + 0.25, 0.0, item[1], "u"))
            drops.append((x + 0.25, 0.0, item[1], "d"))
            x += 0.6
        elif kind in ("ptap", "ntap"):
            tap(cell, x, 0, x + 0.3, 0.6, PSD if kind == "ptap" else NSD)
            drops.append((x + 0.15, 0.0, "vss" if kind == "ptap" else "vdda", "d"))
            if kind == "ntap":
                nwell = [x - 0.4, 0.0]
            x += 0.9
        else:
            device_name, gate, nets = item
            device = pcells[device_name]
            cell.add(gdstk.Reference(device, (x, 0)))
            strips = finger_strips(device)
            fingers = gate_fingers(device)
            for (strip_x, bottom, top), (net, way) in zip(strips, nets):
                drops.append((x + strip_x, top - 0.01 if way == "u" else bottom + 0.01, net, way))
            width = strips[0][2]
            pad_x = x + strips[-1][0] + 0.45
            pad_y = width + 0.5
            rect(cell, GATPOLY, x + fingers[0][0], fingers[0][2] - 0.01, x + fingers[-1][1], pad_y + 0.075)
            rect(cell, GATPOLY, x + fingers[0][0], pad_y - 0.075, pad_x, pad_y + 0.075)
            poly_contact(cell, pad_x, pad_y)
            drops.append((pad_x, pad_y, gate, "u"))
            if nwell:
                nwell[1] = max(nwell[1], width)
                right_edge = x + strips[-1][0] + 0.15
            x = pad_x + 0.65
    width = x + 0.3

    # One well over the PMOS devices
    if nwell:
        rect(cell, NWELL, nwell[0], -0.4, right_edge + 0.4, nwell[1] + 0.4)

    # Run every terminal to its track
    vias = {}
    for drop_x, drop_y, net, way in drops:
        track_y = channel_y[net] if way == "u" else outer_y[net]
        stub(cell, drop_x, min(drop_y, track_y), max(drop_y, track_y))
        via1(cell, drop_x, track_y)
        vias.setdefault((net, way), []).append(drop_x)

    # Bridge close vias on one track, and draw the tracks
    for (net, way), xs in vias.items():
        xs.sort()
        y = channel_y[net] if way == "u" else outer_y[net]
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.9:
                rect(cell, METAL1, a, y - 0.155, b, y + 0.155)
        x0 = 0.0 if net in left else min(xs) - 0.3
        x1 = width if net in right else max(xs) + 0.3
        rect(cell, METAL2, x0, y - 0.15, x1, y + 0.15)
    return cell


def rows(pcells):
    """Each unit once, with the channel tracks of gate and term units at the same heights."""
    base = 2.0 + 1.1
    gate = draw_row(pcells, "rs_pulse_gate", GATE, ["pl", "tn", "tap", "tapn", "vdda"], OUTER + ["pm"], base,
                    left=("tap", "tapn", "vss", "vdda"), right=("pl", "vss", "vdda"))
    term = {
        "set": draw_row(pcells, "rs_pulse_set", SET, ["pl", "qn", "en", "sa", "q"], OUTER + ["node"], base,
                        left=("pl", "vss", "vdda"), right=("q", "node", "vss", "vdda")),
        "reset": draw_row(pcells, "rs_pulse_reset", RESET, ["pl", "qn", "held", "sa", "q", "vss"], OUTER + ["node"],
                          base, left=("pl", "vss", "vdda"), right=("q", "node", "vss", "vdda")),
    }
    latch = draw_row(pcells, "rs_pulse_latch", LATCH, ["vss", "lqb", "lq", "rn", "sn"], OUTER + ["la", "lb"], base,
                     left=("vss", "vdda"), right=("lq", "rn", "sn", "vss", "vdda"))
    driver = draw_row(pcells, "rs_pulse_driver", DRIVER, ["lqn", "lqd", "vdda", "pq", "pqb", "lq"],
                      OUTER + ["pa", "pb"], 3.0 + 1.1, left=("vss", "vdda"), right=("lq", "pq", "pqb", "vss", "vdda"))
    return gate, term, latch, driver


def track_y(net, channel, outer, base):
    if net in channel:
        return base + TRACK * channel.index(net)
    return -0.7 - TRACK * outer.index(net)


def draw(pcells):
    """Set slices above the latch and drivers, reset slices mirrored below, taps on Metal1 lines at the left."""
    top = gdstk.Cell("rs_pulse")
    gate, term, latch, driver = rows(pcells)
    base = 3.1
    gate_width = gate.bounding_box()[1][0]
    term_width = {variant: cell.bounding_box()[1][0] for variant, cell in term.items()}
    row_width = max(gate_width + max(term_width.values()), latch.bounding_box()[1][0], driver.bounding_box()[1][0])
    slice_low, slice_high = -0.7 - TRACK * 2 - 0.15, base + TRACK * 5 + 0.15
    pitch = slice_high - slice_low + 0.6

    # Slices from the top: a dummy, set terms 1 to 8, a dummy; then the mirror image with reset terms
    # Each entry is (term variant, k or None for a dummy, mirrored).
    order = [("set", None, False)] + [("set", k, False) for k in range(1, 9)] + [("set", None, False)]
    reset = [("reset", None, True)] + [("reset", k, True) for k in range(9, 17)] + [("reset", None, True)]

    # Lines at the left: vss, vdda, then taps 1 to 16; at the right: sn and rn, lq, vdda, vss
    tap_x = {j: -0.6 - TRACK * (16 - j) for j in range(1, 17)}
    left_x = {"vdda": tap_x[1] - TRACK * 2, "vss": tap_x[1] - TRACK * 3}
    right_x = {"node": row_width + 0.6, "lq": row_width + 1.2, "vdda": row_width + 1.8, "vss": row_width + 2.4}
    edge = row_width + 3.0

    placed = []
    y = 0.0

    def place_slice(variant, k, mirrored, y_origin):
        sign = -1 if mirrored else 1
        top.add(gdstk.Reference(gate, (0, y_origin), x_reflection=mirrored))
        top.add(gdstk.Reference(term[variant], (gate_width, y_origin), x_reflection=mirrored))
        channel = {"set": ["pl", "qn", "en", "sa", "q"], "reset": ["pl", "qn", "held", "sa", "q", "vss"]}[variant]
        ys = {net: y_origin + sign * track_y(net, channel, OUTER + ["node"], base)
              for net in ("q", "node")}
        ys["tap"] = y_origin + sign * (base + TRACK * 2)
        ys["tapn"] = y_origin + sign * (base + TRACK * 3)
        ys["vss"] = y_origin - sign * 0.7
        ys["vdda"] = y_origin - sign * 1.3
        placed.append((variant, k, ys, gate_width + term_width[variant]))

    for variant, k, mirrored in order:
        place_slice(variant, k, mirrored, y - slice_high)
        y -= pitch

    # Latch and drivers in the middle
    latch_channel = ["vss", "lqb", "lq", "rn", "sn"]
    latch_origin = y - (base + TRACK * 4 + 0.15)
    top.add(gdstk.Reference(latch, (0, latch_origin)))
    y = latch_origin - 0.7 - TRACK * 3 - 0.15 - 0.6
    driver_base = 4.1
    driver_channel = ["lqn", "lqd", "vdda", "pq", "pqb", "lq"]
    driver_origin = y - (driver_base + TRACK * 5 + 0.15)
    top.add(gdstk.Reference(driver, (0, driver_origin)))
    y = driver_origin - 0.7 - TRACK * 3 - 0.15 - 0.6

    for variant, k, mirrored in reset:
        place_slice(variant, k, mirrored, y + slice_low)
        y -= pitch
    bottom = y + 0.6

    def to_line(y_track, x_from, x_line, reach=None):
        """A Metal2 track from a cell edge to a Metal1 line, with the via on the line."""
        x_end = reach if reach is not None else x_line
        rect(top, METAL2, min(x_from, x_end - 0.15), y_track - 0.15, max(x_from, x_end + 0.15), y_track + 0.15)
        via1(top, x_line, y_track)

    # Taps, supplies and sn or rn of every slice
    far_tap = tap_x[1]
    for variant, k, ys, slice_width in placed:
        if k is None:
            to_line(ys["tap"], 0, left_x["vss"])
            to_line(ys["tapn"], 0, left_x["vss"])
        else:
            j = k + 2 if k <= 14 else k - 14
            to_line(ys["tap"], 0, tap_x[j], far_tap)
            to_line(ys["tapn"], 0, tap_x[j % 16 + 1], far_tap)
        for net in ("vss", "vdda"):
            to_line(ys[net], 0, left_x[net])
            to_line(ys[net], slice_width, right_x[net])
        if k is None:
            to_line(ys["node"], slice_width, right_x["vss"])
            to_line(ys["q"], slice_width, right_x["vss"])
        else:
            to_line(ys["node"], slice_width, right_x["node"])
            rect(top, METAL2, slice_width, ys["q"] - 0.15, edge, ys["q"] + 0.15)
            pin(top, (METAL2, METAL2_PIN, METAL2_TEXT), f"q{k}", edge - 0.6, ys["q"] - 0.15, edge, ys["q"] + 0.15)

    # Middle rows: supplies, sn, rn, lq and the switch gates
    middle_y = {}
    for cell, origin, row_base, channel, nets in (
            (latch, latch_origin, base, latch_channel, ("sn", "rn", "lq")),
            (driver, driver_origin, driver_base, driver_channel, ("lq", "pq", "pqb"))):
        cell_width = cell.bounding_box()[1][0]
        for net in ("vss", "vdda"):
            y_track = origin - 0.7 - TRACK * OUTER.index(net)
            to_line(y_track, 0, left_x[net])
            to_line(y_track, cell_width, right_x[net])
        for net in nets:
            y_track = origin + row_base + TRACK * channel.index(net)
            middle_y.setdefault(net, []).append(y_track)
            if net in ("sn", "rn"):
                to_line(y_track, cell_width, right_x["node"])
            elif net == "lq":
                to_line(y_track, cell_width, right_x["lq"])
            else:
                rect(top, METAL2, cell_width, y_track - 0.15, edge, y_track + 0.15)
                pin(top, (METAL2, METAL2_PIN, METAL2_TEXT), net, edge - 0.6, y_track - 0.15, edge, y_track + 0.15)

    # Metal1 lines
    top_y = 0.6
    node_set = [ys["node"] for variant, k, ys, _ in placed if variant == "set" and k is not None]
    node_reset = [ys["node"] for variant, k, ys, _ in placed if variant == "reset" and k is not None]
    line(top, right_x["node"], max(node_set), middle_y["sn"][0])
    line(top, right_x["node"], middle_y["rn"][0], min(node_reset))
    line(top, right_x["lq"], middle_y["lq"][0], middle_y["lq"][1])
    for j, x_line in tap_x.items():
        line(top, x_line, top_y, bottom)
        pin(top, (METAL1, METAL1_PIN, METAL1_TEXT), f"tapb{j}", x_line - 0.15, top_y - 0.6, x_line + 0.15, top_y)
    for net in ("vss", "vdda"):
        line(top, left_x[net], top_y, bottom)
        line(top, right_x[net], top_y, bottom)
        pin(top, (METAL1, METAL1_PIN, METAL1_TEXT), net, left_x[net] - 0.15, top_y - 0.6, left_x[net] + 0.15, top_y)
    return top


def line(cell, x, y0, y1):
    rect(cell, METAL1, x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)
