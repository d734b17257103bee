#!/usr/bin/env bash
# Trim search testbench in Verilator

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}/verilator
mkdir -p "$work"

command -v verilator >/dev/null || { echo "logic: verilator not found" >&2; exit 1; }

# Build the testbench
echo "logic: building with $(verilator --version)"
verilator --binary --timing -j 2 -Wno-ZERODLY --timescale 1ns/1ps \
    --top-module trim_search_tb -Mdir "$work" -o trim_search_tb \
    "$root/logic/trim_search.sv" "$root/logic/trim_search_tb.sv" > "$work/build.log" 2>&1 \
    || { cat "$work/build.log" >&2; echo "logic: build failed" >&2; exit 1; }

# Run it; a run that ends without its count has failed
echo "logic: running"
"$work/trim_search_tb" | tee "$work/run.log"
grep -Eq '^failures = [0-9]+$' "$work/run.log" || { echo "logic: no failure count printed" >&2; exit 1; }
