#!/usr/bin/env bash
# Icarus reset test of the SAR; prints unknown_outputs, search_failures and done_cycles
set -euo pipefail
out="${SIGNOFF_DIR:-build/reset_tb}"
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_tb.vvp" rtl/sar_cal.sv benches/reset_tb.sv
vvp -n "$out/reset_tb.vvp" | tee "$out/reset_tb.log"
grep -q '^unknown_outputs = [0-9]' "$out/reset_tb.log"
