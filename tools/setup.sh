#!/usr/bin/env bash
# Installs what the Makefile and CI need: make and patch from apt where they are missing, and the
# Python packages in a virtual environment, build/venv.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
venv=$root/build/venv
packages=(numpy scipy pytest matplotlib)

# system packages
missing=()
for tool in make patch; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    sudo=()
    [ "$(id -u)" -eq 0 ] || sudo=(sudo)
    "${sudo[@]}" apt-get update -q
    DEBIAN_FRONTEND=noninteractive "${sudo[@]}" apt-get install -y -q "${missing[@]}"
fi

# Python packages
# An interpreter without its venv module (Debian's python3 without python3-venv) gets the
# packages in the user's site instead, which python3 finds without help.
mkdir -p "$root/build"
if [ -x "$venv/bin/python3" ] || python3 -m venv "$venv" 2>/dev/null; then
    "$venv/bin/python3" -m pip install -q --disable-pip-version-check "${packages[@]}"
    "$venv/bin/python3" -c "import numpy, scipy, pytest, matplotlib"
else
    rm -rf "$venv"
    echo "setup: python3 has no venv module, so the packages go to the user's site" >&2
    python3 -m pip install -q --user --disable-pip-version-check "${packages[@]}"
    python3 -c "import numpy, scipy, pytest, matplotlib"
fi
touch "$root/build/setup.stamp"
