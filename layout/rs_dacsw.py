"""The DAC switch pair."""

import gdstk

from kit import (GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, M2_WIDTH, NSD,
                 NWELL, PSD, finger_strips, gate_fingers, pin, poly_contact, rect, tap, via1)

# Kit devices drawn through KLayout
DEVICES = [
    ("dacsw_unit", "pmos", {"w": "4u", "l": "0.2u", "ng": "2"}),
    ("dacsw_dummy", "pmos", {"w": "2u", "l": "0.2u", "ng": "1"}),
]


def draw(pcells):
    """The switch pair as A B B A halves of two fingers each, a dummy at each end, in one well tied to dsrc."""
    cell = gdstk.Cell("rs_dacsw")
    unit, dummy = pcells["dacsw_unit"], pcells["dacsw_dummy"]
    gap = 0.6
    order = ["dummy", "A", "B", "B", "A", "dummy"]

    # Buses: gates above the row, source and drains below it
    height = max(strip[2] for strip in finger_strips(unit))
    bus_y = {"pq": height + 1.2, "pqb": height + 1.9, "dsrc": -1.0, "s1p": -1.7, "s1n": -2.4}
    gate_of = {"A": "pq", "B": "pqb"}
    drain_of = {"A": "s1p", "B": "s1n"}

    # Place the row, a well tap first and last
    x = 0.0
    tap_width = 0.3
    taps = [x]
    x += tap_width + gap
    for role in order:
        device = dummy if role == "dummy" else unit
        cell.add(gdstk.Reference(device, (x, 0)))
        strips = finger_strips(device)
        fingers = gate_fingers(device)
        sources = strips[0::2]
        drains = strips[1::2]

        # Join the gate fingers above the channel and contact them
        top = fingers[0][2]
        pad_y = top + 0.27
        rect(cell, GATPOLY, x + fingers[0][0], top - 0.01, x + fingers[-1][1], pad_y + 0.15)
        pad_x = x + (fingers[0][0] + fingers[-1][1]) / 2
        poly_contact(cell, pad_x, pad_y)

        if role == "dummy":
            # Tie gate, source and drain of the dummy to dsrc
            source_x = x + sources[0][0]
            rect(cell, METAL1, source_x - 0.08, height - 0.01, source_x + 0.08, pad_y + 0.155)
            rect(cell, METAL1, min(source_x, pad_x) - 0.08, pad_y - 0.155, max(source_x, pad_x) + 0.08, pad_y + 0.155)
            for strip_x, _, _ in strips:
                rect(cell, METAL1, x + strip_x - 0.08, bus_y["dsrc"], x + strip_x + 0.08, 0.01)
                via1(cell, x + strip_x, bus_y["dsrc"])
        else:
            rect(cell, METAL1, pad_x - 0.08, pad_y, pad_x + 0.08, bus_y[gate_of[role]])
            via1(cell, pad_x, bus_y[gate_of[role]])
            for strip_x, _, _ in sources:
                rect(cell, METAL1, x + strip_x - 0.08, bus_y["dsrc"], x + strip_x + 0.08, 0.01)
                via1(cell, x + strip_x, bus_y["dsrc"])
            for strip_x, _, _ in drains:
                rect(cell, METAL1, x + strip_x - 0.08, bus_y[drain_of[role]], x + strip_x + 0.08, 0.01)
                via1(cell, x + strip_x, bus_y[drain_of[role]])
        (x0, _), (x1, _) = device.bounding_box()
        x += max(strip[0] for strip in strips) + 0.15 + gap
    taps.append(x)
    right = x + tap_width

    # Merge the implant of the row, whose gaps are narrower than pSD spacing
    rect(cell, PSD, taps[0] + tap_width + gap - 0.18, -0.3, taps[1] - gap + 0.18, height + 0.3)

    # Tie the well to dsrc through a tap at each end
    for tap_x in taps:
        tap(cell, tap_x, 0, tap_x + tap_width, height, NSD)
        rect(cell, METAL1, tap_x, bus_y["dsrc"], tap_x + tap_width, 0.01)
        via1(cell, tap_x + tap_width / 2, bus_y["dsrc"])
    rect(cell, NWELL, -0.4, -0.4, right + 0.4, height + 0.4)

    # Run the buses across the row and label the ports at their left ends
    for name, y in bus_y.items():
        rect(cell, METAL2, -0.4, y - M2_WIDTH / 2, right + 0.4, y + M2_WIDTH / 2)
        pin(cell, (METAL2, METAL2_PIN, METAL2_TEXT), name, -0.4, y - M2_WIDTH / 2, 0.2, y + M2_WIDTH / 2)

    # Tap the substrate to vss below the buses
    tap(cell, 0, -3.6, right, -3.3, PSD)
    pin(cell, (METAL1, METAL1_PIN, METAL1_TEXT), "vss", 0, -3.6, 0.6, -3.3)

    # The block draws no VDDA wire; its port is a labelled stub
    stub = bus_y["pqb"] + 0.6
    rect(cell, METAL2, right - 0.6, stub - 0.15, right + 0.4, stub + 0.15)
    pin(cell, (METAL2, METAL2_PIN, METAL2_TEXT), "vdda", right - 0.6, stub - 0.15, right + 0.4, stub + 0.15)
    return cell
