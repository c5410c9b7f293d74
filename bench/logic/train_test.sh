#!/usr/bin/env bash
# Training from reset on the behavioural link of train_tb.sv, in Icarus
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:-$(mktemp -d)}"
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "train_test: $tool not found" >&2; exit 2; }
done

iverilog -g2012 -o "$work/train_tb.vvp" -s train_tb "$here/train_tb.sv" "$here"/../../rtl/*.sv
vvp -n "$work/train_tb.vvp" | tee "$work/train_tb.out"
grep -qx 'train_failures 0' "$work/train_tb.out"
