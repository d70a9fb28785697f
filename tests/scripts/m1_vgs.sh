#!/usr/bin/env bash
# sizing/m1_vgs.sh must fail on a missing model library and on simulator output with no figure.
set -u
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect_failure() {
    local name=$1
    shift
    if "$@" >"$work/out" 2>&1; then
        echo "FAIL $name: exited 0"
        failures=$((failures + 1))
    else
        echo "pass $name: $(tail -n 1 "$work/out")"
    fi
}

expect_failure "missing model library" env PDK_ROOT="$work/nokit" sizing/m1_vgs.sh "$work/run1"
expect_failure "garbled simulator output" env PATH="$PWD/tests/cases/garbled_ngspice:$PATH" sizing/m1_vgs.sh "$work/run2"
exit $((failures > 0))
