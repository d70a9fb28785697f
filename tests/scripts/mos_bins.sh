#!/usr/bin/env bash
# sizing/mos_bins.sh must fail on a missing model library, on garbled bounds, on output with no figure and on wrong bounds.
set -u
cd "$(dirname "$0")/../.."
. tests/scripts/expect_failure.sh

expect_failure "missing model library" env PDK_ROOT="$work/nokit" sizing/mos_bins.sh "$work/run1"
expect_failure "garbled bounds" env TECH_RS=tests/cases/garbled_tech/tech.rs sizing/mos_bins.sh "$work/run5"
expect_failure "missing bounds file" env TECH_RS="$work/nokit/tech.rs" sizing/mos_bins.sh "$work/run6"
expect_failure "garbled simulator output" env PATH="$PWD/tests/cases/garbled_ngspice:$PATH" sizing/mos_bins.sh "$work/run2"
expect_failure "model at every size" env PATH="$PWD/tests/cases/model_everywhere:$PATH" sizing/mos_bins.sh "$work/run3"
expect_failure "model at no size" env PATH="$PWD/tests/cases/model_nowhere:$PATH" sizing/mos_bins.sh "$work/run4"
exit $((failures > 0))
