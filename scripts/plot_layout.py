# Detector layout plot

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "detector.gds"
PNG = ROOT / "doc" / "plots" / "detector_layout.png"

# drawn from the bottom layer up
LAYERS = [
    ("nwell", (64, 20), "#d9ead3"),
    ("diff", (65, 20), "#6aa84f"),
    ("tap", (65, 44), "#38761d"),
    ("poly", (66, 20), "#cc0000"),
    ("rpm", (86, 20), "#f4cccc"),
    ("li1", (67, 20), "#8e7cc3"),
    ("met1", (68, 20), "#3d85c6"),
    ("met2", (69, 20), "#e69138"),
    ("met3", (70, 20), "#bf9000"),
    ("capm", (89, 44), "#741b47"),
    ("met4", (71, 20), "#45818e"),
]


def main():
    if not GDS.exists():
        raise SystemExit(f"{GDS.relative_to(ROOT)} is missing: run make build first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("detector")
    if top is None:
        raise SystemExit("no cell named detector in the GDS")
    bounds = top.dbbox()

    figure, axes = plt.subplots(figsize=(12, 12 * bounds.height() / bounds.width() + 0.6), dpi=130)
    for name, (layer, datatype), colour in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        boxes = []
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            polygon = shapes.shape().dpolygon.transformed(shapes.dtrans())
            boxes.append([(point.x, point.y) for point in polygon.each_point_hull()])
            shapes.next()
        axes.add_collection(PolyCollection(boxes, facecolors=colour, edgecolors="none", alpha=0.55, label=name))
        print(f"{name}: {len(boxes)} shapes", file=sys.stderr)

    axes.set_xlim(bounds.left, bounds.right)
    axes.set_ylim(bounds.bottom, bounds.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"detector, {bounds.width():.1f} x {bounds.height():.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
