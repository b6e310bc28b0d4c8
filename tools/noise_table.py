#!/usr/bin/env python3
"""Noise table of the front end, from the noise bench's per-device summaries."""
import argparse
import math
import os
import re
import sys

STATES = ("split", "steered")
TOP = 5
FILTER = "xdac.xrfilt"

LINE = re.compile(r"^(\S+) = (\S+)\s*$")
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
UNIT = re.compile(r"^(.*?)(\d+)$")


def read_summary(text):
    """Return (total, {device: power}) from ngspice's integrated noise plot, in V rms and V^2."""
    total = None
    powers = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{name} has no number: {value}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value} is not a noise voltage")
        device = device_name(name)
        if device is None:
            continue
        if device == "":
            if total is not None:
                raise ValueError("two inoise_total lines: one summary a file")
            total = value
            continue
        powers[device] = powers.get(device, 0.0) + value * value
    if total is None:
        raise ValueError("no inoise_total line")
    if not powers:
        raise ValueError("no device entries")
    summed = math.sqrt(sum(powers.values()))
    if abs(summed - total) > 0.01 * total:
        raise ValueError(f"the devices add up to {summed:.4g} V, not to inoise_total {total:.4g} V")
    return total, powers


def device_name(name):
    """Map one summary entry to its device, '' for the total, or None for a partial entry."""
    if name == "inoise_total":
        return ""
    if name.startswith("inoise_total.m."):
        parts = name[len("inoise_total.m."):].split(".")
        # A MOS is listed once whole, then part by part.
        if parts[-1] in MOS_PARTS or len(parts) < 2:
            return None
        return ".".join(parts[:-1])
    if name.endswith("_thermal") or name.endswith("_1overf"):
        return None
    if name.startswith("inoise_total_r."):
        path = name[len("inoise_total_r."):]
        # A kit resistor lists its body and its heads as two resistors of its own.
        if path.endswith(".rbody") or path.endswith(".rhead"):
            path = path.rsplit(".", 1)[0]
        return path
    if name.startswith("inoise_total_"):
        return name[len("inoise_total_"):]
    raise ValueError(f"unknown entry {name}")


def group_units(powers):
    """Add up unit devices, named by a stem and a number, when three or more share the stem."""
    stems = {}
    for device in powers:
        match = UNIT.match(device)
        if match:
            stems.setdefault(match.group(1), []).append(device)
    grouped = dict(powers)
    for stem, members in stems.items():
        if len(members) < 3 or stem in grouped:
            continue
        grouped[stem] = sum(grouped.pop(member) for member in members)
    return grouped


def ranked(powers, count=TOP):
    """The largest contributors, largest first, ties by name."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))[:count]


def build_table(summaries, filter_name=FILTER):
    """Text lines and markdown lines of the table, and the filter's share of the mean in V rms."""
    text = []
    markdown = []
    grouped = {state: group_units(powers) for state, (total, powers) in summaries.items()}
    mean = math.sqrt(sum(total * total for total, _ in summaries.values()) / len(summaries))
    text.append(f"input noise, mean of the split and steered states: {mean * 1e6:.2f} uV rms")
    for state in STATES:
        total, _ = summaries[state]
        text.append(f"{state} state: {total * 1e6:.2f} uV rms, largest contributors")
        markdown.append(f"| {state.capitalize()} state, {total * 1e6:.1f} uV rms | uV rms | Share |")
        markdown.append("|---|---|---|")
        for rank, (device, power) in enumerate(ranked(grouped[state]), start=1):
            share = 100 * power / (total * total)
            text.append(f"  {rank}  {device:<24} {math.sqrt(power) * 1e6:7.2f} uV  {share:5.1f}%")
            markdown.append(f"| `{device}` | {math.sqrt(power) * 1e6:.1f} | {share:.1f}% |")
        markdown.append("")
    if any(filter_name not in grouped[state] for state in STATES):
        raise ValueError(f"no {filter_name} in the summaries, so the filter's kT/C line is missing")
    filter_power = {state: grouped[state][filter_name] for state in STATES}
    filter_mean = math.sqrt(sum(filter_power.values()) / len(STATES))
    text.append(f"DAC reference filter kT/C ({filter_name}): split {math.sqrt(filter_power['split']) * 1e6:.2f} uV, "
                f"steered {math.sqrt(filter_power['steered']) * 1e6:.2f} uV, mean of the states {filter_mean * 1e6:.2f} uV")
    markdown.append(f"The DAC reference filter's kT/C (`{filter_name}`) adds {filter_mean * 1e6:.1f} uV rms "
                    f"to the mean of the states, {100 * filter_mean ** 2 / mean ** 2:.1f}% of its power.")
    return text, markdown, filter_mean


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--filter", default=FILTER, help="the DAC reference filter resistor, after unit grouping")
    args = parser.parse_args(argv[1:])

    # read both states
    summaries = {}
    for state in STATES:
        path = os.path.join(args.folder, f"noise_{state}.txt")
        print(f"noise_table: reading {path}", file=sys.stderr)
        with open(path, encoding="utf-8", errors="replace") as handle:
            summaries[state] = read_summary(handle.read())

    # print and keep the table
    text, markdown, filter_mean = build_table(summaries, args.filter)
    for line in text:
        print(line)
    with open(os.path.join(args.folder, "noise_table.md"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(markdown) + "\n")
    print(f"filter_ktc_uv_rms = {filter_mean * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        sys.exit(1)
