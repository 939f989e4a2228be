#!/usr/bin/env bash
# Compile and run the trim logic testbench in Icarus. Usage: run.sh [build folder]
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${1:-build/logic}"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/tb_trim_sar.vvp" -s tb_trim_sar \
    "$root/rtl/trim_sar.sv" "$here/tb_trim_sar.sv"

vvp -n "$build/tb_trim_sar.vvp" | tee "$build/tb_trim_sar.log"

# The figures are judged elsewhere, so only their presence is checked here
for figure in failures reset_unknowns; do
    if ! grep -Eq "^$figure = [0-9]+$" "$build/tb_trim_sar.log"; then
        echo "run.sh: figure '$figure' was not printed" >&2
        exit 1
    fi
done
