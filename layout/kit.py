"""Layers, rules and shapes of the kit shared by the drawn blocks."""

import os
import pathlib
import subprocess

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
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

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
