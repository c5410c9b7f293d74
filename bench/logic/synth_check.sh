#!/usr/bin/env bash
# Yosys generic synthesis of dq_read_top: fails on an error, a latch or a logic loop
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
rtl="${1:-$here/../../rtl}"
work="${2:-$(mktemp -d)}"
mkdir -p "$work"

command -v yosys >/dev/null || { echo "synth_check: yosys not found" >&2; exit 2; }

sources=("$rtl"/*.sv)
[ -e "${sources[0]}" ] || { echo "synth_check: no sources in $rtl" >&2; exit 2; }

# read_slang turns an incomplete always_comb into a loop through a mux rather than a $dlatch,
# so check -assert (which fails on a loop) guards as much as the select does.
yosys -q -l "$work/synth.log" -p "read_slang ${sources[*]} --top dq_read_top; \
    synth -top dq_read_top; \
    check -assert; \
    select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH* t:\$_DLATCHSR*; \
    tee -o $work/stat.txt stat"

if grep -qi 'latch inferred' "$work/synth.log"; then
    echo "synth_check: latch inferred" >&2
    grep -i 'latch inferred' "$work/synth.log" >&2
    exit 1
fi

cells="$(awk '/^ +[0-9]+ +cells$/ {n = $1} END {print n}' "$work/stat.txt")"
[ -n "$cells" ] || { echo "synth_check: no cell count in the statistics" >&2; exit 3; }
echo "synth_check: dq_read_top $cells cells, no latch"
