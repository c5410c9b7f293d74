#!/usr/bin/env bash
# The model's sampling window at tt on two committed corner tables of the same circuit, one with
# rx_amp as landed and one with its OUTP wire entered as 300 fF (the planted slip of
# tests/faults/amp_outp_wire.patch). The first must meet 0.4 UI and the second must not.
set -euo pipefail
if [ $# -ne 3 ]; then
    echo "usage: amp_wire_window.sh LINK_MODEL CASES_DIR WORK_DIR" >&2
    exit 2
fi
model=$1 cases=$2 work=$3

# window_ui of one table; no figure fails the test
window() {
    local out=$work/$1
    mkdir -p "$out"
    "$model" --params "$cases/$2" --out "$out" --eye-bits 8,224 > "$out/figures.txt" 2> "$out/link_model.log"
    awk '$1 == "window_ui" && $2 == "=" && $3 ~ /^[0-9]+(\.[0-9]+)?$/ { print $3; found = 1 }
        END { exit !found }' "$out/figures.txt"
}

landed=$(window landed model_tt_amp_landed.txt)
slip=$(window amp_outp_wire model_tt_amp_outp_wire.txt)
echo "window_ui = $landed (as landed), $slip (300 fF OUTP wire)"
awk -v a="$landed" -v b="$slip" 'BEGIN { exit !(a >= 0.4 && b < 0.4) }'
