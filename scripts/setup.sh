#!/bin/bash
# Install what the build and the benches need on a fresh machine
set -euo pipefail

echo "setup: system packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make g++ python3 > /dev/null

echo "setup: Python packages"
python3 -m pip install --quiet numpy matplotlib

echo "setup: tools"
for tool in ngspice verilator iverilog vvp magic klayout yosys openroad signoff; do
    command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
# Icarus 12 aborts on fork and join_none inside automatic tasks, which the logic benches use
version=$(iverilog -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9]*\).*/\1/p' | head -n 1)
[[ ${version:-0} -ge 13 ]] || { echo "setup: the logic benches need Icarus Verilog 13 or later, found '${version}'"; exit 1; }
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 under PDK_ROOT"; exit 1; }
test -f "${FLOW_HOME:-}/Makefile" || { echo "setup: FLOW_HOME does not point at the OpenROAD flow"; exit 1; }
echo "setup: done"
