#!/usr/bin/env python3
import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn bottom to top; cuts and implants are left out to keep the picture legible
STYLE = [
    ((64, 20), "nwell", "#d9ead3", 1.0),
    ((75, 20), "5 V oxide", "#fff2cc", 0.5),
    ((65, 20), "diff", "#6aa84f", 0.9),
    ((65, 44), "tap", "#38761d", 0.9),
    ((66, 20), "poly", "#cc0000", 0.8),
    ((86, 20), "precision resistor", "#e69138", 0.35),
    ((68, 20), "met1", "#3d85c6", 0.35),
    ((69, 20), "met2", "#a64d79", 0.35),
    ((70, 20), "met3", "#7f6000", 0.35),
    ((89, 44), "MIM", "#20124d", 0.5),
]


def main():
    parser = argparse.ArgumentParser(description="picture of a GDS top cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    tops = library.top_level()
    if len(tops) != 1:
        sys.exit(f"{args.gds}: expected one top cell, found {len(tops)}")
    polygons = tops[0].get_polygons()
    if not polygons:
        sys.exit(f"{args.gds}: the top cell is empty")

    figure, axes = plt.subplots(figsize=(7, 8.5))
    handles = []
    for key, name, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    (x0, y0), (x1, y1) = tops[0].bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{tops[0].name}, {x1 - x0:.0f} um by {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=args.dpi)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
