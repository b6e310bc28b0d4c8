#!/usr/bin/env python3
# Transistor-loop SNDR from pooled records, and the noiseless model on the same records
#
# Each record is one run folder of the spectrum bench. The tone and the noise and distortion in band are
# pooled in power over the records, the front end's input noise from the noise bench at the same corner is
# added as power, and the figure is held to the specification's 64 dB. The noiseless model, built by a
# model bench run at the same corner, runs each record with the same tone, phase and clocks. The loop's
# noiseless SQNR and the model's excess over it are held to the project's own bars besides.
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
SNDR_MIN_DB = 64.0
# the project's own bars: the loop's noiseless SQNR, and the model's optimism over the transistor loop
SQNR_MIN_DB = 66.0
MODEL_EXCESS_MAX_DB = 1.5
TONE_BIN = re.compile(r"^tone_bin = (\d+)\s*$", re.MULTILINE)
RUN_FIGURE = re.compile(r"^(counted_clocks|reset_clocks|settle_clocks|tone_phase_deg) = (\S+)\s*$", re.MULTILINE)
NOISE_FIGURE = re.compile(r"^input_uv_rms = (\S+)\s*$", re.MULTILINE)


def record_tone_bin(folder):
    """Return the tone bin that the spectrum bench's post script found in a run folder."""
    with open(os.path.join(folder, "post.log"), encoding="utf-8", errors="replace") as handle:
        found = TONE_BIN.findall(handle.read())
    if len(found) != 1:
        raise ValueError(f"{folder}/post.log names {len(found)} tone bins, not one")
    return int(found[0])


def record_settings(folder):
    """Return the clocks and the tone phase that the spectrum deck printed in a run folder's run.log."""
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    settings = {}
    for name, value in RUN_FIGURE.findall(text):
        if name in settings:
            raise ValueError(f"{folder}/run.log prints {name} twice")
        settings[name] = float(value)
    missing = {"counted_clocks", "reset_clocks", "settle_clocks", "tone_phase_deg"} - set(settings)
    if missing:
        raise ValueError(f"{folder}/run.log lacks {', '.join(sorted(missing))}")
    return settings


def input_noise_uv(folder):
    """Return the noise bench's input-referred noise, uV rms, from its run folder."""
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        found = NOISE_FIGURE.findall(handle.read())
    if len(found) != 1:
        raise ValueError(f"{folder}/run.log prints input_uv_rms {len(found)} times, not once")
    value = float(found[0])
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{folder}/run.log gives input_uv_rms = {found[0]}")
    return value


def with_noise_db(sqnr_db, noise_uv):
    """Return the SNDR of a -6 dBFS tone once input noise of noise_uv rms is added as power."""
    tone_power = AMPLITUDE ** 2 / 2
    return -10 * np.log10(10 ** (-sqnr_db / 10) + (noise_uv * 1e-6) ** 2 / tone_power)


def pooled_spread_db(records, tone_bins):
    """Return one standard error, in dB, of a pooled figure from the spread of the records' in-band noise.

    The noise and distortion power of each record is one draw; the pooled figure takes their mean, whose
    standard error is their sample deviation over the square root of their count.
    """
    if len(records) < 2 or len(records) != len(tone_bins):
        raise ValueError("give one tone bin for each record, and at least two records")
    noise = np.array([spectrum.band_powers(record, CLOCK_HZ, BAND_HZ, tone_bin)[1]
                      for record, tone_bin in zip(records, tone_bins)])
    error = np.std(noise, ddof=1) / np.sqrt(len(noise))
    return 10 / np.log(10) * error / np.mean(noise)


