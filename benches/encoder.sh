#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# encoder.sh    Encoder bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"

work="${SIGNOFF_DIR:-build/encoder_bench}"
mkdir -p "$work"

for tool in iverilog vvp timeout; do
    if [[ -z "$(command -v "$tool")" ]]; then
        echo "encoder: $tool not found" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# Fixed times of typical size, with a per-tap spread that keeps the code
# edges unequal and out of order nowhere. No corner bears on the logic.
params="$work/tdc_model.params"
cat > "$params" << 'EOF'
# Logic bench, times in ps
start_insertion  60
stop_insertion   90
delay_fine       20    40.6  41.2  40.1  39.8  41.7  40.3  39.4  41.0  40.8  39.9  41.5  40.2  39.6  41.9  40.4
delay_coarse     25    82.1  81.4  83.2  80.7  82.8  81.9  80.3  83.6  82.4  81.1  83.0  80.9  82.6  81.7  83.3
leaf             248.2 246.9 250.4 247.5 249.1 245.8 251.3 248.7 246.4 250.9 247.2 249.6 245.3 251.8 248.0 249.4
aperture         -30.4 -28.7 -32.1 -29.5 -33.6 -27.9 -31.2 -26.4 -30.8 -34.2 -28.3 -29.9 -32.7 -25.6 -31.5 -29.1
latch            150
EOF

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

# Always from the sources, because a planted fault patches the RTL in a copy
# of the project. The order is the one that the datasheet gives to users.
sources=(model/tdc_model.sv rtl/tdc_encoder.sv)
limit=300

run() {
    local bench="$1"
    shift
    local status=0

    if ! iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" "${sources[@]}" "benches/$bench.sv" \
            > "$work/$bench.build.log" 2>&1; then
        cat "$work/$bench.build.log" >&2
        echo "encoder: $bench does not compile" >&2
        exit 1
    fi

    timeout "$limit" vvp -n "$work/$bench.vvp" "$@" > "$work/$bench.log" 2>&1 || status=$?
    if [[ "$status" -ne 0 ]]; then
        tail -n 20 "$work/$bench.log" >&2
        if [[ "$status" -eq 124 ]]; then
            echo "encoder: $bench timed out after $limit s" >&2
        else
            echo "encoder: $bench stopped with status $status" >&2
        fi
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN) ' "$work/$bench.log" >&2 || true
}

# One "name = number" line from a log, exactly once
figure() {
    local log="$1"
    local name="$2"
    local lines
    lines="$(grep -E "^$name[[:space:]]*=" "$log" || true)"
    if [[ "$(grep -c . <<< "$lines")" -ne 1 || ! "$lines" =~ ^$name\ =\ ([0-9]+)$ ]]; then
        echo "encoder: no single readable '$name' line in $log" >&2
        exit 1
    fi
    echo "${BASH_REMATCH[1]}"
}

# The reset test runs on the model's default parameter file, so a default
# that cannot be opened stops it.
run tb_encoder +tdc_params="$params"
run tb_encoder_reset

failures="$(figure "$work/tb_encoder.log" failures)"
checks="$(figure "$work/tb_encoder.log" checks)"
reset_unknowns="$(figure "$work/tb_encoder_reset.log" reset_unknowns)"
reset_checks="$(figure "$work/tb_encoder_reset.log" reset_checks)"

# A bench that checked nothing has not passed
if [[ "$checks" -eq 0 || "$reset_checks" -eq 0 ]]; then
    echo "encoder: a bench made no checks" >&2
    exit 1
fi

grep -E '^skipped [0-9]+ points' "$work/tb_encoder.log" >&2 || true

echo "failures = $failures"
echo "checks = $checks"
echo "reset_unknowns = $reset_unknowns"
echo "reset_checks = $reset_checks"
