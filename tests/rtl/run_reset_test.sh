#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_reset_test.sh   Icarus reset test of the logic's outputs
# ----------------------------------------------------------------------------
# Usage: run_reset_test.sh [SOURCE ...]   (default: every file of rtl/)
# Prints unknown_outputs = N and exits non-zero when the test cannot run.
set -u
cd "$(dirname "$0")/../.."

if [ $# -eq 0 ]; then
    set -- rtl/*.sv
fi
for source in "$@"; do
    if [ ! -s "$source" ]; then
        echo "FAIL run_reset_test: $source missing or empty"
        exit 1
    fi
done

build=${BUILD:-build}/rtl
mkdir -p "$build"
run=$(mktemp -d "$build/reset.XXXXXX")

if ! iverilog -g2012 -Wall -s logic_reset_tb -o "$run/tb.vvp" "$@" tests/rtl/logic_reset_tb.sv \
        > "$run/compile.log" 2>&1; then
    cat "$run/compile.log"
    echo "FAIL run_reset_test: does not compile"
    exit 1
fi

vvp -n "$run/tb.vvp" > "$run/run.log" 2>&1
code=$?
grep '^unknown ' "$run/run.log"
result=$(grep -E '^unknown_outputs = [0-9]+$' "$run/run.log" | tail -n 1)
if [ $code -ne 0 ] || [ -z "$result" ]; then
    tail -n 5 "$run/run.log"
    echo "FAIL run_reset_test: no result (exit $code)"
    exit 1
fi
echo "$result"
rm -rf "$run"
