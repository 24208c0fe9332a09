#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_mash_test.sh   MASH testbench on real, garbled and missing cases
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/../.."

build=${BUILD:-build}/rtl
cases=tests/cases/mash_words.txt
misses=0
mkdir -p "$build/garbled"

if ! iverilog -g2012 -Wall -o "$build/mash_tb.vvp" rtl/mash.sv tests/rtl/mash_tb.sv; then
    echo "FAIL run_mash_test: testbench does not compile"
    exit 1
fi
if [ ! -s "$cases" ]; then
    echo "FAIL run_mash_test: $cases missing or empty"
    exit 1
fi

# ---------------------------------------------------------------- one run
# expect pass|fail NAME CASEFILE
expect() {
    local want=$1 name=$2 file=$3 code verdict
    vvp -n "$build/mash_tb.vvp" "+cases=$file" > "$build/$name.log" 2>&1
    code=$?
    verdict=$(grep -E '^(PASS|FAIL) mash_tb' "$build/$name.log" | tail -n 1)
    if { [ "$want" = pass ] && [ $code -eq 0 ] && [[ $verdict == PASS* ]]; } ||
       { [ "$want" = fail ] && [ $code -ne 0 ] && [[ $verdict == FAIL* ]]; }; then
        echo "ok    $name: ${verdict:-no verdict} (exit $code)"
    else
        echo "MISS  $name: expected $want, got ${verdict:-no verdict} (exit $code)"
        misses=$((misses + 1))
    fi
}

# ---------------------------------------------------------------- garbled copies
first=$(grep -n -m 1 -E '^[0-9]' "$cases" | cut -d: -f1)
garbled=$build/garbled
sed "${first}s/^\([0-9]*\) *[0-9]*/\1 abc/" "$cases" > "$garbled/word.txt"
sed "${first}s/^\([0-9]* *[0-9]*\).*/\1/"  "$cases" > "$garbled/short.txt"
sed "${first}s/\$/ 7/"                     "$cases" > "$garbled/extra.txt"
sed "${first}s/^\([0-9]*\) *[0-9]*/\1 16777216/" "$cases" > "$garbled/range.txt"
{ cat "$cases"; printf '\001\377\376 junk\n'; } > "$garbled/binary.txt"
grep '^#' "$cases" > "$garbled/comments.txt"
: > "$garbled/empty.txt"

# ---------------------------------------------------------------- runs
expect pass real "$cases"
for file in "$garbled"/*.txt; do
    expect fail "garbled_$(basename "$file" .txt)" "$file"
done
expect fail missing "$build/no_such_cases.txt"

if [ $misses -ne 0 ]; then
    echo "FAIL run_mash_test: $misses expectations missed"
    exit 1
fi
echo "PASS run_mash_test"
