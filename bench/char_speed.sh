#!/usr/bin/env bash
# Characterisation cost of one single-bit register at one corner (wl_etl2_1, typ), the new
# characteriser (flow/char/char.tcl: independent sessions side by side) against the previous one
# (flow/char.tcl at f07de25: the whole corner in one ngspice session) in the same run, one after
# the other on the same extracted netlist (make export first). CPU = user + system of each command
# and all its children (GNU time); the new one's CPU per block from its sessions' time.txt.
# Writes bench/char_speed.txt (the figures); bench/char_speed.md is the report written from them.
#   bash bench/char_speed.sh [work folder]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
out="$root/bench/char_speed.txt"
mkdir -p "$work/old" "$work/new"
git -C "$root" archive f07de25 | tar -x -C "$work/old"
mkdir -p "$work/old/build/cells/wl_etl2_1"
cp "$root/build/cells/wl_etl2_1/wl_etl2_1.pex.spice" "$work/old/build/cells/wl_etl2_1/"
{
  echo "# $(date -u +%FT%TZ) commit $(git -C "$root" rev-parse --short HEAD), $(nproc) cores"
  /usr/bin/time -f "new: %e s wall, %U s user, %S s system" tclsh "$root/flow/char/char.tcl" --corners typ \
    --out "$work/new" wl_etl2_1 2>&1 | grep -E '^(char:|PASS|FAIL|new:)'
  (cd "$work/old" && /usr/bin/time -f "old: %e s wall, %U s user, %S s system" tclsh flow/char.tcl --corners typ \
    --out "$work/old/out" wl_etl2_1 2>&1 | grep -E '^(char:|PASS|FAIL|old:)')
} | tee "$out"
