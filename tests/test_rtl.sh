#!/usr/bin/env bash
# Icarus testbenches of the control logic. Run from the repository root, with an optional build
# folder (build/tb by default).
set -uo pipefail

out=${1:-build/tb}
mkdir -p "$out"
passed=0
failed=0

# A bench passes only with a clean exit and its own closing line, since vvp exits 0 when a bench
# stops early without one.
for bench in sync2 fb_counter regs lock_detect mash11 tracker reset hutch_ctrl; do
  log=$out/${bench}_tb.log
  if iverilog -g2012 -Wall -I tb -o "$out/${bench}_tb.vvp" tb/${bench}_tb.sv rtl/*.sv > "$log" 2>&1 \
     && vvp -n "$out/${bench}_tb.vvp" >> "$log" 2>&1 \
     && grep -Eq "^${bench}_tb: [0-9]+ passed, 0 failed$" "$log"; then
    passed=$((passed + 1))
    echo "PASS ${bench}_tb"
  else
    failed=$((failed + 1))
    echo "FAIL ${bench}_tb (see $log)"
    grep -E '^FAIL|error|Error' "$log" | head -20
  fi
done

grep -h '^unknown_outputs = ' "$out/reset_tb.log" 2>/dev/null
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
