#!/usr/bin/env python3
# Deck run with a loop-gain probe
"""Run a deck on a copy of the signoff netlist in which one pin of one device is moved onto a probe.

    loop_break.py DECK CELL DEVICE PIN

Inside subcircuit CELL, pin PIN (counted from 1) of instance DEVICE is moved from its net onto a new net
loop_break, and two sources join them: vloop_break (loop_break minus the old net) and iloop_break (into
loop_break), both at zero. The deck sets their AC values itself. The product's netlists are left as
they are, and the deck is assembled as the model benches assemble theirs.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import run_model  # noqa: E402

NODE = "loop_break"
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = \S+$")


def say(text):
    print(f"loop_break: {text}", file=sys.stderr, flush=True)


def logical_lines(lines):
    """Join SPICE continuation lines without their comments; return a list of (first, last index, text)."""
    joined = []
    for index, line in enumerate(lines):
        text = "" if line.lstrip().startswith("*") else line.split(" $", 1)[0]
        if text.startswith("+") and joined:
            first, _, previous = joined[-1]
            joined[-1] = (first, index, previous + " " + text[1:].strip())
        else:
            joined.append((index, index, text))
    return joined


def break_pin(netlist, cell, device, pin):
    """Return (netlist, old net) with pin `pin` of `device` inside `.subckt cell` on the probe net."""
    if pin < 1:
        raise ValueError(f"pin {pin} is not a pin number")
    lines = netlist.splitlines()
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            if start is not None:
                raise ValueError(f"subcircuit {cell} is defined twice")
            start = index
        elif start is not None and end is None and words and words[0].lower() == ".ends":
            end = index
    if start is None or end is None:
        raise ValueError(f"no complete subcircuit {cell} in the netlist")

    # find the device, whose nets run up to its model or subcircuit name
    body = logical_lines(lines[start + 1:end])
    found = [(first, last, text) for first, last, text in body
             if text.split() and text.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise ValueError(f"subcircuit {cell} has {len(found)} instances named {device}, not one")
    if any(NODE == word.lower() for _, _, text in body for word in text.split()):
        raise ValueError(f"subcircuit {cell} already has a net named {NODE}")
    first, last, text = found[0]
    words = text.split()
    named = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nets = words[1:named - 1]
    if pin > len(nets):
        raise ValueError(f"{device} has {len(nets)} pins, so it has no pin {pin}")
    old = nets[pin - 1]
    words[pin] = NODE

    # put the probe on the moved pin, both sources at zero
    probe = [" ".join(words),
             f"vloop_break {NODE} {old} dc 0 ac 0",
             f"iloop_break 0 {NODE} dc 0 ac 0"]
    inside = lines[start + 1:end]
    edited = inside[:first] + probe + inside[last + 1:]
    result = lines[:start + 1] + edited + lines[end:]
    return "\n".join(result) + "\n", old


def main(argv):
    if len(argv) != 5:
        raise ValueError("usage: loop_break.py DECK CELL DEVICE PIN")
    deck, cell, device, pin = argv[1], argv[2], argv[3], int(argv[4])
    bench = run_model.Bench()
    folder = bench.folder

    # move the pin onto the probe in a copy of the netlist
    bench.netlist, old = break_pin(bench.netlist, cell, device, pin)
    say(f"breaking the loop at pin {pin} of {device} in {cell}, between {NODE} and {old}")
    bench.assemble(deck, "run.sp")

    # run ngspice and stop on any error it reports
    # Its output is line-buffered so that the stat line the deck prints through a shell stays whole.
    say(f"running ngspice on {deck} in {folder}")
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode} on {deck}")
    measure.check_log(text, deck)

    # print the deck's figures, then ngspice's own CPU and elapsed time
    figures = [line.strip() for line in text.splitlines() if FIGURE.match(line.strip())]
    if not figures:
        raise ValueError(f"{deck} printed no figure")
    print("\n".join(figures), flush=True)
    cpu = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "bench_cpu.py"), folder], check=False)
    return cpu.returncode


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"loop_break: {error}", file=sys.stderr)
        sys.exit(1)
