#!/bin/sh
set -eu

out="${SIGNOFF_DIR:-build/logic}"
log="$out/reset.log"
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset: $tool not found" >&2; exit 1; }
done

# COMPILE
iverilog -g2012 -Wall -s lunet_cal_reset_tb -o "$out/lunet_cal_reset_tb.vvp" \
    rtl/lunet_cal.sv benches/logic/lunet_cal_reset_tb.sv

# SIMULATE
if ! vvp -n "$out/lunet_cal_reset_tb.vvp" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "reset: simulation failed" >&2
    exit 1
fi

# SUMMARY
samples=$(sed -n 's/^samples = \([0-9][0-9]*\)$/\1/p' "$log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
mismatches=$(sed -n 's/^enable_mismatches = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(printf '%s\n' "$samples" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$unknown" | grep -c .)" -ne 1 ] \
    || [ "$(printf '%s\n' "$mismatches" | grep -c .)" -ne 1 ]; then
    echo "reset: no summary line in $log" >&2
    exit 1
fi
if [ "$samples" -eq 0 ]; then
    echo "reset: no output sampled" >&2
    exit 1
fi

# Under reset enable must follow the sleep pin.
if [ "$mismatches" -ne 0 ]; then
    echo "reset: enable off !sleep in $mismatches samples under reset" >&2
    exit 1
fi

echo "samples = $samples"
echo "enable_mismatches = $mismatches"
echo "unknown_outputs = $unknown"
