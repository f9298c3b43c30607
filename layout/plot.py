"""Picture of a drawn block for the datasheet."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# Drawing order and colours of the layers shown
LAYERS = [((31, 0), "NWell", "#d9d9d9"), ((1, 0), "Activ", "#4caf50"), ((14, 0), "pSD", "none"),
          ((7, 0), "nSD", "none"), ((5, 0), "GatPoly", "#e53935"), ((6, 0), "Cont", "#000000"),
          ((8, 0), "Metal1", "#1e88e5"), ((19, 0), "Via1", "#6d4c41"), ((10, 0), "Metal2", "#8e24aa"),
          ((29, 0), "Via2", "#3e2723"), ((30, 0), "Metal3", "#fb8c00")]


def main(argv=None):
    source, target = (argv or sys.argv[1:])[:2]
    top = gdstk.read_gds(source).top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 5))
    polygons = top.get_polygons()
    for (layer, datatype), name, colour in LAYERS:
        if colour == "none":
            continue
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) == (layer, datatype):
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.45))
    for label in top.get_labels(depth=0):
        axes.annotate(label.text, label.origin, fontsize=7)
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(top.name)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
