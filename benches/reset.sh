#!/usr/bin/env bash
# Trim search reset test in Icarus

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/reset}/icarus
mkdir -p "$work"

command -v iverilog >/dev/null || { echo "reset: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "reset: vvp not found" >&2; exit 1; }

# Compile; the RTL takes the testbench's timescale
echo "reset: compiling with $(iverilog -V 2>&1 | head -n 1)"
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" \
    "$root/logic/trim_search_reset_tb.sv" "$root/logic/trim_search.sv"

# Run it; a run that ends without its count has failed
vvp -n "$work/reset.vvp" | tee "$work/run.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$work/run.log" || { echo "reset: no count of unknown outputs printed" >&2; exit 1; }
