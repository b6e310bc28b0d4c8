#!/usr/bin/env python3
# Transistor loop against the noiseless model on one record
import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

CLOCK_HZ = 64e6
BAND_HZ = 500e3
TONE_BIN = 13
AMPLITUDE = 0.15
RESET_CLOCKS = 64
SETTLE_CLOCKS = 64


def run_model(model_folder, record, output):
    """Run the model built by a model bench run on the spectrum deck's record; return its noiseless bits."""
    binary = os.path.join(model_folder, "obj_dir", "model_run")
    if not os.access(binary, os.X_OK):
        raise ValueError(f"no built model in {model_folder}: run the model bench at tt first")
    noisy = os.path.join(output, "model_noisy.txt")
    quiet = os.path.join(output, "model_quiet.txt")
    arguments = [binary, f"amplitude={AMPLITUDE}", f"tone_bin={TONE_BIN}", f"record={record}",
                 f"reset_clocks={RESET_CLOCKS}", f"skip={SETTLE_CLOCKS}", f"noisy={noisy}", f"quiet={quiet}"]
    result = subprocess.run(arguments, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise ValueError(f"the model run failed: {result.stderr.strip()}")
    bits = spectrum.read_bits(quiet)
    if len(bits) != record:
        raise ValueError(f"the model wrote {len(bits)} bits, not {record}")
    return bits


def main(argv):
    parser = argparse.ArgumentParser(description="Compare the transistor loop's spectrum with the model's")
    parser.add_argument("--loop", default="build/spectrum/spec/spectrum/tt", help="run folder of the spectrum bench")
    parser.add_argument("--model", default="build/signoff/gyrerail/spec/model/tt",
                        help="run folder of the model bench at tt")
    args = parser.parse_args(argv[1:])

    # read the transistor loop's bits
    loop = spectrum.read_bits(os.path.join(args.loop, "bits.txt"))
    print(f"read {len(loop)} bits of the transistor loop from {args.loop}")

    # run the model with its noise off on the same record
    model = run_model(args.model, len(loop), args.loop)
    print(f"ran the noiseless model in {args.model} for {len(model)} clocks")

    # compare the two in the band
    loop_sqnr, _ = spectrum.sndr_db(loop, CLOCK_HZ, BAND_HZ, tone_bin=TONE_BIN)
    model_sqnr, _ = spectrum.sndr_db(model, CLOCK_HZ, BAND_HZ, tone_bin=TONE_BIN)
    print(f"loop_sqnr_db = {loop_sqnr:.4g}")
    print(f"model_sqnr_db = {model_sqnr:.4g}")
    print(f"loop_mean = {np.mean(loop):.6g}")
    print(f"model_mean = {np.mean(model):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"spectrum_compare: {error}", file=sys.stderr)
        sys.exit(1)
