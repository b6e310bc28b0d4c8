# This script made the datasheet's plots in doc/plots/, from the run folders named on its command line
import argparse
import glob
import os
import re
import runpy
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
OUTPUT = os.path.join(ROOT, "doc", "plots")
CORNERS = ["tt", "ss_cold", "ff_hot"]
LARGEST_PNG = 100_000

# Layers drawn from the bottom up, with their colours
SHOWN = [
    ("rpm", "#f4b6c2"), ("diff", "#7fbf7f"), ("poly", "#d9534f"), ("met1", "#5b7fd6"),
    ("met2", "#c05fc0"), ("met3", "#3fb8c8"), ("capm", "#f0a030"), ("met4", "#e07b00"),
]
OVERDRIVE = re.compile(r"^overdrive (\S+) V: (\S+) ppm from the first\s*$")


def save(figure, name):
    """Write one plot and fail if it is too large for the repository."""
    path = os.path.join(OUTPUT, name)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    size = os.path.getsize(path)
    print(f"wrote {path}, {size // 1024} kB")
    if size > LARGEST_PNG:
        raise ValueError(f"{path} is {size} bytes, above {LARGEST_PNG}")


def run_folder(base, bench, corner):
    """Return the run folder of one bench at one corner, which must exist."""
    folder = os.path.join(base, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise ValueError(f"no run of {bench} at {corner} in {base}")
    return folder


def plot_noise(modulator):
    """Plot the input-referred noise density at 125 C, the mean of the DAC's two states."""
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for corner in CORNERS:
        folder = run_folder(modulator, "noise", f"{corner}_temp_125")
        split = np.loadtxt(os.path.join(folder, "noise_split_density.txt"))
        steered = np.loadtxt(os.path.join(folder, "noise_steered_density.txt"))
        if split.shape != steered.shape or not np.allclose(split[:, 0], steered[:, 0]):
            raise ValueError(f"the two noise spectra at {corner} have different frequencies")
        density = np.sqrt((split[:, 1] ** 2 + steered[:, 1] ** 2) / 2)
        axes.loglog(split[:, 0], density * 1e9, label=f"{corner}, 125 C")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise, .noise estimate, mean of split and steered DAC")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "input_noise.png")


def plot_dac_charge(core):
    """Plot the DAC charge's change against latch overdrive at each corner, extracted core."""
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for corner in CORNERS:
        with open(os.path.join(run_folder(core, "dac_charge", corner), "run.log")) as handle:
            points = [OVERDRIVE.match(line.strip()) for line in handle]
        points = [(float(match.group(1)), float(match.group(2))) for match in points if match]
        if len(points) < 2:
            raise ValueError(f"dac_charge at {corner} printed no charge against overdrive")
        overdrive, change = zip(*points)
        axes.semilogx(np.array(overdrive) * 1e3, change, marker="o", label=corner)
    axes.set_xlabel("overdrive from the latch trip point (mV)")
    axes.set_ylabel("charge change from 0.1 mV (ppm)")
    axes.set_title("DAC charge of a one against latch overdrive, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "dac_charge.png")


def plot_core():
    """Draw the core again in memory and plot its layers with the blocks outlined."""
    import klayout.db as db

    os.chdir(ROOT)
    print("drawing the core with layout/core.py")
    core = runpy.run_path(os.path.join(ROOT, "layout", "core.py"))
    top, layer = core["top"], core["layer"]
    end_of = core["end_of"]

    figure, axes = plt.subplots(figsize=(5.6, 8.0), dpi=110)
    for name, colour in SHOWN:
        region = db.Region(top.begin_shapes_rec(layer[name])).merged()
        shapes = [[(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()]
                  for polygon in region.each()]
        print(f"{name}: {len(shapes)} polygons")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))

    # outline the blocks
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
    save(figure, "core_layout.png")


def main(argv):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from sign-off run folders")
    parser.add_argument("--modulator", default=os.path.join(ROOT, "build", "signoff", "gyrerail"),
                        help="run folder of signoff run signoff/gyrerail.toml")
    parser.add_argument("--core", default=os.path.join(ROOT, "build", "signoff", "core"),
                        help="run folder of signoff run signoff/core.toml")
    parser.add_argument("--only", nargs="*", default=None, help="plots to make, by name")
    args = parser.parse_args(argv[1:])

    plots = {
        "input_noise": lambda: plot_noise(args.modulator),
        "dac_charge": lambda: plot_dac_charge(args.core),
        "core_layout": plot_core,
    }
    for name, make in plots.items():
        if args.only is None or name in args.only:
            print(f"making {name}")
            make()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)
