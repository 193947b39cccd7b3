"""Writes doc/plots/core_layout.png from build/gds/core.gds (make layout)."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# drawn from the bottom up: layer, datatype, colour, opacity
LAYERS = [
    ((64, 18), "tab:purple", 0.15),  # deep n-well
    ((64, 20), "tab:blue", 0.15),  # n-well
    ((65, 20), "tab:green", 0.5),  # diffusion
    ((66, 20), "tab:red", 0.6),  # poly
    ((68, 20), "tab:cyan", 0.25),  # met1
    ((69, 20), "tab:olive", 0.25),  # met2
    ((70, 20), "tab:orange", 0.2),  # met3
    ((89, 44), "tab:brown", 0.25),  # MIM top plate
    ((71, 20), "tab:gray", 0.15),  # met4
]
PORTS = {"in_p", "in_n", "out_p", "out_n", "vdd", "vdd_pass", "vss", "vx", "gate", "hdr", "vdd1"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/core.gds")
    parser.add_argument("--out", default="doc/plots/core_layout.png")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"{args.gds} is missing: run make layout first")

    (core,) = [cell for cell in gdstk.read_gds(args.gds).top_level() if cell.name == "core"]
    shapes = {}
    for polygon in core.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(8, 4.6), dpi=100)
    for layer, colour, alpha in LAYERS:
        for points in shapes.get(layer, []):
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    shown = set()
    for label in core.labels:
        if label.text in PORTS and label.text not in shown:
            shown.add(label.text)
            axes.annotate(label.text, label.origin, fontsize=7, ha="center")
    (x0, y0), (x1, y1) = core.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("core: driver stack (left), header, clamp, pass device and MIM arrays (right)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
