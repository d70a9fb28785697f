#!/usr/bin/env bash
# sizing/mos_bins.sh must fail on a missing model library, on output with no figure and on wrong bounds.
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

expect_failure "missing model library" env PDK_ROOT="$work/nokit" sizing/mos_bins.sh "$work/run1"
expect_failure "garbled simulator output" env PATH="$PWD/tests/cases/garbled_ngspice:$PATH" sizing/mos_bins.sh "$work/run2"
expect_failure "model at every size" env PATH="$PWD/tests/cases/model_everywhere:$PATH" sizing/mos_bins.sh "$work/run3"
expect_failure "model at no size" env PATH="$PWD/tests/cases/model_nowhere:$PATH" sizing/mos_bins.sh "$work/run4"
exit $((failures > 0))
