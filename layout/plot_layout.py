#!/usr/bin/env python3
import argparse
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# GDS layer, datatype, colour and opacity, drawn in this order
LAYERS = [
    ("nwell", 64, 20, "#c8b08a", 0.35),
    ("diff", 65, 20, "#2e8b57", 0.8),
    ("tap", 65, 44, "#6b8e23", 0.8),
    ("poly", 66, 20, "#d62728", 0.8),
    ("li", 67, 20, "#9467bd", 0.35),
    ("met1", 68, 20, "#1f77b4", 0.45),
    ("met2", 69, 20, "#ff7f0e", 0.45),
    ("met3", 70, 20, "#17becf", 0.35),
    ("capm", 89, 44, "#8c564b", 0.5),
    ("met4", 71, 20, "#7f7f7f", 0.35),
]


def flat_polygons(path, top=None):
    """Every shape of the layers above, flattened, in um, as lists of points by layer name."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise ValueError(f"{path}: no top cell {top or ''}")
    found = {}
    for name, layer, datatype, _, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        found[name] = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                       for polygon in region.each()]
    if not found:
        raise ValueError(f"{path}: none of the drawn layers is in {cell.name}")
    return cell.name, found


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    texts = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.append((shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
    return texts


def main():
    parser = argparse.ArgumentParser(description="Plan view of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    name, polygons = flat_polygons(args.gds)
    figure, axes = plt.subplots(figsize=(8, 6.4), dpi=100)
    for layer, _, _, colour, alpha in LAYERS:
        if layer in polygons:
            axes.add_collection(PolyCollection(polygons[layer], facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=layer))
    for text, x, y in labels(args.gds):
        axes.annotate(text, (x, y), fontsize=8, weight="bold", ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "alpha": 0.8, "lw": 0})
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title or name, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
