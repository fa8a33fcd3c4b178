#!/usr/bin/env bash
# Icarus testbench of the MASH 1-1 modulator. Run from the repository root, with an optional build
# folder (build/tb by default).
set -euo pipefail

out=${1:-build/tb}
mkdir -p "$out"
iverilog -g2012 -Wall -I tb -o "$out/mash11_tb.vvp" tb/mash11_tb.sv rtl/mash11.sv
vvp -n "$out/mash11_tb.vvp" | tee "$out/mash11_tb.log"

# vvp exits 0 if the bench stops early without its summary, so the summary is checked too
grep -Eq '^mash11_tb: [0-9]+ passed, 0 failed$' "$out/mash11_tb.log"
