#!/usr/bin/env bash
# Crossings of supply, process and passives outside CI. Results land in build/crossings/.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
rm -rf "$out"
mkdir -p "$out"

signoff sim review/crossings.toml tempco -j 7 --samples 0 --out "$out/tempco" \
    --corner ff_1v7_rclow,ff_1v7_rchigh,ff_1v9_rchigh,ss_1v9_rchigh,ss_1v7_rclow,tt_rclow,tt_rchigh > "$out/tempco.txt" 2>&1
for bench in osc comp startup loop model testmode conversion; do
    signoff sim review/crossings.toml "$bench" -j 3 --samples 0 --out "$out/$bench" \
        --corner ss_hot_1v7,ff_cold_1v9,ff_cold_1v9_rchigh > "$out/$bench.txt" 2>&1
done

# start-up over every process and passive corner at both supply and temperature ends
signoff sim review/crossings.toml startup -j 8 --samples 0 --out "$out/startup_sweep" \
    --corner tt_rclow,tt_rchigh,ff_rclow,ff_rchigh,ss_rclow,ss_rchigh,sf_rclow,sf_rchigh,fs_rclow,fs_rchigh \
    --at vdd=1.7,1.9 --at temp=-40,125 > "$out/startup_sweep.txt" 2>&1

for bench in tempco osc comp startup loop model testmode conversion startup_sweep; do
    echo "== $bench"
    grep -E "^(tempco|osc|comp|startup|loop|model|testmode|conversion) " "$out/$bench.txt"
done
