#!/usr/bin/env bash
# Build the integral path for d_cosim
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 BUILD_DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
build=$1
mkdir -p "$build"

# Compile the wrapper and the core for vvp
echo "build_cosim: compiling pll_integral_cosim"
iverilog -g2012 -s pll_integral_cosim -o "$build/pll_integral_cosim.vvp" \
    "$root/rtl/pll_integral.sv" "$root/rtl/pll_integral_cosim.sv"
echo "build_cosim: wrote $build/pll_integral_cosim.vvp"
