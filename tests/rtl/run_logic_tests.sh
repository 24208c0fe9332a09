#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_logic_tests.sh   unit testbenches, reset test, lint and synthesis
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/../.."

build=${BUILD:-build}/rtl
misses=0
mkdir -p "$build"

sources=(rtl/synchroniser.sv rtl/registers.sv rtl/fb_counter.sv rtl/band_search.sv
         rtl/lock_detect.sv rtl/filter_code.sv rtl/spread_profile.sv rtl/mash.sv
         rtl/step_size.sv
         rtl/sequencer.sv rtl/beatspread_logic.sv)
testbenches=(synchroniser registers fb_counter lock_detect band_search filter_code step_size
             spread_profile sequencer beatspread_logic)

report() {
    if [ "$1" = ok ]; then
        echo "ok    $2"
    else
        echo "MISS  $2"
        misses=$((misses + 1))
    fi
}

# ---------------------------------------------------------------- testbenches
for name in "${testbenches[@]}"; do
    log=$build/${name}_tb.log
    if ! iverilog -g2012 -Wall -I tests/rtl -s "${name}_tb" -o "$build/${name}_tb.vvp" \
            "${sources[@]}" "tests/rtl/${name}_tb.sv" > "$log" 2>&1; then
        report miss "${name}_tb: does not compile ($log)"
        continue
    fi
    vvp -n "$build/${name}_tb.vvp" >> "$log" 2>&1
    code=$?
    verdict=$(grep -E "^(PASS|FAIL) ${name}_tb" "$log" | tail -n 1)
    if [ $code -eq 0 ] && [[ $verdict == PASS* ]]; then
        report ok "$verdict"
    else
        report miss "${verdict:-${name}_tb: no verdict} (exit $code, $log)"
    fi
done

# ---------------------------------------------------------------- modulator
if bash tests/rtl/run_mash_test.sh > "$build/mash_test.log" 2>&1; then
    report ok "run_mash_test"
else
    report miss "run_mash_test ($build/mash_test.log)"
fi

# ---------------------------------------------------------------- reset
result=$(bash tests/rtl/run_reset_test.sh "${sources[@]}" 2>&1)
if [ $? -eq 0 ] && [ "$(tail -n 1 <<< "$result")" = "unknown_outputs = 0" ]; then
    report ok "reset test: unknown_outputs = 0"
else
    echo "$result"
    report miss "reset test"
fi
if bash tests/rtl/run_reset_counter_test.sh > "$build/reset_counter.log" 2>&1; then
    report ok "run_reset_counter_test"
else
    report miss "run_reset_counter_test ($build/reset_counter.log)"
fi

# ---------------------------------------------------------------- lint
if verilator --lint-only -Wall --top-module beatspread_logic "${sources[@]}" \
        > "$build/lint.log" 2>&1; then
    report ok "verilator lint"
else
    report miss "verilator lint ($build/lint.log)"
fi

# ---------------------------------------------------------------- synthesis
# Only ABC's note that the network it is given is combinational may remain.
if yosys -p "read_slang ${sources[*]}; synth -top beatspread_logic;
             select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*;
             stat" > "$build/synth.log" 2>&1; then
    cells=$(grep -E '^ +[0-9]+ cells$' "$build/synth.log" | tail -n 1 | awk '{print $1}')
    warnings=$(grep -i -E '(^|: )warning' "$build/synth.log" | grep -v -c 'network is combinational')
    if [ -n "$cells" ] && [ "$warnings" -eq 0 ]; then
        report ok "yosys synthesis: $cells cells, no latch"
    else
        report miss "yosys synthesis: ${cells:-no} cells, $warnings warnings ($build/synth.log)"
    fi
else
    report miss "yosys synthesis ($build/synth.log)"
fi

if [ $misses -ne 0 ]; then
    echo "FAIL run_logic_tests: $misses misses"
    exit 1
fi
echo "PASS run_logic_tests"
