"""Layout of the retimed feedback core: the DAC switch pair."""

import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"

# Layers of the kit (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)

# Rules used below, um
CONT_SIZE = 0.16
CONT_ENCLOSURE = 0.07      # Activ or GatPoly around Cont
VIA1_SIZE = 0.19
M1_VIA_PAD = 0.31          # Metal1 square under Via1 with its end-of-line enclosure
M2_WIDTH = 0.30
M2_SPACE = 0.30

PCELL_SCRIPT = """
import pya
devices = {devices!r}
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
keep = []
for name, kind, params in devices:
    variant = layout.create_cell(kind, "SG13_dev", params)
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    keep.append(static.cell_index())
options = pya.SaveLayoutOptions()
options.select_all_cells = False
for index in keep:
    options.add_cell(index)
layout.write({path!r}, options)
"""


def make_pcells(devices):
    """Draw each kit device once through KLayout's PCells, one after another, into one GDS."""
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "pcells.gds"
    script = BUILD / "pcells.py"
    script.write_text(PCELL_SCRIPT.format(devices=devices, path=str(path)))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    print(f"drawing {len(devices)} kit devices through KLayout", flush=True)
    subprocess.run(["klayout", "-zz", "-r", str(script)], check=True, env=environment)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name, _, _ in devices if name not in cells]
    if missing:
        raise RuntimeError(f"KLayout drew no {missing}")
    return cells


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA1_SIZE)
    square(cell, METAL1, x, y, M1_VIA_PAD)
    square(cell, METAL2, x, y, M2_WIDTH)


def pin(cell, layers, name, x0, y0, x1, y1):
    metal, pin_layer, text_layer = layers
    rect(cell, pin_layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text_layer[0], texttype=text_layer[1]))


def poly_contact(cell, x, y):
    """A GatPoly pad with one contact and its Metal1 pad, centred at (x, y)."""
    square(cell, GATPOLY, x, y, CONT_SIZE + 2 * CONT_ENCLOSURE)
    square(cell, CONT, x, y, CONT_SIZE)
    square(cell, METAL1, x, y, M1_VIA_PAD)


def tap(cell, x0, y0, x1, y1, implant):
    """A well or substrate tap: Activ with its implant and a row of contacts under Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    rect(cell, METAL1, x0, y0, x1, y1)
    count = max(1, int((x1 - x0 - 2 * CONT_ENCLOSURE + 0.18) // (CONT_SIZE + 0.18)))
    pitch = CONT_SIZE + 0.18
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(cell, CONT, start + index * pitch, (y0 + y1) / 2, CONT_SIZE)


def finger_strips(device):
    """Metal1 source and drain strips of a kit MOS cell, left to right, as (x centre, y bottom, y top)."""
    strips = []
    for polygon in device.polygons:
        if (polygon.layer, polygon.datatype) == METAL1:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            strips.append(((x0 + x1) / 2, y0, y1))
    return sorted(set(strips))


def gate_fingers(device):
    fingers = []
    for polygon in device.polygons:
        if (polygon.layer, polygon.datatype) == GATPOLY:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            fingers.append((x0, x1, y1))
    return sorted(set(fingers))


def draw_dacsw(pcells):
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


def main(argv=None):
    names = (argv or sys.argv[1:]) or ["rs_dacsw"]
    pcells = make_pcells([
        ("dacsw_unit", "pmos", {"w": "4u", "l": "0.2u", "ng": "2"}),
        ("dacsw_dummy", "pmos", {"w": "2u", "l": "0.2u", "ng": "1"}),
    ])
    for name in names:
        if name != "rs_dacsw":
            print(f"no drawing for {name}", file=sys.stderr)
            return 1
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = draw_dacsw(pcells)
        for dependency in top.dependencies(True):
            library.add(dependency)
        library.add(top)
        path = BUILD / f"{name}.gds"
        library.write_gds(str(path))
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
