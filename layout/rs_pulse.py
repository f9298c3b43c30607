"""The retimed pulse generator."""

import math

import gdstk

from kit import (GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, NSD, NWELL, PSD,
                 finger_strips, gate_fingers, pin, poly_contact, rect, tap, via1)

# Kit devices drawn through KLayout
DEVICES = [
    ("pulse_n0p3", "nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    ("pulse_n0p6", "nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    ("pulse_n0p8", "nmos", {"w": "0.8u", "l": "0.13u", "ng": "1"}),
    ("pulse_n1", "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ("pulse_n1p5", "nmos", {"w": "1.5u", "l": "0.13u", "ng": "1"}),
    ("pulse_n1p6", "nmos", {"w": "1.6u", "l": "0.13u", "ng": "1"}),
    ("pulse_n2", "nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    ("pulse_n3x2", "nmos", {"w": "3u", "l": "0.13u", "ng": "2"}),
    ("pulse_n4x2", "nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("pulse_p0p6", "pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    ("pulse_p1p2", "pmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}),
    ("pulse_p2", "pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    ("pulse_p3", "pmos", {"w": "3u", "l": "0.13u", "ng": "1"}),
    ("pulse_p3x2", "pmos", {"w": "3u", "l": "0.13u", "ng": "2"}),
    ("pulse_p4x2", "pmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("pulse_p6x2", "pmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    ("pulse_keeper", "pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
]

TRACK = 0.6                 # Metal2 track pitch
OUTER = ["vss", "vdda"]     # first tracks below every row

# Units as rows of devices, left to right: (device, gate, strips as (net, "u" or "d")), taps, gaps and jumpers.
# A strip marked "u" runs up to the channel tracks, one marked "d" down to the tracks below the row, and one
# marked "v" meets a Metal1 line that the block runs through every slice.
GATE = [
    ("ptap",),
    ("pulse_n0p6", "tapin", [("vss", "d"), ("tm", "u")]),
    ("pulse_n2", "tm", [("vss", "d"), ("tap", "u")]),
    ("pulse_n1p5", "tap", [("vss", "d"), ("tn", "u")]),
    ("pulse_n2", "tn", [("vss", "d"), ("pl", "u")]),
    ("pulse_n2", "tapn", [("vss", "d"), ("pl", "u")]),
    ("gap",),
    ("ntap",),
    ("pulse_p1p2", "tapin", [("vdda", "d"), ("tm", "u")]),
    ("pulse_p4x2", "tm", [("vdda", "d"), ("tap", "u"), ("vdda", "d")]),
    ("pulse_p3x2", "tap", [("vdda", "d"), ("tn", "u"), ("vdda", "d")]),
    ("jumper", "vdda"),
    ("pulse_p4x2", "tapn", [("pm", "d"), ("vdda", "u"), ("pm", "d")]),
    ("pulse_p4x2", "tn", [("pm", "d"), ("pl", "u"), ("pm", "d")]),
]
SET = [
    ("ptap",),
    ("pulse_n0p3", "q", [("vss", "d"), ("qn", "u")]),
    ("pulse_n0p3", "qn", [("vss", "d"), ("en", "u")]),
    ("pulse_n3x2", "pl", [("sa", "u"), ("node", "v"), ("sa", "u")]),
    ("pulse_n3x2", "en", [("vss", "d"), ("sa", "u"), ("vss", "d")]),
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
    ("pulse_n3x2", "pl", [("sa", "u"), ("node", "v"), ("sa", "u")]),
    ("pulse_n3x2", "qn", [("vss", "d"), ("sa", "u"), ("vss", "d")]),
    ("gap",),
    ("ntap",),
    ("pulse_p0p6", "q", [("vdda", "d"), ("qn", "u")]),
    ("pulse_p0p6", "vss", [("vdda", "d"), ("held", "u")]),
]
LATCH = [
    ("ptap",),
    ("jumper", "vss"),
    ("pulse_n4x2", "sn", [("la", "d"), ("lq", "u"), ("la", "d")]),
    ("pulse_n4x2", "lqb", [("la", "d"), ("vss", "u"), ("la", "d")]),
    ("pulse_n2", "rn", [("lb", "d"), ("lqb", "u")]),
    ("pulse_n2", "lq", [("lb", "d"), ("vss", "u")]),
    ("gap",),
    ("ntap",),
    ("pulse_p4x2", "sn", [("vdda", "d"), ("lq", "u"), ("vdda", "d")]),
    ("pulse_p2", "lqb", [("vdda", "d"), ("lq", "u")]),
    ("pulse_p4x2", "rn", [("vdda", "d"), ("lqb", "u"), ("vdda", "d")]),
    ("pulse_p2", "lq", [("vdda", "d"), ("lqb", "u")]),
    ("pulse_p4x2", "lqb", [("vdda", "d"), ("sn", "u"), ("vdda", "d")]),
    ("pulse_p4x2", "lq", [("vdda", "d"), ("rn", "u"), ("vdda", "d")]),
    ("pulse_keeper", "vss", [("vdda", "d"), ("sn", "u")]),
    ("pulse_keeper", "vss", [("vdda", "d"), ("rn", "u")]),
]
DRIVER = [
    ("ptap",),
    ("pulse_n1p6", "lq", [("vss", "d"), ("lqn", "u")]),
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

    Ports in left and right run to that edge of the cell on their tracks. Returns the cell and the x of every
    strip that a line of the block passes through."""
    cell = gdstk.Cell(name)
    channel_y = {net: base + TRACK * index for index, net in enumerate(channel)}
    outer_y = {net: -0.7 - TRACK * index for index, net in enumerate(outer)}
    drops = []
    through = {}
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
                if way == "v":
                    through[net] = x + strip_x
                    continue
                drops.append((x + strip_x, top - 0.01 if way == "u" else bottom + 0.01, net, way))
            height = strips[0][2]
            pad_x = x + strips[-1][0] + 0.45
            pad_y = height + 0.5
            rect(cell, GATPOLY, x + fingers[0][0], fingers[0][2] - 0.01, x + fingers[-1][1], pad_y + 0.075)
            rect(cell, GATPOLY, x + fingers[0][0], pad_y - 0.075, pad_x, pad_y + 0.075)
            poly_contact(cell, pad_x, pad_y)
            drops.append((pad_x, pad_y, gate, "u"))
            if nwell:
                nwell[1] = max(nwell[1], height)
                right_edge = x + strips[-1][0] + 0.15
            x = pad_x + 0.65
    width = x + 0.3

    # Cover the PMOS devices with one well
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
        port = way == "d" or net not in outer
        x0 = 0.0 if port and net in left else min(xs) - 0.3
        x1 = width if port and net in right else max(xs) + 0.3
        rect(cell, METAL2, x0, y - 0.15, x1, y + 0.15)
    return cell, through


def track(net, channel, outer, base):
    if net in channel:
        return base + TRACK * channel.index(net)
    return -0.7 - TRACK * outer.index(net)


def line(cell, x, y0, y1):
    rect(cell, METAL1, x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)


def wire(cell, y, x0, x1):
    rect(cell, METAL2, min(x0, x1), y - 0.15, max(x0, x1), y + 0.15)


def draw(pcells):
    """Set slices on the left, reset slices mirrored on the right, taps between them, latch and drivers below."""
    top = gdstk.Cell("rs_pulse")
    base, driver_base = 3.1, 4.1
    slice_channel = {"set": ["qn", "pl", "en", "sa", "q"], "reset": ["qn", "pl", "held", "sa", "q", "vss"]}
    gate_channel = ["tap", "pl", "tapn", "tn", "vdda", "tapin", "tm"]
    latch_channel, latch_outer = ["vss", "lqb", "lq", "rn", "sn"], OUTER + ["la", "lb"]
    driver_channel, driver_outer = ["lqn", "lqd", "vdda", "pq", "pqb", "lq"], OUTER + ["pa", "pb"]

    # Draw each unit once
    gate, _ = draw_row(pcells, "rs_pulse_gate", GATE, gate_channel, OUTER + ["pm"], base,
                    left=("tapin", "tap", "tapn", "vss", "vdda"), right=("pl", "vss", "vdda"))
    term = {variant: draw_row(pcells, f"rs_pulse_{variant}", items, slice_channel[variant], OUTER, base,
                              left=("pl", "vss", "vdda"), right=("q", "vss", "vdda"))
            for variant, items in (("set", SET), ("reset", RESET))}
    node_x = {variant: unit[1]["node"] for variant, unit in term.items()}
    term = {variant: unit[0] for variant, unit in term.items()}
    latch, _ = draw_row(pcells, "rs_pulse_latch", LATCH, latch_channel, latch_outer, base,
                     left=("sn", "vss", "vdda"), right=("rn", "lq", "vss", "vdda"))
    driver, _ = draw_row(pcells, "rs_pulse_driver", DRIVER, driver_channel, driver_outer, driver_base,
                      left=("vss", "vdda"), right=("lq", "pq", "pqb", "vss", "vdda"))
    gate_width = gate.bounding_box()[1][0]
    term_width = {variant: cell.bounding_box()[1][0] for variant, cell in term.items()}
    slice_high = base + TRACK * (len(gate_channel) - 1) + 0.15
    slice_low = -0.7 - TRACK * 2 - 0.15
    pitch = slice_high - slice_low + 0.6

    # Place the tap lines in the middle between two vss lines, and the slices past them
    tap_pitch = 1.2
    tap_x = {j: (j - 8.5) * tap_pitch for j in range(1, 17)}
    tap_end = tap_x[16] + 0.15
    shield_x = tap_x[16] + tap_pitch
    inner = shield_x + 0.75

    # Place vdda and vss outside the slices, the q pins at the edge, and sn or rn through the stacks
    outer_x = {}
    for side, variant in ((-1, "set"), (1, "reset")):
        edge = inner + gate_width + term_width[variant]
        outer_x[side] = {"vdda": side * (edge + 0.6), "vss": side * (edge + 1.2), "edge": side * (edge + 1.8),
                         "node": side * (inner + gate_width + node_x[variant])}

    # Stack a dummy, eight live slices and a dummy on each side. Reset slices sit four tracks higher, so that
    # every tap track crosses the middle with a free track on either side. Tracks of adjacent taps side by
    # side would couple them by about 8 fF.
    node_top = {}
    stagger = 4 * TRACK
    array_top = slice_high + stagger
    for row in range(10):
        for side, variant in ((-1, "set"), (1, "reset")):
            k = None if row in (0, 9) else (row if variant == "set" else row + 8)
            origin_y = -row * pitch + (stagger if variant == "reset" else 0)
            channel = slice_channel[variant]
            if side < 0:
                top.add(gdstk.Reference(gate, (-inner, origin_y), rotation=math.pi, x_reflection=True))
                top.add(gdstk.Reference(term[variant], (-inner - gate_width, origin_y),
                                        rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(gate, (inner, origin_y)))
                top.add(gdstk.Reference(term[variant], (inner + gate_width, origin_y)))
            y = {net: origin_y + track(net, [], OUTER, base) for net in ("vss", "vdda")}
            y["q"] = origin_y + track("q", channel, [], base)
            y["tap"] = origin_y + track("tap", gate_channel, [], base)
            y["tapn"] = origin_y + track("tapn", gate_channel, [], base)
            y["tapin"] = origin_y + track("tapin", gate_channel, [], base)
            outer_edge = side * (inner + gate_width + term_width[variant])
            lines = outer_x[side]

            # Run every live tap track across the whole middle and pin the tap at the buffer's input. A
            # dummy's inputs go to the vss line beside it and its buffered tap stays in the unit.
            if k is None:
                for net in ("tapin", "tapn"):
                    wire(top, y[net], side * inner, side * shield_x)
                    via1(top, side * shield_x, y[net])
            else:
                j = k + 2 if k <= 14 else k - 14
                for net, tap_index in (("tap", j), ("tapn", j % 16 + 1)):
                    wire(top, y[net], side * inner, -side * tap_end)
                    via1(top, tap_x[tap_index], y[net])
                pin(top, (METAL2, METAL2_PIN, METAL2_TEXT), f"tapb{j}", min(side * inner, side * (inner + 0.6)),
                    y["tapin"] - 0.15, max(side * inner, side * (inner + 0.6)), y["tapin"] + 0.15)

            # Connect the supplies at both ends, and q to the edge or a dummy's to vss
            wire(top, y["vss"], side * inner, side * shield_x)
            via1(top, side * shield_x, y["vss"])
            for net in ("vss", "vdda"):
                wire(top, y[net], outer_edge, lines[net])
                via1(top, lines[net], y[net])
            if row == 0:
                node_top[variant] = origin_y + 2.0
            if k is None:
                wire(top, y["q"], outer_edge, lines["vss"])
                via1(top, lines["vss"], y["q"])
            else:
                wire(top, y["q"], outer_edge, lines["edge"])
                pin(top, (METAL2, METAL2_PIN, METAL2_TEXT), f"q{k}", min(lines["edge"], lines["edge"] - side * 0.6),
                    y["q"] - 0.15, max(lines["edge"], lines["edge"] - side * 0.6), y["q"] + 0.15)
    array_bottom = -9 * pitch + slice_low

    # Centre the latch and the drivers below the slices
    latch_width, driver_width = latch.bounding_box()[1][0], driver.bounding_box()[1][0]
    latch_y = array_bottom - 0.6 - (base + TRACK * 4 + 0.15)
    driver_y = latch_y - 0.7 - TRACK * 3 - 0.15 - 0.6 - (driver_base + TRACK * 5 + 0.15)
    bottom = driver_y - 0.7 - TRACK * 3 - 0.15
    top.add(gdstk.Reference(latch, (-latch_width / 2, latch_y)))
    top.add(gdstk.Reference(driver, (-driver_width / 2, driver_y)))
    lq_x = max(latch_width, driver_width) / 2 + 0.6
    for cell, origin_y, width, channel, outer, row_base in (
            (latch, latch_y, latch_width, latch_channel, latch_outer, base),
            (driver, driver_y, driver_width, driver_channel, driver_outer, driver_base)):
        for net in ("vss", "vdda"):
            y = origin_y + track(net, [], outer, row_base)
            wire(top, y, -width / 2, outer_x[-1][net])
            wire(top, y, width / 2, outer_x[1][net])
            via1(top, outer_x[-1][net], y)
            via1(top, outer_x[1][net], y)
        y = origin_y + track("lq", channel, outer, row_base)
        wire(top, y, width / 2, lq_x)
        via1(top, lq_x, y)
    lq_y = [origin_y + track("lq", channel, [], row_base)
            for origin_y, channel, row_base in ((latch_y, latch_channel, base), (driver_y, driver_channel, driver_base))]
    line(top, lq_x, *lq_y)

    # Run sn and rn through the stack drains of every slice, dummies too, and into the latch
    for side, net, variant in ((-1, "sn", "set"), (1, "rn", "reset")):
        x = outer_x[side]["node"]
        y = latch_y + track(net, latch_channel, [], base)
        wire(top, y, side * latch_width / 2, x)
        via1(top, x, y)
        rect(top, METAL1, x - 0.08, y, x + 0.08, node_top[variant])

    # Run the switch gates down to the bottom edge
    for index, net in enumerate(("pq", "pqb")):
        x = lq_x + 0.9 * (index + 1)
        y = driver_y + track(net, driver_channel, [], driver_base)
        wire(top, y, driver_width / 2, x + 0.15)
        via1(top, x, y)
        line(top, x, y, bottom)
        pin(top, (METAL1, METAL1_PIN, METAL1_TEXT), net, x - 0.15, bottom - 0.15, x + 0.15, bottom + 0.45)

    # Draw the tap and shield lines over the slices and the supplies down the sides
    line_top = array_top + 0.6
    for j, x in tap_x.items():
        rect(top, METAL1, x - 0.1, array_bottom - 0.15, x + 0.1, line_top + 0.15)
    for side in (-1, 1):
        line(top, side * shield_x, line_top, array_bottom)
        for net in ("vss", "vdda"):
            line(top, outer_x[side][net], line_top, bottom)
    for net in ("vss", "vdda"):
        x = outer_x[-1][net]
        pin(top, (METAL1, METAL1_PIN, METAL1_TEXT), net, x - 0.15, line_top - 0.45, x + 0.15, line_top + 0.15)
    return top
