#!/usr/bin/env bash
# net_wiring.py on netlists with known answers; a missing or garbled input must fail
set -u
here=$(cd "$(dirname "$0")/.." && pwd)
tool="python3 $here/layout/net_wiring.py"
cases=$here/tests/cases
failed=0

expect() {
  local want=$1; shift
  local got
  got=$($tool "$@" 2>/dev/null) || { echo "FAIL: $* exited non-zero"; failed=1; return; }
  [ "$got" = "$want" ] || { echo "FAIL: $*: got '$got', want '$want'"; failed=1; }
}

refuse() {
  if $tool "$@" >/dev/null 2>&1; then echo "FAIL: $* should have failed"; failed=1; fi
}

expect "A = 3.50 fF (VSS 2.00, B 1.50)" "$cases/wiring_case.spice" slice A
expect "B = 2.50 fF (A 1.50, VSS 1.00)" "$cases/wiring_case.spice" slice B
refuse "$cases/wiring_case.spice" slice C
refuse "$cases/wiring_case.spice" nocell A
refuse "$cases/wiring_garbled.spice" slice A
refuse "$cases/no_such_netlist.spice" slice A
exit $failed
