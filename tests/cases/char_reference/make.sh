#!/usr/bin/env bash
# Makes tests/cases/char_reference/typ.json: the reference of tests/t_32_char_accuracy.tcl, the
# previous characteriser (flow/char.tcl and flow/lib/chardeck.tcl of commit f07de25, one ngspice
# session per corner, the whole deck in ngspice's control language) at a finer step and more
# bisection steps than it ran with: maximum step 5 ps for delay, power and bisection runs, 12
# bisection steps. It runs on the extracted wl_etl2_1 of this checkout (make export) at typ, in
# three sessions side by side (its --blocks: delay; cons mpw dcap; leak), merged by merge.tcl.
# About 75 minutes of CPU for the constraint session; not run by CI (the JSON is committed).
#   bash tests/cases/char_reference/make.sh [work folder]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work/old" "$work/run"
git -C "$root" archive f07de25 | tar -x -C "$work/old"
mkdir -p "$work/old/build/cells/wl_etl2_1"
cp "$root/build/cells/wl_etl2_1/wl_etl2_1.pex.spice" "$work/old/build/cells/wl_etl2_1/"
# the finer step and the count of bisection steps: the deck's two step variables, --steps 12
sed -i 's/^    variable step_delay 10p$/    variable step_delay 5p/; s/^    variable step_bisect 40p$/    variable step_bisect 5p/' \
  "$work/old/flow/lib/chardeck.tcl"
grep -q 'variable step_delay 5p' "$work/old/flow/lib/chardeck.tcl"
grep -q 'variable step_bisect 5p' "$work/old/flow/lib/chardeck.tcl"
cd "$work/old"
pids=()
for b in delay "cons mpw dcap" leak; do
  tag=${b%% *}
  tclsh flow/char.tcl --corners typ --steps 12 --out "$work/run/$tag" --blocks "$b" wl_etl2_1 \
    > "$work/run/$tag.out" 2>&1 &
  pids+=($!)
done
# each block alone reports the other blocks missing (exit 1): the merge checks what it takes
for p in "${pids[@]}"; do wait "$p" || true; done
tclsh "$here/merge.tcl" "$work/run/delay/typ.json" "$work/run/cons/typ.json" "$work/run/leak/typ.json" "$here/typ.json"
echo "wrote $here/typ.json (work folder $work)"
