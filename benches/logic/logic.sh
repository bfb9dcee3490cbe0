#!/bin/sh
set -eu

out="${SIGNOFF_DIR:-build/logic}"
log="$out/logic.log"
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done

# COMPILE
# From the tree in which the script runs, so that a patched copy is what gets simulated.
iverilog -g2012 -Wall -s lunet_cal_tb -o "$out/lunet_cal_tb.vvp" \
    rtl/lunet_cal.sv benches/logic/lunet_channel_beh.sv benches/logic/lunet_cal_tb.sv

# SIMULATE
if ! vvp -n "$out/lunet_cal_tb.vvp" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "logic: simulation failed" >&2
    exit 1
fi

# SUMMARY
listed=$(grep -c '^FAIL ' "$log" || true)
grep '^FAIL ' "$log" | head -n 50
if [ "$listed" -gt 50 ]; then
    echo "($((listed - 50)) more failing cases in $log)"
fi

# Known misses are listed in full and do not count as failures.
misses_listed=$(grep -c '^MISS ' "$log" || true)
grep '^MISS ' "$log" || true

cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
misses=$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(printf '%s\n' "$cases" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] \
    || [ "$(printf '%s\n' "$misses" | grep -c .)" -ne 1 ]; then
    echo "logic: no summary line in $log" >&2
    exit 1
fi
if [ "$failures" -ne "$listed" ]; then
    echo "logic: $failures failures counted against $listed listed" >&2
    exit 1
fi

if [ "$misses" -ne "$misses_listed" ]; then
    echo "logic: $misses misses counted against $misses_listed listed" >&2
    exit 1
fi

echo "cases = $cases"
echo "failures = $failures"
echo "listed_misses = $misses"
