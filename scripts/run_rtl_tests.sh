#!/usr/bin/env bash
# Logic testbenches, lint and synthesis check
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/rtl}
mkdir -p "$build"
cd "$root"

for tool in iverilog vvp verilator yosys; do
    command -v "$tool" >/dev/null || { echo "rtl: $tool is not installed"; exit 1; }
done

sources=$(cat rtl/pll_ctrl.f)
failures=0

# Run one self-checking testbench and read its summary line
run_bench() {
    local name=$1
    shift
    echo "rtl: compiling $name"
    if ! iverilog -g2012 -Wall -I tb -o "$build/$name.vvp" "$@" "tb/$name.sv" > "$build/$name.compile.log" 2>&1; then
        cat "$build/$name.compile.log"
        echo "rtl: $name did not compile"
        failures=$((failures + 1))
        return
    fi
    if grep -q -i "warning" "$build/$name.compile.log"; then
        cat "$build/$name.compile.log"
        echo "rtl: $name compiled with warnings"
        failures=$((failures + 1))
        return
    fi
    echo "rtl: running $name"
    vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1 || true
    local summary
    summary=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$build/$name.log" | tail -1 || true)
    if [ -z "$summary" ]; then
        tail -20 "$build/$name.log"
        echo "rtl: $name printed no summary"
        failures=$((failures + 1))
    elif [ "${summary#* passed, }" != "0 failed" ] || [ "${summary%% passed*}" = "0" ]; then
        grep -E "FAIL|mismatch|failed at" "$build/$name.log" || true
        echo "rtl: $name: $summary"
        failures=$((failures + 1))
    else
        echo "rtl: $name: $summary"
    fi
}

run_bench tb_pll_integral rtl/pll_integral.sv
run_bench tb_pll_ratio rtl/pll_sync.sv rtl/pll_reset_sync.sv rtl/pll_ratio.sv
run_bench tb_pll_lock rtl/pll_lock.sv
run_bench tb_pll_trim rtl/pll_trim.sv
# shellcheck disable=SC2086
run_bench tb_pll_regs $sources
# shellcheck disable=SC2086
run_bench tb_pll_sequencer $sources

# Lint both tops
echo "rtl: linting with Verilator"
# shellcheck disable=SC2086
if ! verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module pll_ctrl $sources > "$build/lint_ctrl.log" 2>&1; then
    cat "$build/lint_ctrl.log"
    echo "rtl: pll_ctrl has lint warnings"
    failures=$((failures + 1))
fi
if ! verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module pll_integral_cosim \
        rtl/pll_integral.sv rtl/pll_integral_cosim.sv > "$build/lint_cosim.log" 2>&1; then
    cat "$build/lint_cosim.log"
    echo "rtl: pll_integral_cosim has lint warnings"
    failures=$((failures + 1))
fi

# Synthesise and refuse errors, slang warnings and latches
echo "rtl: synthesising pll_ctrl with Yosys"
if ! yosys -q -l "$build/yosys.log" -p "read_slang -f rtl/pll_ctrl.f --top pll_ctrl; synth -top pll_ctrl; \
        check -assert; select -assert-none t:\$*latch* t:\$_DLATCH*; tee -o $build/synth_stat.txt stat" \
        > "$build/yosys.out" 2>&1; then
    tail -20 "$build/yosys.out"
    echo "rtl: synthesis failed or left a latch"
    failures=$((failures + 1))
elif ! grep -q "Build succeeded: 0 errors, 0 warnings" "$build/yosys.log"; then
    grep -i -E "error|warning" "$build/yosys.log" | head -20
    echo "rtl: slang reported errors or warnings"
    failures=$((failures + 1))
else
    cells=$(awk '/cells$/ {print $1; exit}' "$build/synth_stat.txt")
    echo "rtl: synthesis clean, ${cells:-?} generic cells, no latches"
fi

if [ "$failures" -ne 0 ]; then
    echo "rtl: $failures check(s) failed"
    exit 1
fi
echo "rtl: all checks passed"
