#!/usr/bin/env bash
# benches/build_time.sh must refuse a bad binary path
set -u
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# nonzero exit and a message on stderr
expect_refusal() {
    local name=$1
    shift
    if "$@" >"$work/out" 2>"$work/err"; then
        echo "FAIL $name: exited 0"
        failures=$((failures + 1))
    elif [ ! -s "$work/err" ]; then
        echo "FAIL $name: no message"
        failures=$((failures + 1))
    else
        echo "pass $name: $(tail -n 1 "$work/err")"
    fi
}

touch "$work/plain"
chmod -x "$work/plain"
expect_refusal "no argument" benches/build_time.sh
expect_refusal "missing binary" benches/build_time.sh "$work/nobinary"
expect_refusal "non-executable file" benches/build_time.sh "$work/plain"
exit $((failures > 0))
