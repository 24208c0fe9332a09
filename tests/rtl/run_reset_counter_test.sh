#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_reset_counter_test.sh   reset test on cases with known counts
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/../.."

build=${BUILD:-build}/rtl/reset_cases
misses=0
mkdir -p "$build"

# ---------------------------------------------------------------- one run
# expect COUNT|fail NAME SOURCE
expect() {
    local want=$1 name=$2 source=$3 code result
    bash tests/rtl/run_reset_test.sh "$source" > "$build/$name.log" 2>&1
    code=$?
    result=$(grep -E '^unknown_outputs = ' "$build/$name.log" | tail -n 1)
    if { [ "$want" = fail ] && [ $code -ne 0 ]; } ||
       { [ "$want" != fail ] && [ $code -eq 0 ] && [ "$result" = "unknown_outputs = $want" ]; }; then
        echo "ok    $name: ${result:-no result} (exit $code)"
    else
        echo "MISS  $name: expected $want, got ${result:-no result} (exit $code)"
        misses=$((misses + 1))
    fi
}

# ---------------------------------------------------------------- broken copies
clean=tests/cases/reset_clean.sv
sed 's/^endmodule$/endmodul/' "$clean" > "$build/garbled.sv"
sed 's/^\(    output logic        alarm\)$/\1_out/' "$clean" > "$build/port.sv"
sed 's/^endmodule$/    initial #20 $finish(0);\nendmodule/' "$clean" > "$build/early.sv"
: > "$build/empty.sv"

# ---------------------------------------------------------------- runs
expect 0    clean   "$clean"
expect 13   unknown tests/cases/reset_unknown.sv
expect fail garbled "$build/garbled.sv"
expect fail port    "$build/port.sv"
expect fail early   "$build/early.sv"
expect fail empty   "$build/empty.sv"
expect fail missing "$build/no_such_case.sv"

if [ $misses -ne 0 ]; then
    echo "FAIL run_reset_counter_test: $misses expectations missed"
    exit 1
fi
echo "PASS run_reset_counter_test"
