#!/usr/bin/env bash
# Verilator lint of dq_read_top with every warning on
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
rtl="${1:-$here/../../rtl}"

command -v verilator >/dev/null || { echo "lint: verilator not found" >&2; exit 2; }
sources=("$rtl"/*.sv)
[ -e "${sources[0]}" ] || { echo "lint: no sources in $rtl" >&2; exit 2; }

verilator --lint-only -Wall --top-module dq_read_top "${sources[@]}"
echo "lint: dq_read_top clean"
