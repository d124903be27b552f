#!/bin/sh
# setup/pex.sh -- create the klayout-pex venv for spiral RC validation, idempotently.
#   VENV (default /work/main/build/venv-pex, i.e. <repo>/build/venv-pex)
# Uses the Python 3.12 this machine kind ships under pyenv
# (shared/notes/toolchain.md); override with PEX_PYTHON.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
venv=${VENV:-$root/build/venv-pex}
py=${PEX_PYTHON:-/root/.pyenv/versions/3.12.1/bin/python}
PEX_VERSION=0.6.12
if [ -x "$venv/bin/kpex" ] && "$venv/bin/kpex" --help >/dev/null 2>&1 \
   && [ "$("$venv/bin/pip" show klayout-pex 2>/dev/null | sed -n 's/^Version: //p')" = "$PEX_VERSION" ]; then
    echo "pex.sh: $venv/bin/kpex present"
    exit 0
fi
if [ ! -x "$py" ]; then
    py=$(command -v python3.12 || true)
    [ -n "$py" ] || { echo "pex.sh: no Python 3.12 (set PEX_PYTHON)" >&2; exit 1; }
fi
mkdir -p "$(dirname "$venv")"
[ -x "$venv/bin/python" ] || "$py" -m venv "$venv"
"$venv/bin/pip" install --quiet --upgrade pip
"$venv/bin/pip" install --quiet "klayout-pex==$PEX_VERSION"  # pinned: newer releases are renamed kpex and need Python >= 3.12 of their own (shared toolchain notes)
"$venv/bin/kpex" --help >/dev/null
echo "pex.sh: installed klayout-pex in $venv"
