#!/bin/sh
# ==============================================================================
# run_search.sh    Run each tank of the search bench
# ==============================================================================

# usage: run_search.sh TESTBENCH.vvp RUNS LOG_DIR

if [ $# -ne 3 ] || [ ! -f "$1" ] || [ ! -f "$2" ]; then
    echo "run_search.sh: usage: run_search.sh TESTBENCH.vvp RUNS LOG_DIR" >&2
    exit 2
fi
bench=$1
runs=$2
logs=$3
mkdir -p "$logs" || exit 2

# vsearch from the shared design constants
vsearch=$(sed -n 's/^\.param[ \t]*vsearch[ \t]*=[ \t]*\([0-9.eE+-]*\)[ \t]*$/\1/p' benches/design.param)
if [ -z "$vsearch" ]; then
    echo "run_search.sh: no vsearch in benches/design.param" >&2
    exit 1
fi

# One run per tank
total=0
count=0
while read -r params groups extra; do
    case "$params" in ''|'#'*) continue;; esac
    if [ -z "$groups" ] || [ -n "$extra" ] || [ ! -f "$params" ]; then
        echo "run_search.sh: $runs: bad line '$params $groups $extra'" >&2
        exit 1
    fi

    log="$logs/$(basename "$params" .txt).log"
    vvp -n "$bench" +vco_params="$params" +groups="$groups" +vsearch="$vsearch" > "$log" 2>&1
    status=$?
    grep '^FAIL' "$log"

    # The figure must be the run's last line, after a clean finish
    last=$(tail -n 1 "$log")
    failed=$(echo "$last" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
    if [ "$status" -ne 0 ] || [ -z "$failed" ]; then
        tail -n 5 "$log" >&2
        echo "run_search.sh: $params stopped early (exit $status), no figure" >&2
        exit 1
    fi
    checked=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
    echo "$params: $failed of $checked checks failed ($groups)"
    total=$((total + failed))
    count=$((count + 1))
done < "$runs"

if [ "$count" -eq 0 ]; then
    echo "run_search.sh: $runs lists no run" >&2
    exit 1
fi
echo "failures = $total"
