#!/usr/bin/env bash
# Installs what the project uses, and checks the tools that this kind of machine carries.
# Debian packages: make. PyPI: numpy (the benches), matplotlib (tools/plots.py). Machine tools:
# ngspice, xschem, openvaf, iverilog, verilator, yosys and signoff, with the IHP SG13G2 kit under PDK_ROOT; a missing one
# fails the set-up.
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
if ! command -v make >/dev/null; then apt-get update -qq && apt-get install -y -qq make; fi
python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy
python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
for t in ngspice xschem openvaf iverilog vvp verilator yosys signoff; do
  command -v $t >/dev/null || { echo "setup: $t is missing" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" ] || { echo "setup: no IHP SG13G2 kit under PDK_ROOT" >&2; exit 1; }
mkdir -p "${HOME:-/root}/.xschem"
echo "setup: ok"
