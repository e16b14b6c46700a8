#!/bin/bash
# Sign off every configuration in signoff/
set -u
mkdir -p build

# start every configuration at once, each with its own log
names=()
pids=()
for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml) continue ;;
    esac
    name=$(basename "$config" .toml)
    echo "== signoff run $config, log in build/signoff_$name.log"
    signoff run "$config" > "build/signoff_$name.log" 2>&1 &
    names+=("$name")
    pids+=($!)
done

# wait for each, then judge its verdict line
status=0
for index in "${!names[@]}"; do
    name=${names[$index]}
    wait "${pids[$index]}"
    echo "== signoff/$name.toml finished"
    cat "build/signoff_$name.log"
    verdict=$(tail -n 1 "build/signoff_$name.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "== signoff/$name.toml: $verdict" ;;
        "") echo "== signoff/$name.toml ended without a verdict"; status=1 ;;
        *) echo "== signoff/$name.toml ended in: $verdict"; status=1 ;;
    esac
done

echo "== signoff/pending"
cat signoff/pending
exit $status
