#!/usr/bin/env bash
# Decimator logic benches
set -euo pipefail
root=$PWD
work=${SIGNOFF_DIR:-$root/build/decimator_sim}
rtl=$root/rtl/sinc3_decimate64.sv
model=$root/model/gyrerail.sv
bench=$root/bench/decimator
mkdir -p "$work"

fail() {
  echo "decimator_sim: $*" >&2
  exit 1
}

# check the tools and sources
for tool in verilator iverilog vvp; do
  command -v "$tool" >/dev/null || fail "required tool '$tool' is not installed"
done
for file in "$rtl" "$model" "$bench/tb_decimator.sv" "$bench/tb_reset.sv"; do
  [ -f "$file" ] || fail "missing $file"
done

# lint the RTL with every warning on
echo "linting $rtl"
verilator --lint-only -Wall "$rtl" > "$work/lint.log" 2>&1 || { cat "$work/lint.log" >&2; fail "Verilator lint failed"; }

# build the self-checking bench with the model
# The bench drives rst with non-blocking assignments from its stimulus on purpose, so that rst changes
# after the edge that the registers sample.
echo "building the self-checking bench in $work/verilator"
rm -rf "$work/verilator"
if ! verilator --binary --timing --build-jobs 2 --timescale 1ns/100fs -Wno-INITIALDLY -Wno-fatal --top-module tb_decimator \
    -Mdir "$work/verilator" "$rtl" "$model" "$bench/tb_decimator.sv" > "$work/build.log" 2>&1; then
  tail -n 30 "$work/build.log" >&2
  fail "Verilator build failed"
fi

# run it
echo "running the self-checking bench"
"$work/verilator/Vtb_decimator" > "$work/decimator.log" 2>&1 || { tail -n 30 "$work/decimator.log" >&2; fail "self-checking bench failed"; }
grep -q '\$finish' "$work/decimator.log" || fail "self-checking bench did not reach its end"
grep -E '^(mismatch|valid|no valid|no word)' "$work/decimator.log" | head -n 10 || true

# The RTL carries no timescale, because synthesis needs none and it holds no delays.
echo "running the reset test in Icarus"
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" -s tb_decimator_reset \
  "$rtl" "$bench/tb_reset.sv" > "$work/reset_build.log" 2>&1 || { cat "$work/reset_build.log" >&2; fail "iverilog failed"; }
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || { tail -n 30 "$work/reset.log" >&2; fail "vvp failed"; }
grep -q '\$finish' "$work/reset.log" || fail "reset test did not reach its end"

# print the figures, each exactly once
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "no single figure $name in $log"
  echo "$lines"
}
figure words_checked "$work/decimator.log"
figure full_scale_words "$work/decimator.log"
figure zero_words "$work/decimator.log"
figure failures "$work/decimator.log"
figure reset_samples "$work/reset.log"
figure unknown_outputs "$work/reset.log"
