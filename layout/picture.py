"""Writes doc/layout-BLOCK.png, a plot of a drawn block's GDS, for the documents."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# layer, datatype: colour, opacity, name
LAYERS = {
    (31, 0): ("#c8e6c9", 0.5, "NWell"),
    (14, 0): ("#ffe0b2", 0.5, "pSD"),
    (1, 0): ("#66bb6a", 0.7, "Activ"),
    (5, 0): ("#e53935", 0.7, "GatPoly"),
    (8, 0): ("#1e88e5", 0.35, "Metal1"),
    (10, 0): ("#8e24aa", 0.35, "Metal2"),
    (30, 0): ("#fb8c00", 0.35, "Metal3"),
    (50, 0): ("#00897b", 0.35, "Metal4"),
    (6, 0): ("#212121", 0.9, "Contact"),
    (19, 0): ("#212121", 0.9, "Via1"),
    (29, 0): ("#212121", 0.9, "Via2"),
    (49, 0): ("#212121", 0.9, "Via3"),
}


def draw(block):
    library = gdstk.read_gds(ROOT / f"build/gds/{block}.gds")
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"picture: build/gds/{block}.gds has {len(tops)} top cells")
    top = tops[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    width, height = x1 - x0, y1 - y0
    figure, axes = plt.subplots(figsize=(min(11, max(6, 2.5 + width / 8)), min(9, max(4, 1.5 + height / 8))))
    for key, (colour, alpha, name) in LAYERS.items():
        shapes = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        for index, polygon in enumerate(shapes):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha,
                                   label=name if index == 0 else None))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    axes.set_title(f"{block}: drawn layout, {width:.1f} x {height:.1f} um\n"
                   f"build/gds/{block}.gds written by make layout", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / f"doc/layout-{block}.png", dpi=110)


if __name__ == "__main__":
    for block in sys.argv[1:]:
        draw(block)
