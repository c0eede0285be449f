#!/usr/bin/env bash
# Installs klayout-pex (the second extractor of flow/xext.tcl) into its own venv, idempotent:
#   bash flow/kpex_install.sh        -> venv in build/venv-kpex (or $WL_KPEX_VENV), prints its kpex
# klayout-pex needs Python >= 3.12 (the machine's python3 is older): taken from pyenv or from
# python3.12 on PATH. Exit 0 with `kpex ok: <path> <version>`, exit 1 with one line saying why not.
set -uo pipefail
KPEX_VERSION=0.6.12   # the version flow/xext.tcl's kpex command line was checked with (as KIT-NOTES)
root="$(cd "$(dirname "$0")/.." && pwd)"
venv="${WL_KPEX_VENV:-$root/build/venv-kpex}"
fail() { echo "kpex install: $*"; exit 1; }

have() { [ -x "$venv/bin/kpex" ] && [ "$("$venv/bin/python" -c 'import importlib.metadata as m; print(m.version("klayout-pex"))' 2>/dev/null)" = "$KPEX_VERSION" ]; }
if ! have; then
  py=""
  # CI runs with an empty HOME: look in root's pyenv as well
  for d in "${PYENV_ROOT:-${HOME:-/root}/.pyenv}"/versions/3.12* /root/.pyenv/versions/3.12*; do
    [ -x "$d/bin/python3" ] && { py="$d/bin/python3"; break; }
  done
  [ -z "$py" ] && command -v python3.12 >/dev/null 2>&1 && py="$(command -v python3.12)"
  # a pyenv shim on PATH without the version behind it fails here, not later in pip
  [ -n "$py" ] && "$py" -c 'import sys, venv; assert sys.version_info[:2] == (3, 12)' 2>/dev/null \
    || fail "no Python 3.12 (looked in pyenv versions and for python3.12 on PATH)"
  if [ ! -x "$venv/bin/python" ]; then
    "$py" -m venv "$venv" >/dev/null 2>&1 || fail "could not create the venv $venv with $py"
  fi
  log="$venv/install.log"
  "$venv/bin/python" -m pip install -q "klayout-pex==$KPEX_VERSION" >"$log" 2>&1 \
    || fail "pip install klayout-pex==$KPEX_VERSION failed: $(tail -n 1 "$log")"
  have || fail "klayout-pex $KPEX_VERSION not importable in $venv after pip (see $log)"
fi
echo "kpex ok: $venv/bin/kpex $KPEX_VERSION"
