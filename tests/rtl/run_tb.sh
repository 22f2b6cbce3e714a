#!/bin/sh
# ==============================================================================
# run_tb.sh    Run a compiled testbench and require a zero figure
# ==============================================================================

# usage: run_tb.sh TESTBENCH.vvp FIGURE

if [ $# -ne 2 ] || [ ! -f "$1" ]; then
    echo "run_tb.sh: usage: run_tb.sh TESTBENCH.vvp FIGURE" >&2
    exit 2
fi

log="${1%.vvp}.log"
vvp -n "$1" > "$log" 2>&1
status=$?
cat "$log"

value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
if [ -z "$value" ]; then
    echo "run_tb.sh: $1 printed no '$2 = N' line" >&2
    exit 1
fi
if [ "$status" -ne 0 ] || [ "$value" -ne 0 ]; then
    echo "run_tb.sh: $1 exit $status, $2 = $value" >&2
    exit 1
fi
