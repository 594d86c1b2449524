#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_encoder_test.sh    Build and run the encoder testbench in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"

build=build/encoder
mkdir -p "$build"

iverilog -g2012 -Wall -s tb_tdc_encoder -o "$build/tb_tdc_encoder.vvp" \
    rtl/tdc_encoder.sv tests/encoder/tb_tdc_encoder.sv

# Keep the log even when the bench stops on a failure
status=0
vvp -n "$build/tb_tdc_encoder.vvp" | tee "$build/tb_tdc_encoder.log" || status=$?

summary="$(grep -E '^encoder: [0-9]+ passed, [0-9]+ failed$' "$build/tb_tdc_encoder.log" || true)"
if [[ -z "$summary" ]]; then
    echo "encoder: summary line missing" >&2
    exit 1
fi
if [[ "$status" -ne 0 || "$summary" != *", 0 failed" ]]; then
    exit 1
fi
