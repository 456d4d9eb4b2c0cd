#!/usr/bin/env bash
# bench/lib/solver.sh takes its defaults and good values, and refuses a garbled or out-of-range one
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/bench/lib/solver.sh"
unset MAX_STEP METHOD TRTOL RELTOL VNTOL ABSTOL
failures=0

accepts() {
    local out
    if ! out=$(env "$@" bash -c "source '$root/bench/lib/solver.sh'; solver_settings && echo \"\$solver_step|\$solver_options\"" 2>&1); then
        echo "settings_test: refused $*: $out" >&2
        failures=$((failures + 1))
        return
    fi
    echo "$out"
}
refuses() {
    if env "$@" bash -c "source '$root/bench/lib/solver.sh'; solver_settings" > /dev/null 2>&1; then
        echo "settings_test: accepted $*" >&2
        failures=$((failures + 1))
    fi
}
expect() {
    [ "$1" = "$2" ] || { echo "settings_test: got '$1', expected '$2'" >&2; failures=$((failures + 1)); }
}

expect "$(accepts MAX_STEP=1.5p METHOD=trap TRTOL=7 RELTOL=2e-3 VNTOL=1e-5 ABSTOL=1e-11)" \
    "1.5p|.options method=trap chgtol=1e-16 trtol=7 reltol=2e-3 vntol=1e-5 abstol=1e-11"
default=$(accepts)
[[ $default == *"|.options method="*" chgtol=1e-16 trtol="*" reltol="*" vntol="*" abstol="* ]] ||
    { echo "settings_test: defaults give '$default'" >&2; failures=$((failures + 1)); }

refuses MAX_STEP=2
refuses MAX_STEP=2ps
refuses MAX_STEP=-2p
refuses MAX_STEP=0p
refuses MAX_STEP=20p
refuses METHOD=euler
refuses METHOD=Gear
refuses TRTOL=
refuses TRTOL=seven
refuses TRTOL=0.5
refuses RELTOL=1e3
refuses RELTOL=0.001x
refuses VNTOL=1u
refuses VNTOL=-1e-6
refuses ABSTOL=1e-3
refuses "ABSTOL=1e-12 trtol=7"

[ $failures = 0 ] || { echo "settings_test: $failures failures" >&2; exit 1; }
echo "settings_test: defaults, good values and 16 garbled values as expected"
