#!/usr/bin/env bash
# Training from reset on the behavioural link of train_tb.sv, in Icarus. Extra arguments go to
# vvp as plusargs (+unreachable for a link that reads 0 on every pin).
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:?usage: train_test.sh WORK_DIR [+unreachable]}"
shift
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "train_test: $tool not found" >&2; exit 2; }
done

iverilog -g2012 -o "$work/train_tb.vvp" -s train_tb "$here/train_tb.sv" "$here"/../../rtl/*.sv
vvp -n "$work/train_tb.vvp" "$@" | tee "$work/train_tb.out"
grep -qx 'train_failures 0' "$work/train_tb.out"
