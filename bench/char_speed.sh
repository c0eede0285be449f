#!/usr/bin/env bash
# Characterisation cost of one single-bit register at one corner (wl_etl2_1, typ): the new
# characteriser (flow/char/char.tcl, independent sessions) against the previous one (flow/char.tcl
# at f07de25, the whole corner in one ngspice session), on the same extracted netlist (make export
# first), in one run:
#   1. CPU: both on one core each, side by side (the same machine state for both): user + system
#      of each command and all its children (GNU time); the new one's CPU per block from its
#      sessions' time.txt;
#   2. wall: the new one again on every core this script was given (its sessions side by side).
# Cores: the first two the script may use (taskset -p of this shell) for step 1, all for step 2.
# Writes bench/char_speed.txt (the figures); bench/char_speed.md is the report written from them.
#   bash bench/char_speed.sh [work folder]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
out="$root/bench/char_speed.txt"
mkdir -p "$work/old" "$work/new1" "$work/newn"
git -C "$root" archive f07de25 | tar -x -C "$work/old"
mkdir -p "$work/old/build/cells/wl_etl2_1"
cp "$root/build/cells/wl_etl2_1/wl_etl2_1.pex.spice" "$work/old/build/cells/wl_etl2_1/"
cores=$(taskset -pc $$ | sed 's/.*: //')
read -r c1 c2 < <(python3 -c "import os; c=sorted(os.sched_getaffinity(0)); print(c[0], c[1])")
{
  echo "# $(date -u +%FT%TZ) commit $(git -C "$root" rev-parse --short HEAD); cores $cores; step 1 on cores $c1 and $c2"
  taskset -c "$c1" /usr/bin/time -f "new, one core: %e s wall, %U s user, %S s system" tclsh "$root/flow/char/char.tcl" \
    --corners typ --out "$work/new1" wl_etl2_1 > "$work/new1.out" 2>&1 &
  p1=$!
  (cd "$work/old" && taskset -c "$c2" /usr/bin/time -f "old, one core: %e s wall, %U s user, %S s system" tclsh flow/char.tcl \
    --corners typ --out "$work/old/out" wl_etl2_1 > "$work/old.out" 2>&1) &
  p2=$!
  wait $p1 || true; wait $p2 || true
  grep -E '^(char:|PASS|FAIL|new)' "$work/new1.out"
  grep -E '^(char:|PASS|FAIL|old)' "$work/old.out"
  /usr/bin/time -f "new, $(nproc) cores: %e s wall, %U s user, %S s system" tclsh "$root/flow/char/char.tcl" --corners typ \
    --out "$work/newn" wl_etl2_1 2>&1 | grep -E '^(char:|PASS|FAIL|new)'
} | tee "$out"
