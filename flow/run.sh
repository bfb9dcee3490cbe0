#!/bin/sh
set -eu

root=$(pwd)
mkdir -p "${SIGNOFF_DIR:-build/flow}"
work=$(cd "${SIGNOFF_DIR:-build/flow}" && pwd)
export TMPDIR=/tmp

flow() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! flow finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: a step failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
if ! flow run RUN_SCRIPT="$root/flow/figures.tcl" > "$work/figures.log" 2>&1; then
    tail -n 30 "$work/figures.log" >&2
    echo "flow: the final reports could not be read, see $work/figures.log" >&2
    exit 1
fi
grep -E '^(route_violations|setup_slack_ns|hold_slack_ns) = ' "$work/figures.log" > "$work/figures.txt" || true
if [ "$(wc -l < "$work/figures.txt")" -ne 3 ]; then
    echo "flow: expected three figures in $work/figures.log" >&2
    exit 1
fi
cat "$work/figures.txt"
