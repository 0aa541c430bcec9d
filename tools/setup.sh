#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# system packages
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make >/dev/null
# Icarus Verilog for the model, from Debian where the machine has none of its own
command -v iverilog >/dev/null || apt-get install -y -qq iverilog >/dev/null

# python packages
python3 -m pip install --no-cache-dir --quiet --root-user-action=ignore -r requirements.txt

# machine tools
# ngspice with OSDI, Magic, Netgen, KLayout, the IHP SG13G2 kit and signoff come with the machine image and have no registry package
for tool in ngspice signoff magic netgen klayout iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed"; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: the ihp-sg13g2 kit is not installed"; exit 1; }
