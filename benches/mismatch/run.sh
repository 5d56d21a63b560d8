#!/bin/bash
# 100 fixed-seed mismatch samples of the rf bench at slow, 1.08 V and -20 C
set -uo pipefail

samples=100
out=build/mismatch
record=benches/mismatch/results.txt
mkdir -p "$out"

# The mismatch row's own limits pick the sample mode of the rf bench
echo "running the rf bench on $samples samples at ss_1p08V_m20C, four at a time"
/usr/bin/time -f "cpu %U s, wall %e s" -o "$out/time.txt" \
    signoff sim signoff/bedside_balun.toml rf --corner ss_1p08V_m20C --samples "$samples" -j 4 --out "$out/runs" \
    > "$out/sim.txt" 2>&1
echo "exit $?" >> "$out/time.txt"
python3 benches/mismatch/collect.py "$out" "$samples" > "$record"
status=$?
cat "$record"
exit $status
