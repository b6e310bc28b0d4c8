#!/usr/bin/env python3
# Transistor-loop bitstream and in-band SQNR
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

CLOCK_HZ = 64e6
BAND_HZ = 500e3
FIGURE = re.compile(r"^(first_count_s|period_s|counted_clocks|vdd_v) = (\S+)\s*$")


def read_timing(text):
    """Return the sampling figures that the spectrum deck prints."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = {"first_count_s", "period_s", "counted_clocks", "vdd_v"} - set(figures)
    if missing:
        raise ValueError(f"run.log lacks {', '.join(sorted(missing))}")
    if figures["period_s"] <= 0 or figures["counted_clocks"] < 64:
        raise ValueError("the period or the clock count in run.log is not usable")
    return figures


def sample_bits(time, level, first, period, count, threshold):
    """Return q as 0 and 1 at first + k*period for k below count, from a waveform."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    instants = first + period * np.arange(int(count))
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time does not rise")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the waveform does not cover every sampling instant")
    return (np.interp(instants, time, level) > threshold).astype(int)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        timing = read_timing(handle.read())

    # sample q at the counting instants of the loop bench
    print("reading q.txt")
    waveform = np.loadtxt(os.path.join(folder, "q.txt"))
    if waveform.ndim != 2 or waveform.shape[1] < 2:
        raise ValueError("q.txt does not hold time and q columns")
    bits = sample_bits(waveform[:, 0], waveform[:, 1], timing["first_count_s"], timing["period_s"],
                       timing["counted_clocks"], timing["vdd_v"] / 2)
    with open(os.path.join(folder, "bits.txt"), "w") as handle:
        handle.write("\n".join(str(bit) for bit in bits) + "\n")

    # in-band SQNR of the noiseless transistors
    value, tone_bin = spectrum.sndr_db(2.0 * bits - 1.0, CLOCK_HZ, BAND_HZ)
    print(f"bits written to {os.path.join(folder, 'bits.txt')}")
    print(f"tone_bin = {tone_bin}")
    print(f"mean = {np.mean(2.0 * bits - 1.0):.6g}")
    print(f"sqnr_db = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"loop_spectrum: {error}", file=sys.stderr)
        sys.exit(1)
