# This script made the datasheet's plots in doc/plots/, from the run folders named on its command line
import argparse
import glob
import os
import re
import runpy
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
OUTPUT = os.path.join(ROOT, "doc", "plots")
OUTPUT_WORK = os.path.join(ROOT, "build", "plots")
CORNERS = ["tt", "ss_cold", "ff_hot"]
LARGEST_PNG = 100_000

# Layers drawn from the bottom up, with their colours
SHOWN = [
    ("rpm", "#f4b6c2"), ("diff", "#7fbf7f"), ("poly", "#d9534f"), ("met1", "#5b7fd6"),
    ("met2", "#c05fc0"), ("met3", "#3fb8c8"), ("capm", "#f0a030"), ("met4", "#e07b00"),
]
OVERDRIVE = re.compile(r"^overdrive (\S+) V: (\S+) ppm from the first\s*$")
MEAN = re.compile(r"^mean_(minus_half|zero|plus_half) = (\S+)\s*$")
LEVELS = {"minus_half": -0.15, "zero": 0.0, "plus_half": 0.15}
CLOCK_HZ = 64e6
BAND_HZ = 500e3
FULL_SCALE = 0.3

sys.path.insert(0, os.path.join(ROOT, "tools"))
import spectrum  # noqa: E402
import spectrum_compare  # noqa: E402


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
    axes.set_title("Input-referred noise at 125 C, .noise estimate")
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
        axes.semilogx(np.array(overdrive) * 1e3, change, marker="o", markersize=8 - 2 * CORNERS.index(corner), label=corner)
    axes.set_xlabel("overdrive from the latch trip point (mV)")
    axes.set_ylabel("charge change from 0.1 mV (ppm)")
    axes.set_title("DAC charge of a one against latch overdrive, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "dac_charge.png")


def run_model(model_folder, name, **settings):
    """Run the model built by a model bench run; return its noisy and noiseless bits as +1 and -1."""
    binary = os.path.join(model_folder, "obj_dir", "model_run")
    if not os.access(binary, os.X_OK):
        raise ValueError(f"no built model in {model_folder}")
    noisy = os.path.join(OUTPUT_WORK, f"{name}_noisy.txt")
    quiet = os.path.join(OUTPUT_WORK, f"{name}_quiet.txt")
    arguments = [binary] + [f"{key}={value}" for key, value in settings.items()]
    arguments += [f"noisy={noisy}", f"quiet={quiet}"]
    result = subprocess.run(arguments, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise ValueError(f"the model run {name} failed: {result.stderr.strip()}")
    return spectrum.read_bits(noisy), spectrum.read_bits(quiet)


def power_dbfs(bits):
    """Return frequencies and the Hann-windowed spectrum in dB of a full-scale sine's power."""
    power = spectrum.band_spectrum(bits)
    frequency = np.arange(len(power)) * CLOCK_HZ / len(bits)

    # A full-scale sine of the +1 and -1 record puts a quarter into the positive bins of its tone.
    return frequency[1:], 10 * np.log10(power[1:] / 0.25 + 1e-30)


def plot_model_spectrum(modulator):
    """Plot the model's output spectrum at -6 dBFS, with and without its noise, at tt."""
    folder = run_folder(modulator, "model", "tt")
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for name, label in (("tone_quiet.txt", "noise off"), ("tone_noisy.txt", "with input and DAC noise")):
        bits = spectrum.read_bits(os.path.join(folder, name))
        value, _ = spectrum.sndr_db(bits, CLOCK_HZ, BAND_HZ)
        frequency, level = power_dbfs(bits)
        axes.semilogx(frequency, level, linewidth=0.6, label=f"{label}, {value:.1f} dB in 500 kHz")
    axes.axvline(BAND_HZ, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlim(CLOCK_HZ / 65536, CLOCK_HZ / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title("Model output, -6 dBFS at 102.5 kHz, tt, 65,536 clocks")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, "model_spectrum.png")


def plot_sndr_levels(modulator):
    """Plot the model's SNDR against input level at tt."""
    folder = run_folder(modulator, "model", "tt")
    record, tone_bin = 16384, 26
    levels = np.arange(-60, 1, 5)
    noisy_values, quiet_values = [], []
    for level in levels:
        amplitude = FULL_SCALE * 10 ** (level / 20)
        print(f"running the model at {level} dBFS")
        noisy, quiet = run_model(folder, f"level_{level}", amplitude=amplitude, tone_bin=tone_bin, record=record,
                                 reset_clocks=64, skip=256)
        noisy_values.append(spectrum.sndr_db(noisy, CLOCK_HZ, BAND_HZ, tone_bin=tone_bin)[0])
        quiet_values.append(spectrum.sndr_db(quiet, CLOCK_HZ, BAND_HZ, tone_bin=tone_bin)[0])
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    axes.plot(levels, noisy_values, marker="o", label="SNDR")
    axes.plot(levels, quiet_values, marker=".", linestyle="--", label="SQNR, noise off")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("dB in 500 kHz")
    axes.set_title("Model SNDR against input level, tt, 16,384 clocks at 101.6 kHz")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "sndr_levels.png")


def plot_dc_transfer(modulator):
    """Plot the bitstream mean's error against input for the model at tt and the transistor loop."""
    folder = run_folder(modulator, "model", "tt")
    inputs = np.linspace(-0.27, 0.27, 19)
    model_error = []
    for level in inputs:
        _, quiet = run_model(folder, f"dc_{level:.3f}", dc=level, record=256, reset_clocks=64, skip=0)
        model_error.append((np.mean(quiet) - level / FULL_SCALE) * 100)
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    axes.plot(inputs, model_error, marker=".", label="model, tt")
    for corner, marker in zip(CORNERS, ("o", "s", "^")):
        with open(os.path.join(run_folder(modulator, "loop_dc", corner), "run.log")) as handle:
            found = [MEAN.match(line.strip()) for line in handle]
        points = {match.group(1): float(match.group(2)) for match in found if match}
        if set(points) != set(LEVELS):
            raise ValueError(f"loop_dc at {corner} printed no mean at every level")
        axes.plot([LEVELS[key] for key in LEVELS], [(points[key] - LEVELS[key] / FULL_SCALE) * 100 for key in LEVELS],
                  marker=marker, linestyle="none", label=f"transistor loop, extracted core, {corner}")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("mean less ideal (% FS)")
    axes.set_title("DC transfer error over 256 clocks from reset")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "dc_transfer.png")


def plot_spectrum_compare(loop_folder):
    """Plot the transistor loop's spectrum beside the noiseless model's on the same record."""
    tone_bin = spectrum_compare.record_tone_bin(loop_folder)
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for side, (name, label) in zip(axes, (("bits.txt", "transistor loop, extracted core"),
                                          ("model_quiet.txt", "model, noise off"))):
        path = os.path.join(loop_folder, name)
        bits = spectrum.read_bits(path)
        value, _ = spectrum.sndr_db(bits, CLOCK_HZ, BAND_HZ, tone_bin=tone_bin)
        frequency, level = power_dbfs(bits)
        side.semilogx(frequency, level, linewidth=0.7)
        side.axvline(BAND_HZ, color="black", linewidth=0.8, linestyle="--")
        side.set_xlim(CLOCK_HZ / len(bits), CLOCK_HZ / 2)
        side.set_ylim(-140, 5)
        side.set_title(f"{label}\nSQNR {value:.1f} dB", fontsize=9)
        side.set_xlabel("frequency (Hz)")
        side.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("power (dBFS per bin)")
    save(figure, "spectrum_compare.png")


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
    parser.add_argument("--spectrum", default=os.path.join(ROOT, "build", "spectrum_ss_cold", "spec", "spectrum",
                                             "ss_cold_tone_phase_0.0"),
                        help="run folder of one record of make spectrum")
    parser.add_argument("--only", nargs="*", default=None, help="plots to make, by name")
    args = parser.parse_args(argv[1:])
    os.makedirs(OUTPUT_WORK, exist_ok=True)

    plots = {
        "input_noise": lambda: plot_noise(args.modulator),
        "dac_charge": lambda: plot_dac_charge(args.core),
        "model_spectrum": lambda: plot_model_spectrum(args.modulator),
        "sndr_levels": lambda: plot_sndr_levels(args.modulator),
        "dc_transfer": lambda: plot_dc_transfer(args.modulator),
        "spectrum_compare": lambda: plot_spectrum_compare(args.spectrum),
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
