#!/usr/bin/env bash
# Icarus testbench of the MASH 1-1 modulator. Run from the repository root.
set -euo pipefail

mkdir -p build/tb
iverilog -g2012 -Wall -I tb -o build/tb/mash11_tb.vvp tb/mash11_tb.sv rtl/mash11.sv
vvp -n build/tb/mash11_tb.vvp | tee build/tb/mash11_tb.log

# vvp exits 0 if the bench stops early without its summary, so the summary is checked too
grep -Eq '^mash11_tb: [0-9]+ passed, 0 failed$' build/tb/mash11_tb.log
