#!/usr/bin/env python3
# Block benches at the corner crossings
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

CROSSINGS = ["ss_hot", "ff_low_supply_hot", "ff_cold", "ss_low_passives", "ff_high_passives"]
BLOCK_BENCHES = ["gm_input_sweep", "integrator1_split", "cmfb1", "cmfb2", "integrator2_ac", "bias_loop",
                 "dac_charge", "startup"]
LOOP_CROSSINGS = ["ff_cold", "ss_hot"]
PLAN = [
    ("blocks", "crossings/gyrerail.toml", BLOCK_BENCHES, CROSSINGS),
    ("core", "crossings/core.toml", ["dac_charge"], CROSSINGS),
    ("loop", "crossings/gyrerail.toml", ["loop_dc"], LOOP_CROSSINGS),
    ("model", "crossings/gyrerail.toml", ["model"], LOOP_CROSSINGS),
]
BLOCKS = {
    "gm_input_sweep": "gm_input",
    "integrator1_split": "integrator1",
    "cmfb1": "integrator1",
    "cmfb2": "integrator2",
    "integrator2_ac": "integrator2",
    "bias_loop": "bias",
    "dac_charge": "core",
    "startup": "modulator",
    "loop_dc": "modulator",
    "model": "model",
}
ROW_LINE = re.compile(r"^row (\w+), (.+?): (\S+)(?: [^(]*)? \((.+?)\) at (\w+)")


def read_config(path, seen=None):
    """Return (specs, corners) of a configuration and every file it includes."""
    seen = seen or set()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    specs, corners = {}, {}
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        child_specs, child_corners = read_config(child, seen)
        specs.update(child_specs)
        corners.update(child_corners)
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return specs, corners


def parse_rows(text):
    """Return {row: (status, value, limit, corner)} from the row lines that signoff sim prints."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            name, status, value, limit, corner = match.groups()
            rows[name] = (status, value, limit, corner)
    return rows


def run_one(label, config, benches, crossing, out_root, schematic, reuse, cores):
    """Run some benches of a configuration at one crossing and return the text signoff printed."""
    out = os.path.join(out_root, f"{label}_{crossing}")
    if reuse:
        print(f"reading {out}/crossing.log", flush=True)
        with open(os.path.join(out, "crossing.log"), encoding="utf-8") as handle:
            return handle.read()
    command = ["signoff", "sim", config, *benches, "--corner", crossing, "--samples", "0", "-j", str(cores),
               "--out", out] + (["--schematic"] if schematic else [])
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    text = result.stdout + result.stderr
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "crossing.log"), "w", encoding="utf-8") as handle:
        handle.write(text)
    return text


def table_rows(config, benches, crossing, text):
    """Return the table lines for one run, one for each row that its benches feed."""
    specs, _ = read_config(config)
    found = parse_rows(text)
    lines, missing = [], []
    for name, spec in specs.items():
        bench, figure = spec["figure"].split(".", 1)
        if bench not in benches or "samples" in spec or spec.get("stretch"):
            continue
        if spec.get("corners") and "tt" in spec["corners"] and len(spec["corners"]) == 1:
            continue
        if name not in found:
            missing.append(name)
            lines.append(f"| {BLOCKS[bench]} | `{bench}` | {crossing} | {name} | `{figure}` | "
                         f"{limit_text(spec)} | no figure | - | not met |")
            continue
        status, value, limit, _ = found[name]
        met = "met" if status.startswith("met") else "not met"
        source = status.split(" on the ", 1)[1] if " on the " in status else "-"
        lines.append(f"| {BLOCKS[bench]} | `{bench}` | {crossing} | {name} | `{figure}` | {limit} | "
                     f"{value} {spec.get('unit', '')} | {source} | {met} |".replace("  |", " |"))
    return lines, missing


def limit_text(spec):
    """Word a row's bounds as signoff does."""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']}")
    if "max" in spec:
        parts.append(f"at most {spec['max']}")
    return " and ".join(parts)


def crossing_table(corners):
    """Describe each crossing by its process, supply, temperature and passives."""
    lines = ["| Crossing | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in CROSSINGS:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner['res']} |")
    return lines


def write_document(path, corners, results, run_name, command):
    """Write the crossings table as a short user guide page."""
    misses = [line for line in results if line.endswith("| not met |")]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# Corner crossings\n\n")
        handle.write("The CI corners pair each process with its own supply, temperature and passive corner. "
                     "The crossings below combine them the other way, within the ranges of the specification, "
                     "and each block's shortest bench runs once at each of them. The whole loop (`loop_dc`) "
                     f"and the model (`model`) run at {' and '.join(LOOP_CROSSINGS)}, where Rz C2/T is lowest and highest.\n\n")
        handle.write("\n".join(crossing_table(corners)) + "\n\n")
        handle.write("You make this page with `make crossings`, which runs `python3 crossings/run_crossings.py` "
                     "on two cores in about two hours (`--cores` and `--jobs` give it more). Add `--schematic` to simulate "
                     "the core's schematic instead of its extraction, and `--reuse` to rebuild the page from the logs of the last run. "
                     "The crossings are not part of CI, so the figures below are those of the last run, "
                     f"made by `{command}`, whose logs are kept under `{run_name}/`.\n\n")
        handle.write("## Results\n\n")
        handle.write("Every figure comes from `signoff sim` on the configurations in `crossings/`, which include "
                     "the project's own and add the crossings as corners. Rows held at the typical corner "
                     "alone and the mismatch rows are left out. The Netlist column repeats what signoff printed: "
                     "`schematic` wherever any block of the run is simulated from its schematic, as the bias, "
                     "front end and integrators always are, and `-` for the core configuration's rows, which signoff "
                     "judges on the extracted core (its bench takes the bias block as a plain include). Unless the "
                     "run used `--schematic`, the core is simulated from its extraction in every bench that "
                     "instantiates it.\n\n")
        handle.write("| Block | Bench | Crossing | Row | Figure | Limit | Value | Netlist | Met |\n")
        handle.write("|---|---|---|---|---|---|---|---|---|\n")
        handle.write("\n".join(results) + "\n")
        handle.write("\n")
        if misses:
            handle.write(f"{len(misses)} of {len(results)} rows are not met at a crossing.\n")
        else:
            handle.write(f"All {len(results)} rows are met at every crossing.\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--doc", default="doc/crossings.md", help="page to write")
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic, not its layout")
    parser.add_argument("--reuse", action="store_true", help="read the logs of the last run instead of running")
    parser.add_argument("--cores", type=int, default=2, help="cores for each signoff sim run")
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at once")
    args = parser.parse_args(argv)

    _, corners = read_config("crossings/gyrerail.toml")
    results, missing = [], []
    runs = [(label, config, benches, crossing) for label, config, benches, crossings in PLAN for crossing in crossings]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        texts = list(pool.map(lambda run: run_one(*run, args.out, args.schematic, args.reuse, args.cores), runs))
    for (_, config, benches, crossing), text in zip(runs, texts):
        lines, absent = table_rows(config, benches, crossing, text)
        results.extend(lines)
        missing.extend(f"{name} at {crossing}" for name in absent)
        met = sum(line.endswith("| met |") for line in lines)
        print(f"{crossing}: {len(lines)} rows, {met} met", flush=True)

    command = " ".join(["python3 crossings/run_crossings.py", *(arg for arg in argv if arg != "--reuse")])
    write_document(args.doc, corners, results, args.out, command)
    print(f"wrote {args.doc}")
    if missing:
        print("rows with no figure: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
