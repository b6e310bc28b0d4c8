#!/usr/bin/env python3
# Results tables from a sign-off run's values
import argparse
import csv
import glob
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "crossings"))
import run_crossings  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SOURCES = {"layout": "extracted", "schematic": "schematic"}


def read_rows(path):
    """Return the [[spec]] rows of a configuration and the files it includes, in order."""
    return list(run_crossings.read_config(path)[0].values())


def read_values(path):
    """Return {row: [(where, value, source)]} from a values.csv that signoff wrote."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path} lacks the row, where, value and netlist columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: '{line['value']}' of {line['row']} is not a number") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def where_of(folder):
    """Return the place of a run folder in the words of values.csv (tt sample 1, ff_hot temp=-40)."""
    name = os.path.basename(folder.rstrip("/"))
    return name.replace("_sample_", " sample ").replace("_temp_", " temp=")


def netlist_of(folder):
    """Return layout when a run simulated the drawn core's extraction, else schematic."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return "schematic"
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read().lower()
    extracted = ".subckt core " in text and ".subckt strongarm " not in text
    return "layout" if extracted else "schematic"


def read_runs(base, rows):
    """Return {row: [(where, value, source)]} from the logs of the finished runs under base/spec/, with
    every figure that a run printed under the row's name, because signoff judges each of them."""
    values = {}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$", re.MULTILINE)
        for folder in sorted(glob.glob(os.path.join(base, "spec", bench, "*", ""))):
            where = where_of(folder)
            corner = where.split(" ")[0]
            if row.get("corners") and corner not in row["corners"]:
                continue
            if ("temp=" in where) != ("at" in row):
                continue
            if (" sample " in where) != ("samples" in row):
                continue
            text = ""
            for log in ("post.log", "run.log", "command.log"):
                if os.path.exists(os.path.join(folder, log)):
                    with open(os.path.join(folder, log), encoding="utf-8", errors="replace") as handle:
                        text += handle.read()
            for word in pattern.findall(text):
                try:
                    value = float(word)
                except ValueError:
                    raise ValueError(f"{folder}: '{word}' of {name} is not a number") from None
                values.setdefault(row["name"], []).append((where, value, netlist_of(folder)))
    return values


def number(value):
    """Format a figure to three significant digits."""
    return f"{value:.3g}"


def limit_text(row):
    """Return a row's limit in words."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    return " and ".join(parts) + unit


def worst(row, values):
    """Return the value of a list that lies furthest on the failing side of the row's limit."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def source_of(row, entries):
    """Return what a row's figure comes from."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "decimator_sim":
        return "RTL"
    if bench == "decimator_flow":
        return "routed"
    kinds = sorted({SOURCES.get(netlist, netlist) for _, _, netlist in entries})
    return ", ".join(kinds)


def table(rows, values):
    """Return the markdown table of every row, one column a corner."""
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Other | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        name = f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "")
        if not entries:
            lines.append(f"| {name} | {limit_text(row)} | - | - | - | not run | - |")
            continue
        cells = {corner: worst(row, [value for where, value, _ in entries if where == corner])
                 for corner in CORNERS if any(where == corner for where, _, _ in entries)}
        samples = [value for where, value, _ in entries if " sample " in where]
        places = sorted({where for where, _, _ in entries if where not in CORNERS and " sample " not in where})
        others = [f"{number(worst(row, [value for where, value, _ in entries if where == place]))} at {place}"
                  for place in places]
        if samples:
            others.insert(0, f"worst {number(worst(row, samples))} of {len(samples)} mismatch samples")
        columns = [number(cells[corner]) if corner in cells else "-" for corner in CORNERS]
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(columns)} | {'; '.join(others) or '-'} "
                     f"| {source_of(row, entries)} |")
    return "\n".join(lines)


def key_table(rows, values, names):
    """Return a datasheet table of chosen rows: the least, typical (tt) and greatest of the row's figures over
    every run, where a run's figure is the worst that it printed, as the row judges it."""
    by_name = {row["name"]: row for row in rows}
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | Source |", "|---|---|---|---|---|---|---|"]
    for name, label in names:
        if name not in by_name:
            raise ValueError(f"no row named {name}")
        row = by_name[name]
        entries = values.get(name, [])
        if not entries:
            raise ValueError(f"row {name} has no figure")
        places = sorted({where for where, _, _ in entries})
        figures = {place: worst(row, [value for where, value, _ in entries if where == place]) for place in places}
        typical = [figure for place, figure in figures.items() if place.split(" ")[0] == "tt" and " sample " not in place]
        cells = [number(min(figures.values())), number(worst(row, typical)) if typical else "-",
                 number(max(figures.values()))]
        lines.append(f"| {label} | {' | '.join(cells)} | {row.get('unit', '')} | {limit_text(row)} "
                     f"| {source_of(row, entries)} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Print a results table from a sign-off run's values.csv")
    parser.add_argument("config", help="the configuration, for its rows and limits")
    parser.add_argument("values", help="spec/values.csv of the run, or with --runs the run's folder")
    parser.add_argument("--keys", help="a datasheet table of these rows, as row=label pairs split by ;")
    parser.add_argument("--runs", action="store_true",
                        help="read the figures from the logs of each finished run instead of values.csv")
    args = parser.parse_args(argv[1:])
    rows = read_rows(args.config)
    values = read_runs(args.values, rows) if args.runs else read_values(args.values)
    if args.keys:
        names = [tuple(pair.split("=", 1)) for pair in args.keys.split(";") if pair.strip()]
        if any(len(pair) != 2 for pair in names):
            raise ValueError("--keys takes row=label pairs split by ;")
        print(key_table(rows, values, names))
    else:
        print(table(rows, values))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
