#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# routed_logic.py  routed band logic from the flow's final GDS
# ---------------------------------------------------------------------------
# python3 doc/plots/routed_logic.py OUTPUT.png RUN_FOLDER
# RUN_FOLDER is a flow bench run (its describe.txt and orfs/ work folder).
import sys
from pathlib import Path

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                    # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch               # noqa: E402

GDS = Path("orfs/results/asap7/achtileclock_logic/base/6_final.gds")

# ASAP7 GDS layers, lowest first
METALS = [
    ("M2", 20, "#1f77b4"),
    ("M3", 30, "#2ca02c"),
    ("M4", 40, "#d62728"),
    ("M5", 50, "#9467bd"),
    ("M6", 60, "#ff7f0e"),
]
PHYSICAL = ("FILLER", "TAPCELL", "DECAP")


def polygons(shapes, dbu):
    found = []
    for shape in shapes.each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            hull = shape.polygon.each_point_hull()
            found.append([(point.x * dbu, point.y * dbu) for point in hull])
    return found


def cells(top, dbu):
    logic, physical = [], []
    for instance in top.each_inst():
        name = instance.cell.name
        if not name.endswith(("_R", "_L", "_SL")):
            continue
        box = instance.bbox()
        corners = [(box.left * dbu, box.bottom * dbu), (box.right * dbu, box.bottom * dbu),
                   (box.right * dbu, box.top * dbu), (box.left * dbu, box.top * dbu)]
        (physical if name.startswith(PHYSICAL) else logic).append(corners)
    return logic, physical


def main(output, folder):
    folder = Path(folder).resolve()
    gds = folder / GDS
    if not gds.is_file():
        sys.exit(f"routed_logic: no final GDS at {gds}")
    describe = (folder / "describe.txt").read_text().strip() if (folder / "describe.txt").is_file() \
        else "no describe"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu
    logic, physical = cells(top, dbu)

    figure, axis = plt.subplots(figsize=(5.6, 4.9))
    axis.add_collection(PolyCollection(physical, facecolor="#f0f0f0", edgecolor="none"))
    axis.add_collection(PolyCollection(logic, facecolor="#c8c8c8", edgecolor="#a0a0a0", linewidth=0.1))
    legend = [Patch(facecolor="#c8c8c8", edgecolor="#a0a0a0", label=f"cells ({len(logic)})")]
    for name, number, colour in METALS:
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        shapes = polygons(top.shapes(index), dbu)
        axis.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.55))
        legend.append(Patch(facecolor=colour, alpha=0.55, label=name))

    box = top.bbox()
    axis.set_xlim(box.left * dbu, box.right * dbu)
    axis.set_ylim(box.bottom * dbu, box.top * dbu)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)", fontsize=8)
    axis.set_ylabel("y (um)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(handles=legend, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    axis.set_title("achtileclock_logic routed on ASAP7, stock ORFS flow (flow bench)", fontsize=8)
    figure.text(0.01, 0.01, f"{gds}\ntree {describe}", fontsize=5, family="monospace", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: routed_logic.py OUTPUT.png RUN_FOLDER")
    main(sys.argv[1], sys.argv[2])
