#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/logic/reset}"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/reset.vvp" tests/reset_tb.sv rtl/amistep_loop.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"

grep -q '^unknown_outputs = [0-9]' "$out/reset.log" \
  || { echo "reset: the testbench printed no unknown_outputs" >&2; exit 1; }
