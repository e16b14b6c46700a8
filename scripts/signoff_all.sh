#!/bin/bash
# Sign off every configuration in signoff/
set -u

status=0
for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml) continue ;;
    esac
    name=$(basename "$config" .toml)
    echo "== signoff run $config"
    signoff run "$config" 2>&1 | tee "build/signoff_$name.log"
    verdict=$(tail -n 1 "build/signoff_$name.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "== $config ended in: $verdict"; status=1 ;;
    esac
done

echo "== signoff/pending"
cat signoff/pending
exit $status
