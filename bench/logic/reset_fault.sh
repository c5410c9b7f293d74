#!/usr/bin/env bash
# Deliberate test bug: a copy of rtl/ in which dq_word's hsel keeps its own value at reset.
# The reset test must then count unknown outputs, or it could pass with an output left X.
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:?usage: reset_fault.sh WORK_DIR}"
rm -rf "$work"
mkdir -p "$work/rtl"
cp "$here"/../../rtl/*.sv "$work/rtl/"

sed -i "s/^\( *\)hsel <= '0;/\1hsel <= hsel;/" "$work/rtl/dq_word.sv"
if cmp -s "$here/../../rtl/dq_word.sv" "$work/rtl/dq_word.sv"; then
    echo "reset_fault: the reset of hsel was not found in dq_word.sv" >&2
    exit 2
fi

"$here/reset_test.sh" "$work/rtl" "$work" | tee "$work/result.txt"
count="$(sed -n 's/^unknown_outputs \([0-9][0-9]*\)$/\1/p' "$work/result.txt")"
[ -n "$count" ] || { echo "reset_fault: no result" >&2; exit 3; }
if [ "$count" -gt 0 ]; then
    echo "reset_fault: caught"
else
    echo "reset_fault: missed, the copy with hsel left unknown gave no unknown output" >&2
    exit 1
fi
