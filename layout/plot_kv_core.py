#!/usr/bin/env python3
"""Floor plan of build/gds/kv_core.gds, each npn13G2 unit coloured by the track its wiring reaches."""

import sys
from collections import defaultdict

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

GDS = "build/gds/kv_core.gds"
PNG = "doc/kv_core_layout.png"

# Where a unit's Via2 sits, from its emitter: on the EQ1 track for Q1, on the E track for Q2
Q1_EMITTER_VIA = 0.0
Q2_EMITTER_VIA = -2.2

# Blocks, named beside a port label inside them (offset of the name in um)
BLOCKS = {"VDD": ("R_C1 and R_C2", (10, -4)), "EQ1": ("R1, R2 and its fine part", (60, -8)),
          "T3": ("trim segments", (-10, 8)), "TAIL": ("XM1 and XM2 between XMD1 and XMD2", (-15, -12)),
          "LK": ("cascodes", (25, -12))}

layout = db.Layout()
layout.read(GDS)
top = layout.cell("kv_core")
if top is None:
    sys.exit(f"{GDS} has no cell kv_core")


def boxes(number, recursive=True):
    index = layout.find_layer(number, 0)
    if index is None:
        return []
    shapes = top.begin_shapes_rec(index) if recursive else top.shapes(index)
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(shapes).merged().each()]


def key(x, y):
    return round(x, 3), round(y, 3)


vias = {key(box.center().x, box.center().y) for box in boxes(29, recursive=False)}
units = [instance.dcplx_trans.disp for instance in top.each_inst() if instance.cell.name == "npn13G2"]
if not units:
    sys.exit(f"{GDS} places no npn13G2 cell")
columns = sorted({key(point.x, 0)[0] for point in units})
rows = sorted({key(0, point.y)[1] for point in units})

kinds = defaultdict(list)
for point in units:
    x, y = key(point.x, point.y)
    if x in (columns[0], columns[-1]) or y in (rows[0], rows[-1]):
        kinds["dummy ring"].append(point)
        continue
    q1, q2 = key(x, y + Q1_EMITTER_VIA) in vias, key(x, y + Q2_EMITTER_VIA) in vias
    if q1 == q2:
        sys.exit(f"the npn13G2 unit at ({x}, {y}) reaches neither or both emitter tracks")
    kinds["Q1" if q1 else "Q2"].append(point)

colours = {"Q1": "#9ecae1", "Q2": "#08306b", "dummy ring": "#bdbdbd"}
figure, axes = plt.subplots(figsize=(10, 8))
for name, points in kinds.items():
    patches = [Rectangle((point.x - 3.0, point.y - 3.0), 6.0, 6.4) for point in points]
    axes.add_collection(PatchCollection(patches, facecolor=colours[name], edgecolor="none",
                                        label=f"{name} ({len(points)} units)"))

layers = [(50, "Metal4 lines", "#fdae6b", 0.6), (40, "substrate ties", "#74c476", 1.0),
          (36, "MIM", "#fdd0a2", 1.0), (128, "rppd bodies", "#cb181d", 1.0), (5, "MOS gates", "#6a51a3", 1.0)]
for number, name, colour, alpha in layers:
    patches = [Rectangle((box.left, box.bottom), box.width(), box.height()) for box in boxes(number)]
    if number == 5:
        patches = [patch for patch in patches if patch.get_y() < -20]
    axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=alpha, label=name))

texts = [(text.string, text.x * layout.dbu, text.y * layout.dbu)
         for index in layout.layer_indexes() for text in db.Texts(top.shapes(index)).each()]
for label, (block, (dx, dy)) in BLOCKS.items():
    where = [(x, y) for name, x, y in texts if name == label]
    if not where:
        sys.exit(f"no label {label} in {GDS}")
    x, y = where[0]
    axes.annotate(block, (x, y), xytext=(x + dx, y + dy), fontsize=8, arrowprops={"arrowstyle": "-", "lw": 0.5})
for mim in boxes(36):
    axes.text(mim.center().x, mim.center().y, "XCD2", fontsize=8, ha="center", va="center")

axes.set_xlim(-8, top.dbbox().right + 8)
axes.set_ylim(top.dbbox().bottom - 14, top.dbbox().top + 5)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
box = top.dbbox()
axes.set_title(f"kv_core, {box.width():.0f} by {box.height():.0f} um: "
               "one Q2 unit amid eight Q1 units in every 3 by 3 tile", fontsize=10)
axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4, fontsize=8, frameon=False)
figure.savefig(PNG, dpi=110, bbox_inches="tight")
print(f"wrote {PNG}: " + ", ".join(f"{len(points)} {name}" for name, points in sorted(kinds.items())))
