#!/bin/sh
# Controller testbench in Icarus. A run that ends with its count of failed checks is a result,
# so the count is printed and the row judges it; a build or a run without the count is an error.
set -u
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -o "$out/tia_search_tb.vvp" rtl/tia_search.sv tb/tia_search_tb.sv || exit 1
vvp -n "$out/tia_search_tb.vvp" > "$out/tia_search_tb.log" 2>&1
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/tia_search_tb.log" | tail -n 1)
if [ -z "$count" ]; then
    cat "$out/tia_search_tb.log" >&2
    exit 1
fi
echo "failures = $count"
