# Sourced by the script tests: a scratch folder, and expect_failure NAME COMMAND...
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
