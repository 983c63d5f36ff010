#!/usr/bin/env bash
# Installs what the benches, tests and builds use, then builds the logic's d_cosim library
# and the drawn core's GDS.
set -euo pipefail
cd "$(dirname "$0")/.."

export DEBIAN_FRONTEND=noninteractive
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
missing=()
for tool in make g++ patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  apt-get install -y -q --no-install-recommends make g++ patch
fi
for tool in ngspice verilator iverilog vvp openroad yosys klayout magic netgen signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; it comes with the machine and can't be installed here" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow scripts" >&2; exit 1; }
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
make cosim layout
