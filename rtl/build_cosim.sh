#!/bin/sh
# Compiles the controller for ngspice's d_cosim (simulation="ivlng").
set -eu

cd "$(dirname "$0")/.."
out=build/cosim
mkdir -p "$out"

# ngspice lowers the case of sim_args paths, so every name here stays lower case
iverilog -g2012 -s tia_search_cosim -o "$out/tia_search_cosim.vvp" \
    rtl/tia_search.sv rtl/tia_search_cosim.sv

# ivlng loads these from ngspice's library folder
lib=$(dirname "$(command -v ngspice)")/../lib/ngspice
for file in ivlng.so ivlng.vpi libvvp.so; do
    if [ ! -f "$lib/$file" ]; then
        echo "build_cosim: $lib/$file is missing" >&2
        exit 1
    fi
done

echo "build_cosim: $out/tia_search_cosim.vvp"
