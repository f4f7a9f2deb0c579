#!/usr/bin/env bash
# Builds and runs the peltick_ctrl testbench around the analog model in Icarus, and prints its failure count
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic.sh: $tool not found" >&2
        exit 1
    fi
done

# name, seed, CHOP-high current skew and start phase shift of each run
runs=(
    "chop_fast 24601 0.01 0.0"
    "chop_slow 8191 -0.01 0.5"
)

total=0
for run in "${runs[@]}"; do
    read -r name seed skew shift <<< "$run"

    if ! iverilog -g2012 -I "$root/model" -o "$work/$name.vvp" \
            -P logic_tb.SEED="$seed" -P logic_tb.CHOP_SKEW="$skew" -P logic_tb.PHASE_SHIFT="$shift" \
            "$root/rtl/peltick_ctrl.sv" "$root/model/peltick_analog.sv" "$root/benches/logic_tb.sv" \
            2> "$work/$name.iverilog.log"; then
        cat "$work/$name.iverilog.log" >&2
        echo "logic.sh: $name: compile failed" >&2
        exit 1
    fi

    # vvp exits 0 even when the bench stops early, so the figure line is the proof of a full run.
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log" >&2
        echo "logic.sh: $name: vvp failed" >&2
        exit 1
    fi

    grep -v '^failures = ' "$work/$name.log" | sed "s/^/$name: /" >&2 || true

    figures=$(grep -E '^failures = [0-9]+$' "$work/$name.log" || true)
    if [[ $(printf '%s' "$figures" | grep -c '^failures') -ne 1 ]]; then
        echo "logic.sh: $name: the bench did not print exactly one failure count" >&2
        exit 1
    fi
    total=$((total + ${figures#failures = }))
done

echo "failures = $total"
