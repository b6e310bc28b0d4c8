#!/usr/bin/env python3
"""CPU time of a bench run, from ngspice's process statistics in run.log."""
import math
import os
import re
import sys

# A deck ends its .control section with 'shell cat /proc/$$/stat /proc/uptime', and ngspice puts its own
# process id in place of $$. The line can land after a partial line that ngspice flushed first.
STAT = re.compile(r"\(ngspice\) (.*)$")
UPTIME = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$")
CLOCKS = re.compile(r"^clocks_simulated = (\S+)$")

# fields after the command name, counted from the state (field 3 of proc(5))
USER = 14 - 3
SYSTEM = 15 - 3
START = 22 - 3


def read_stat(fields, ticks):
    """Return (cpu_seconds, start_seconds) from the fields of a stat line after '(ngspice)'."""
    words = fields.split()
    if len(words) <= START or not re.fullmatch(r"[A-Za-z]", words[0]):
        raise ValueError(f"garbled process stat line '(ngspice) {fields.strip()}'")
    try:
        user, system, start = (int(words[index]) for index in (USER, SYSTEM, START))
    except ValueError:
        raise ValueError(f"garbled process stat line '(ngspice) {fields.strip()}'") from None
    return (user + system) / ticks, start / ticks


def read_figures(text, ticks):
    """Return (cpu_seconds, wall_seconds, clocks or None) from the text of an ngspice log, using the last
    stat line, with ticks clock ticks a second."""
    lines = [line.strip() for line in text.splitlines()]
    found = None
    for number, line in enumerate(lines):
        match = STAT.search(line)
        if match:
            found = (number, match.group(1))
    if found is None:
        raise ValueError("no process stat line: the deck must run 'shell cat /proc/$$/stat /proc/uptime'")
    number, fields = found
    cpu, start = read_stat(fields, ticks)

    # take the elapsed time from the uptime line that follows the stat line
    uptime = UPTIME.match(lines[number + 1]) if number + 1 < len(lines) else None
    if not uptime:
        raise ValueError("no /proc/uptime line after the process stat line")
    wall = float(uptime.group(1)) - start
    if cpu <= 0:
        raise ValueError(f"process CPU {cpu} s is not positive")
    if wall <= 0:
        raise ValueError(f"elapsed time {wall} s is not positive")

    # read the clocks the deck simulated, if it counts any
    clocks = None
    for line in lines:
        match = CLOCKS.match(line)
        if match:
            try:
                clocks = float(match.group(1))
            except ValueError:
                raise ValueError(f"garbled line '{line}'") from None
    if clocks is not None and not (math.isfinite(clocks) and clocks > 0):
        raise ValueError(f"clocks_simulated {clocks} is not positive")
    return cpu, wall, clocks


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    print(f"bench_cpu: reading {path}", file=sys.stderr)
    with open(path, encoding="utf-8", errors="replace") as handle:
        cpu, wall, clocks = read_figures(handle.read(), os.sysconf("SC_CLK_TCK"))
    print(f"cpu_s = {cpu:.4g}")
    print(f"wall_s = {wall:.4g}")
    if clocks is not None:
        print(f"cpu_s_per_clock = {cpu / clocks:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        sys.exit(1)
