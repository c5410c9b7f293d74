#!/usr/bin/env bash
# dq_prbs_check alone in Icarus: classes of errors after 0s and after 1s
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:-$(mktemp -d)}"
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "prbs_check: $tool not found" >&2; exit 2; }
done

iverilog -g2012 -o "$work/prbs_check_tb.vvp" -s prbs_check_tb \
    "$here/prbs_check_tb.sv" "$here/../../rtl/dq_prbs_check.sv"
vvp -n "$work/prbs_check_tb.vvp" | tee "$work/prbs_check_tb.out"
grep -qx 'prbs_check_failures 0' "$work/prbs_check_tb.out"
