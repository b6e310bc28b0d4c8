# This script made doc/core_layout.png, the drawn core with its blocks outlined

import os
import runpy
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
OUTPUT = os.path.join(ROOT, "doc", "core_layout.png")

# Layers drawn from the bottom up, with their colours
SHOWN = [
    ("rpm", "#f4b6c2"), ("diff", "#7fbf7f"), ("poly", "#d9534f"), ("met1", "#5b7fd6"),
    ("met2", "#c05fc0"), ("met3", "#3fb8c8"), ("capm", "#f0a030"), ("met4", "#e07b00"),
]

# Draw the core again, in memory, to read its geometry and where each block went
os.chdir(ROOT)
print("drawing the core with layout/core.py")
core = runpy.run_path(os.path.join(ROOT, "layout", "core.py"))
top, layer = core["top"], core["layer"]
end_of = core["end_of"]

figure, axes = plt.subplots(figsize=(5.6, 8.0), dpi=110)
for name, colour in SHOWN:
    region = db.Region(top.begin_shapes_rec(layer[name])).merged()
    shapes = [[(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()] for polygon in region.each()]
    print(f"{name}: {len(shapes)} polygons")
    axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))

# Outline the blocks
north = core["edges"]["north"]
blocks = [
    ("latch", core["latch_west"], core["n_y"] - 1.0, core["latch_east"], north),
    ("clocks, flip-flop, drivers", core["logic_n"][0]["x"], core["n_y"] - 1.0, end_of(core["logic_p"]), north),
    ("vsw drivers", core["vsw_p"][0]["x"], core["p_y"] - 1.0, end_of(core["vsw_p"]), north),
    ("decap", core["decap_west"][0]["x"], core["switch_y"] - 1.0, end_of(core["decap_west"]), core["s_top"]),
    ("delay", core["delay_x"][0] - 1.0, core["switch_y"] - 1.0, core["delay_x"][1] + 1.5, core["s_top"]),
    ("switches", core["switch_row"][0]["x"], core["switch_y"] - 1.0, end_of(core["switch_row"]), core["s_top"]),
    ("decap", core["decap_east"][0]["x"], core["switch_y"] - 1.0, end_of(core["decap_east"]), core["s_top"]),
    ("DAC units", core["WEST"], core["row2_y"] - 19.0, core["array_end"], core["a0_top"]),
    ("reset", core["reset_n"][0]["x"], core["top_y"] - 1.0, end_of(core["reset_p"]), core["a0_top"]),
    ("degeneration resistors", core["WEST"], core["rail_y"], core["array_end"], core["a2_top"]),
    ("filter resistor", core["strip_west"], core["strip_y"][-1] - 1.0, core["strip_west"] + core["strip_l"] + 4.2,
     core["fb_top"]),
    ("filter capacitors", core["WEST"], 0.0, end_of(core["capacitor_rows"][0]), core["strip_y"][-1] - 1.0),
]
for text, x1, y1, x2, y2 in blocks:
    axes.add_patch(plt.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="black", linewidth=0.8))
    axes.text((x1 + x2) / 2, (y1 + y2) / 2, text, ha="center", va="center", fontsize=7,
              bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none", "pad": 1})

box = top.dbbox()
axes.set_xlim(box.left - 2, box.right + 2)
axes.set_ylim(box.bottom - 2, box.top + 2)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"Gyrerail core, {box.width():.0f} x {box.height():.0f} um")
figure.tight_layout()
figure.savefig(OUTPUT)
print(f"wrote {OUTPUT}, {os.path.getsize(OUTPUT) // 1024} kB")
sys.exit(0 if os.path.getsize(OUTPUT) < 100_000 else 1)
