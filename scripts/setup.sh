#!/usr/bin/env bash
# Installs what the build and the tests use on a fresh machine of this kind.
set -euo pipefail
cd "$(dirname "$0")/.."

# an empty HOME still needs a writable one, and xschem needs ~/.xschem to netlist reliably
mkdir -p "$HOME/.xschem"

need=()
for pair in make:make patch:patch rsync:rsync; do
  command -v "${pair%%:*}" >/dev/null || need+=("${pair#*:}")
done
if [ ${#need[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi

# tools that this machine kind carries and no registry serves
for tool in ngspice xschem iverilog vvp magic klayout yosys openroad signoff; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool $tool" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -d "${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 platform under ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }

python3 -m pip install -q --disable-pip-version-check -e ".[test]"
