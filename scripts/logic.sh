#!/bin/bash
# Logic benches in Icarus
set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# compile one top, run it, and pass its progress and figure through
# tac_fsm carries no timescale of its own and takes the model's, which its missing delays make harmless.
run_bench() {
    local top=$1 figure=$2
    shift 2
    echo "== $top: iverilog -g2012 $*"
    if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" "$@" > "$out/$top.compile.log" 2>&1; then
        cat "$out/$top.compile.log"
        echo "== $top: compilation failed"
        return 1
    fi
    echo "== $top: vvp, log in $out/$top.log"
    if ! vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
        tail -20 "$out/$top.log"
        echo "== $top: run failed"
        return 1
    fi
    grep -E "^(case |  FAIL|reset released|checked )" "$out/$top.log"
    if ! grep -E "^$figure = [0-9]+$" "$out/$top.log"; then
        tail -20 "$out/$top.log"
        echo "== $top: no $figure line"
        return 1
    fi
}

# the testbench's models take their dither from a table of the project's own
table=$(cd "$(dirname "$0")/.." && pwd)/tests/cases/dac_table.txt

status=0
run_bench tb_tac failures "-DDAC_TABLE=\"$table\"" logic/tb_tac.sv logic/tac_model.sv logic/tac_fsm.sv || status=1
run_bench tb_reset reset_unknowns logic/tb_reset.sv logic/tac_fsm.sv || status=1
exit $status
