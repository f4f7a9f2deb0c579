#!/usr/bin/env bash
# Builds and runs the peltick_ctrl testbench in Icarus, and prints its failure count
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

if ! iverilog -g2012 -o "$work/logic_tb.vvp" \
        "$root/rtl/peltick_ctrl.sv" "$root/benches/logic_tb.sv" 2> "$work/iverilog.log"; then
    cat "$work/iverilog.log" >&2
    echo "logic.sh: compile failed" >&2
    exit 1
fi

# vvp exits 0 even when the bench stops early, so the figure line is the proof of a full run.
if ! vvp -n "$work/logic_tb.vvp" > "$work/logic.log" 2>&1; then
    cat "$work/logic.log" >&2
    echo "logic.sh: vvp failed" >&2
    exit 1
fi

grep -v '^failures = ' "$work/logic.log" >&2 || true

figures=$(grep -E '^failures = [0-9]+$' "$work/logic.log" || true)
if [[ $(printf '%s' "$figures" | grep -c '^failures') -ne 1 ]]; then
    echo "logic.sh: the bench did not print exactly one failure count" >&2
    exit 1
fi

echo "$figures"
