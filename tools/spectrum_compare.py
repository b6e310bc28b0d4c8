#!/usr/bin/env python3
# Transistor loop against the noiseless model on the same records
import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

CLOCK_HZ = 64e6
BAND_HZ = 500e3
AMPLITUDE = 0.15
RESET_CLOCKS = 64
SETTLE_CLOCKS = 64
TONE_BIN = re.compile(r"^tone_bin = (\d+)\s*$", re.MULTILINE)


def record_tone_bin(folder):
    """Return the tone bin that the spectrum bench's post script found in a run folder."""
    with open(os.path.join(folder, "post.log"), encoding="utf-8", errors="replace") as handle:
        found = TONE_BIN.findall(handle.read())
    if len(found) != 1:
        raise ValueError(f"{folder}/post.log names {len(found)} tone bins, not one")
    return int(found[0])


def run_model(model_folder, record, tone_bin, output):
    """Run the model built by a model bench run on one record; return its noiseless bits."""
    binary = os.path.join(model_folder, "obj_dir", "model_run")
    if not os.access(binary, os.X_OK):
        raise ValueError(f"no built model in {model_folder}: run the model bench at this corner first")
    noisy = os.path.join(output, "model_noisy.txt")
    quiet = os.path.join(output, "model_quiet.txt")
    arguments = [binary, f"amplitude={AMPLITUDE}", f"tone_bin={tone_bin}", f"record={record}",
                 f"reset_clocks={RESET_CLOCKS}", f"skip={SETTLE_CLOCKS}", f"noisy={noisy}", f"quiet={quiet}"]
    result = subprocess.run(arguments, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise ValueError(f"the model run failed: {result.stderr.strip()}")
    bits = spectrum.read_bits(quiet)
    if len(bits) != record:
        raise ValueError(f"the model wrote {len(bits)} bits, not {record}")
    return bits


def main(argv):
    parser = argparse.ArgumentParser(description="Compare the transistor loop's spectra with the model's")
    parser.add_argument("loops", nargs="+", help="run folders of the spectrum bench, one record each")
    parser.add_argument("--model", required=True, help="run folder of the model bench at the same corner")
    args = parser.parse_args(argv[1:])

    # read each transistor record and run the noiseless model on the same one
    loops, models, bins = [], [], []
    for folder in args.loops:
        loop = spectrum.read_bits(os.path.join(folder, "bits.txt"))
        tone_bin = record_tone_bin(folder)
        model = run_model(args.model, len(loop), tone_bin, folder)
        print(f"record at bin {tone_bin}, {len(loop)} clocks: {folder}")
        loop_sqnr, _ = spectrum.sndr_db(loop, CLOCK_HZ, BAND_HZ, tone_bin=tone_bin)
        model_sqnr, _ = spectrum.sndr_db(model, CLOCK_HZ, BAND_HZ, tone_bin=tone_bin)
        print(f"  loop {loop_sqnr:.2f} dB, model {model_sqnr:.2f} dB, loop mean {np.mean(loop):.5f}")
        loops.append(loop)
        models.append(model)
        bins.append(tone_bin)
    if len(set(len(loop) for loop in loops)) != 1:
        raise ValueError("the records are not all of one length")

    # compare the noise and distortion powers averaged over the records
    loop_average = spectrum.averaged_sndr_db(loops, CLOCK_HZ, BAND_HZ, bins)
    model_average = spectrum.averaged_sndr_db(models, CLOCK_HZ, BAND_HZ, bins)
    print(f"records = {len(loops)}")
    print(f"loop_sqnr_db = {loop_average:.4g}")
    print(f"model_sqnr_db = {model_average:.4g}")
    print(f"model_minus_loop_db = {model_average - loop_average:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"spectrum_compare: {error}", file=sys.stderr)
        sys.exit(1)
