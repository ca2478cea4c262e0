#!/usr/bin/env bash
# FastCap2 in its own virtual environment under build/, built from PyPI with the machine's python3.
set -euo pipefail
cd "$(dirname "$0")/.."

version=2.1
venv=build/venv-fastcap
python=/usr/bin/python3

# fastcap2 2.1 has no wheel for Debian's Python 3.13, so pip builds the sdist (g++, python3-dev, about 40 s).
if [ -x "$venv/bin/python" ] && [ "$("$venv/bin/python" -c 'from importlib.metadata import version; print(version("FastCap2"))' 2>/dev/null)" = "$version" ]; then
    echo "fastcap2 $version already in $venv"
    exit 0
fi

rm -rf "$venv"
"$python" -m venv "$venv"
"$venv/bin/python" -m pip install --quiet --no-cache-dir --disable-pip-version-check "fastcap2==$version"
"$venv/bin/python" scripts/fastcap_crossing.py --probe
