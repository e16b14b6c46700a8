#!/bin/bash
# Run one bench of a sweep configuration at each listed corner
set -u
config=$1
bench=$2
shift 2

# keep going past a failed corner, so that every corner is recorded
status=0
for corner in "$@"; do
    echo "== $bench at $corner"
    signoff sim "$config" "$bench" --corner "$corner" -j 1 || status=1
    # keep each corner's run, which the next one would empty
    mkdir -p "build/sweeps/$bench"
    rm -rf "build/sweeps/$bench/$corner"
    cp -r "build/signoff/$(basename "$config" .toml).sim.$bench/spec/$bench/$corner" "build/sweeps/$bench/$corner" 2>/dev/null
done
exit $status
