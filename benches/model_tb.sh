#!/usr/bin/env bash
# Icarus bench of the real-number model and the SAR; prints failures, done_us and worst_residual_mv
set -euo pipefail
out="${SIGNOFF_DIR:-build/model_tb}"
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/model_tb.vvp" rtl/sar_cal.sv model/kernelbridge_model.sv benches/model_tb.sv
vvp -n "$out/model_tb.vvp" | tee "$out/model_tb.log"
grep -q '^failures = [0-9]' "$out/model_tb.log"
