#!/usr/bin/env bash
# Block run outside signoff: benches/sim.sh DECK [CORNER]
# The deck has a title line, no model lines, and includes what it needs as $ROOT/...
set -euo pipefail
deck=$1
corner=${2:-tt}
root=$(pwd)
name=$(basename "$deck" .spice)_$corner
out=build/run/$name
mkdir -p "$out"
header=$out/header.spice
# the start-up file that signoff gives ngspice for this kit (benches/common.py, SPICE_INIT)
if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  python3 -c 'import sys; sys.path.insert(0, "."); from benches import common; common.spice_init("build/spiceinit")'
  export SPICE_USERINIT_DIR=$root/build/spiceinit
fi
python3 benches/corner_header.py "$corner" > "$header"

body=$(tail -n +2 "$deck" | sed "s#\$ROOT#$root#g")
included=$(grep -ioE '^\.include +[^ ]+' <<< "$body" | awk '{print $2}' || true)
stdcells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

{
  head -n 1 "$deck"
  echo ".include $root/$header"
  if grep -qi 'sky130_fd_sc_hd__' <<< "$body" || { [ -n "$included" ] && grep -qi 'sky130_fd_sc_hd__' $included; }; then
    echo ".include $stdcells"
  fi
  echo "$body"
} > "$out/deck.spice"

cd "$out"
if ! ngspice -b deck.spice > run.log 2>&1; then
  tail -n 20 run.log
  echo "sim.sh: ngspice failed, see $out/run.log" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
echo "sim.sh: $out/run.log"
