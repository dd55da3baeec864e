#!/usr/bin/env bash
# Installs what the build and the tests use, and checks the tools that the machine image provides.
set -euo pipefail

if command -v apt-get >/dev/null && [ "$(id -u)" -eq 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make tcl >/dev/null
fi
python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib

missing=0
for tool in xschem ngspice iverilog vvp tclsh magic klayout signoff openroad sta yosys make; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed"
        missing=1
    fi
done
if ! "${PYTHON_EXE:-python3}" -c 'import klayout.db, klayout.lay' 2>/dev/null; then
    echo "setup: ${PYTHON_EXE:-python3} has no klayout module"
    missing=1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}"
    missing=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "setup: FLOW_HOME is not set to an ORFS flow folder with the ihp-sg13g2 platform"
    missing=1
fi
exit $missing
