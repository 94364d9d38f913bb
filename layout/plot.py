"""Plots a drawn cell from its GDS, one colour a layer."""

import argparse
import pathlib
import subprocess

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent

# layer: (name, colour, alpha), drawn bottom up
SHOWN = {
    (1, 0): ("Activ", "#2e8b57", 0.6),
    (14, 0): ("pSD", "#d2b48c", 0.25),
    (5, 0): ("GatPoly", "#d62728", 0.7),
    (128, 0): ("PolyRes", "#8c564b", 0.7),
    (8, 0): ("Metal1", "#1f77b4", 0.35),
    (10, 0): ("Metal2", "#9467bd", 0.35),
    (30, 0): ("Metal3", "#17becf", 0.4),
    (50, 0): ("Metal4", "#bcbd22", 0.4),
    (67, 0): ("Metal5", "#ff7f0e", 0.3),
    (36, 0): ("MIM", "#e377c2", 0.35),
    (126, 0): ("TopMetal1", "#7f7f7f", 0.25),
}


def checkout_run():
    """The make layout run of this checkout, named by its commit, while the drawing scripts are
    those of that commit."""
    try:
        commit = subprocess.run(["git", "-C", str(HERE), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        edited = subprocess.run(["git", "-C", str(HERE), "status", "--porcelain", "--", "."],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise SystemExit("not in a git checkout: name the run with --run") from exc
    if edited:
        raise SystemExit(f"layout/ differs from commit {commit}: name the run with --run")
    return f"make layout at commit {commit}"


def plot(gds, cell_name, out, run):
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    flat = cell.copy(cell_name + "_flat").flatten()
    figure, axes = plt.subplots(figsize=(6.4, 7.2), dpi=110)
    for (layer, datatype), (name, colour, alpha) in SHOWN.items():
        shapes = [polygon.points for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    # port names, raised a line where they would cover a neighbour's
    placed = []
    for label in sorted((label for label in flat.labels if label.texttype == 25), key=lambda one: one.origin):
        x, y = label.origin
        while any(abs(x - other_x) < 5.0 and abs(y - other_y) < 2.0 for other_x, other_y in placed):
            y += 2.2
        placed.append((x, y))
        axes.annotate(label.text, label.origin, (x, y), fontsize=6, ha="center", va="center",
                      arrowprops={"arrowstyle": "-", "lw": 0.4} if y != label.origin[1] else None,
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 6)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"{cell_name}, drawn by layout/ilfd_core.py, {run}\n"
                   f"{x1 - x0:.1f} um by {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, bbox_inches="tight")
    plt.close(figure)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/ilfd_core.gds")
    parser.add_argument("--cell", default="ilfd_core")
    parser.add_argument("--out", default="doc/plots/ilfd_core_layout.png")
    parser.add_argument("--run", help="the run that wrote the GDS (default: make layout at the "
                        "commit of this checkout, which must hold layout/ unchanged)")
    args = parser.parse_args(argv)
    plot(pathlib.Path(args.gds), args.cell, pathlib.Path(args.out), args.run or checkout_run())


if __name__ == "__main__":
    main()
