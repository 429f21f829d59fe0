#!/bin/bash
set -euo pipefail

if [ $# -ne 3 ]; then
    echo "usage: synth/mapping.sh DRIVER_LIB GATE_LIB OUT_DIR" >&2
    exit 2
fi
driver_lib=$1
gate_lib=$2
out=$3
here=$(dirname "$0")
cells=${CELLS:-cells}

# abc's temporary files and yosys's cache of the read library stay in the output folder
rm -rf "$out"
mkdir -p "$out/tmp"
TMPDIR=$out/tmp yosys -q -l "$out/yosys.log" -c "$here/map.tcl" -- "$here/bus.v" "$driver_lib" "$gate_lib" "$out"

models=()
while read -r type count; do
    if [ -f "$cells/$type.v" ]; then
        models+=("$cells/$type.v")
    elif [ -f "$here/cells/$type.v" ]; then
        models+=("$here/cells/$type.v")
    else
        echo "proof: no Verilog model of $type in $cells/ or $here/cells/" >&2
        exit 1
    fi
done < "$out/cells.txt"

iverilog -g2012 -o "$out/proof.vvp" "$here/proof.sv" "$here/bus.v" "$out/bus_mapped.v" "${models[@]}"
vvp -n "$out/proof.vvp" | grep -v '\$finish called' | tee "$out/proof.txt"
grep -q '^proof: [0-9]* vectors, the mapped netlist equals the RTL$' "$out/proof.txt"
