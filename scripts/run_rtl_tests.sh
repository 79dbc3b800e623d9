#!/usr/bin/env bash
# Logic testbenches in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/rtl}
mkdir -p "$build"

# Build and run the integral path testbench
echo "rtl: compiling tb_pll_integral"
iverilog -g2012 -Wall -o "$build/tb_pll_integral.vvp" "$root/rtl/pll_integral.sv" "$root/tb/tb_pll_integral.sv"
echo "rtl: running tb_pll_integral"
vvp -n "$build/tb_pll_integral.vvp" | tee "$build/tb_pll_integral.log"
grep -q "^[0-9]* passed, 0 failed$" "$build/tb_pll_integral.log" || { echo "rtl: tb_pll_integral failed"; exit 1; }
