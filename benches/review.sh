#!/usr/bin/env bash
# Review runs kept outside CI: the oscillator at every corner, and 10-sample tempco at tt
# with the swap of branch b and the ramp copy and without it. Results land in build/review/.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/review
rm -rf "$out"
mkdir -p "$out"

# a copy with the swap held still
copy=$out/no_branch_swap
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"
(cd "$copy" && patch -s -p1 < tests/cases/review/no_branch_swap.patch)

signoff sim signoff/peltick.toml osc --corner tt,slow,fast,fs_cold -j 4 --out "$out/osc" > "$out/osc.txt" 2>&1 &
signoff sim signoff/peltick.toml tempco --corner tt --samples 10 -j 3 --out "$out/swap" > "$out/swap.txt" 2>&1 &
(cd "$copy" && signoff sim signoff/peltick.toml tempco --corner tt --samples 10 -j 2 --out review \
    > ../no_branch_swap.txt 2>&1) &
wait

for file in osc swap no_branch_swap; do
    echo "== $file"
    grep -E '^(osc|tempco|row)' "$out/$file.txt"
done
