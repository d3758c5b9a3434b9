#!/usr/bin/env bash
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq --no-install-recommends make g++ python3-pip > /dev/null

python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib gdstk

for tool in signoff ngspice openvaf verilator iverilog vvp magic netgen klayout openroad yosys; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool"; exit 1; }
done
