#!/usr/bin/env bash
# Deck run with the core from its schematic
set -euo pipefail
deck=$1
root=$PWD
echo "assembling $deck with the core's schematic in $SIGNOFF_DIR"

# put the deck's title first, then the corner header and the leaf cells
# The deck includes netlist/core.spice itself, so the drawn core's extraction never replaces it.
{
  head -n 1 "$deck"
  cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
  sed -e 1d -e "s#[\$]ROOT#$root#g" "$deck"
} > "$SIGNOFF_DIR/run.sp"

# run ngspice and stop on any error it reports
# Its output is line-buffered, as signoff runs it, so that the process stat line that the deck prints
# through a shell never lands inside a figure line.
cd "$SIGNOFF_DIR"
echo "running ngspice on run.sp"
if ! stdbuf -oL ngspice -b run.sp > run.log 2>&1 || grep -qE '^[Ee]rror:|[Ss]imulation interrupted' run.log; then
  tail -n 20 run.log >&2
  echo "run_schematic: ngspice failed on $deck" >&2
  exit 1
fi

# print the figures and ngspice's own CPU and elapsed time
grep -E '^[a-z_0-9]+ = ' run.log
python3 "$root/tools/bench_cpu.py" .
