#!/usr/bin/env bash
# ==============================================================================
# setup.sh    Install and check the tools the project needs
# ==============================================================================
set -euo pipefail

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# ------------------------------------------------------------------------------
# Packages
# ------------------------------------------------------------------------------

need_apt=()
command -v make     >/dev/null || need_apt+=(make)
command -v python3  >/dev/null || need_apt+=(python3)
command -v ngspice  >/dev/null || need_apt+=(ngspice)
command -v iverilog >/dev/null || need_apt+=(iverilog)
command -v yosys    >/dev/null || need_apt+=(yosys)
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing ${need_apt[*]}"
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -q
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -q "${need_apt[@]}"
fi

# plots of the model and the datasheet
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

status=0
for tool in make python3 ngspice iverilog vvp yosys magic signoff sta openroad; do
    command -v "$tool" >/dev/null || { echo "setup: missing tool: $tool"; status=1; }
done

# d_cosim loads Icarus through ngspice's ivlng code model
ivlng=""
for dir in /usr/local/lib/ngspice /usr/lib/ngspice /usr/lib/x86_64-linux-gnu/ngspice; do
    [ -f "$dir/ivlng.so" ] && ivlng="$dir/ivlng.so"
done
[ -n "$ivlng" ] || { echo "setup: missing ngspice ivlng.so for d_cosim"; status=1; }
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: missing kit $PDK_ROOT/ihp-sg13g2"; status=1; }
[ -f "$FLOW_HOME/Makefile" ] || { echo "setup: missing OpenROAD flow in $FLOW_HOME"; status=1; }

# KLayout's Python module draws the EXTBlock layer and checks the rules
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.db" 2>/dev/null || {
    echo "setup: missing the klayout module in ${PYTHON_EXE:-/opt/eda/bin/python3}"; status=1; }
exit $status
