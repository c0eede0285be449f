#!/usr/bin/env bash
# slot.sh CMD ARGS...: runs CMD holding one slot of the pool in $WL_POOL, a folder of lock files
# 1..N (tests/run.tcl makes N = nproc), so that a whole test run never has more busy tool processes
# than cores. The slot is an flock on fd 9, which CMD and its children inherit: it is released when
# the last of them ends, however they end. CMD sees WL_SLOT=<i>; the exit code is CMD's (exec).
# WL_OWN (set by wl::parallel): a lock file that stands for the slot WL_SLOT its caller holds while
# it only waits; it is tried first, so one of the caller's jobs at a time runs on that slot. Without
# it a caller whose jobs all wait here would keep its slot idle, and callers holding every slot
# would wait on each other for ever.
# Without WL_POOL, CMD runs directly; a pool folder that is gone is an error (exit 125), never a
# wait without end or a run outside the pool.
[ $# -gt 0 ] || { echo "usage: slot.sh CMD ARGS..." >&2; exit 125; }
[ -n "${WL_POOL:-}" ] || exec "$@"
files=(); names=()
if [ -n "${WL_OWN:-}" ] && [ -n "${WL_SLOT:-}" ]; then files+=("$WL_OWN"); names+=("$WL_SLOT"); fi
n=0
while [ -e "$WL_POOL/$((n + 1))" ]; do n=$((n + 1)); files+=("$WL_POOL/$n"); names+=("$n"); done
unset WL_OWN
# take K [FLOCK-OPTIONS]: on success this shell holds lock K (of files) on fd 9 and runs CMD there
take() {
  { exec 9>>"${files[$1]}"; } 2>/dev/null && flock "${@:2}" 9 && { export WL_SLOT=${names[$1]}; exec "${cmd[@]}"; }
}
cmd=("$@")
pass=$$
while :; do
  if [ ! -d "$WL_POOL" ] || [ "$n" -eq 0 ]; then
    echo "slot.sh: no slot pool in $WL_POOL (a folder of lock files 1..N, made by tests/run.tcl)" >&2
    exit 125
  fi
  for ((k = 0; k < ${#files[@]}; k++)); do take "$k" -n; done
  # all busy: block on one lock (a different one each round, so waiters spread) for at most a
  # second, which wakes at once when it frees, then try them all again
  take $((pass % ${#files[@]})) -w 1
  pass=$((pass + 1))
done
