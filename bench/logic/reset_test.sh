#!/usr/bin/env bash
# Icarus reset test of dq_read_top, on rtl/ or on the folder given
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
rtl="${1:-$here/../../rtl}"
work="${2:-$(mktemp -d)}"
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset_test: $tool not found" >&2; exit 2; }
done

iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb "$here/reset_tb.sv" "$rtl"/*.sv
vvp -n "$work/reset_tb.vvp" | tee "$work/reset_tb.out"

# exactly one result line, and a number on it
line="$(grep -c '^unknown_outputs [0-9][0-9]*$' "$work/reset_tb.out" || true)"
[ "$line" = 1 ] || { echo "reset_test: no single unknown_outputs line" >&2; exit 3; }
