#!/usr/bin/env python3
"""CPU time of a bench run, from ngspice's own statistics in run.log."""
import os
import re
import sys

TOTAL = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")
CLOCKS = re.compile(r"^clocks_simulated = (\S+)\s*$")


def read_figures(text):
    """Return (cpu_seconds, clocks or None) from the text of an ngspice log."""
    cpu = None
    clocks = None
    for line in text.splitlines():
        match = TOTAL.match(line.strip())
        if match:
            cpu = float(match.group(1))
        match = CLOCKS.match(line.strip())
        if match:
            clocks = float(match.group(1))
    if cpu is None:
        raise ValueError("no 'Total analysis time' line: the deck must end with 'rusage time'")
    if cpu <= 0:
        raise ValueError(f"analysis time {cpu} is not positive")
    if clocks is not None and clocks <= 0:
        raise ValueError(f"clocks_simulated {clocks} is not positive")
    return cpu, clocks


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        cpu, clocks = read_figures(handle.read())
    print(f"cpu_s = {cpu:.4g}")
    if clocks is not None:
        print(f"cpu_s_per_clock = {cpu / clocks:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        sys.exit(1)
