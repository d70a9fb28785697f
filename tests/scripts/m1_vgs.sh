#!/usr/bin/env bash
# sizing/m1_vgs.sh must fail on a missing model library and on simulator output with no figure.
set -u
cd "$(dirname "$0")/../.."
. tests/scripts/expect_failure.sh

expect_failure "missing model library" env PDK_ROOT="$work/nokit" sizing/m1_vgs.sh "$work/run1"
expect_failure "garbled simulator output" env PATH="$PWD/tests/cases/garbled_ngspice:$PATH" sizing/m1_vgs.sh "$work/run2"
exit $((failures > 0))