def run_model(model_folder, settings, tone_bin, output):
    """Run the model built by a model bench run on one record; return its noiseless bits."""
    binary = os.path.join(model_folder, "obj_dir", "model_run")
    if not os.access(binary, os.X_OK):
        raise ValueError(f"no built model in {model_folder}: run the model bench at this corner first")
    record = int(settings["counted_clocks"])
    noisy = os.path.join(output, "model_noisy.txt")
    quiet = os.path.join(output, "model_quiet.txt")
    arguments = [binary, f"amplitude={AMPLITUDE}", f"tone_bin={tone_bin}", f"record={record}",
                 f"reset_clocks={int(settings['reset_clocks'])}", f"skip={int(settings['settle_clocks'])}",
                 f"tone_phase={settings['tone_phase_deg']}", f"noisy={noisy}", f"quiet={quiet}"]
    result = subprocess.run(arguments, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise ValueError(f"the model run failed: {result.stderr.strip()}")
    bits = spectrum.read_bits(quiet)
    if len(bits) != record:
        raise ValueError(f"the model wrote {len(bits)} bits, not {record}")
    return bits


def main(argv):
    parser = argparse.ArgumentParser(description="Pool the transistor loop's records and compare the model's")
    parser.add_argument("loops", nargs="+", help="run folders of the spectrum bench, one record each")
    parser.add_argument("--model", required=True, help="run folder of the model bench at the same corner")
    parser.add_argument("--noise", required=True, help="run folder of the noise bench at the same corner")
    args = parser.parse_args(argv[1:])
    if len(args.loops) < 4:
        raise ValueError(f"{len(args.loops)} records given; the row pools at least four")

    # read each transistor record and run the noiseless model on the same one
    loops, models, bins = [], [], []
    for folder in args.loops:
        loop = spectrum.read_bits(os.path.join(folder, "bits.txt"))
        tone_bin = record_tone_bin(folder)
        settings = record_settings(folder)
        if len(loop) != int(settings["counted_clocks"]):
            raise ValueError(f"{folder} holds {len(loop)} bits, not the {int(settings['counted_clocks'])} counted")
        model = run_model(args.model, settings, tone_bin, folder)
        loop_sqnr, _ = spectrum.sndr_db(loop, CLOCK_HZ, BAND_HZ, tone_bin=tone_bin)
        model_sqnr, _ = spectrum.sndr_db(model, CLOCK_HZ, BAND_HZ, tone_bin=tone_bin)
        print(f"record at bin {tone_bin}, phase {settings['tone_phase_deg']:g} deg, {len(loop)} clocks: "
              f"loop {loop_sqnr:.2f} dB, model {model_sqnr:.2f} dB, loop mean {np.mean(loop):.5f} ({folder})")
        loops.append(loop)
        models.append(model)
        bins.append(tone_bin)
    if len(set(len(loop) for loop in loops)) != 1:
        raise ValueError("the records are not all of one length")

    # pool the tone and the in-band noise and distortion in power, then add the input noise
    noise_uv = input_noise_uv(args.noise)
    loop_sqnr = spectrum.averaged_sndr_db(loops, CLOCK_HZ, BAND_HZ, bins)
    model_sqnr = spectrum.averaged_sndr_db(models, CLOCK_HZ, BAND_HZ, bins)
    loop_sndr = with_noise_db(loop_sqnr, noise_uv)
    print(f"records = {len(loops)}")
    print(f"loop_sqnr_db = {loop_sqnr:.4g}")
    print(f"loop_sqnr_standard_error_db = {pooled_spread_db(loops, bins):.3g}")
    print(f"input_noise_uv_rms = {noise_uv:.4g}")
    print(f"loop_sndr_db = {loop_sndr:.4g}")
    print(f"model_sqnr_db = {model_sqnr:.4g}")
    print(f"model_minus_loop_db = {model_sqnr - loop_sqnr:.4g}")
    met = loop_sndr >= SNDR_MIN_DB
    shaped = loop_sqnr >= SQNR_MIN_DB
    close = model_sqnr - loop_sqnr <= MODEL_EXCESS_MAX_DB
    print(f"loop SNDR {loop_sndr:.2f} dB against at least {SNDR_MIN_DB:g} dB: {'met' if met else 'MISSED'}")
    print(f"loop SQNR {loop_sqnr:.2f} dB against at least {SQNR_MIN_DB:g} dB: {'met' if shaped else 'MISSED'}")
    print(f"model above the loop by {model_sqnr - loop_sqnr:.2f} dB against at most {MODEL_EXCESS_MAX_DB:g} dB: "
          f"{'met' if close else 'MISSED'}")
    return 0 if met and shaped and close else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"spectrum_compare: {error}", file=sys.stderr)
        sys.exit(2)
