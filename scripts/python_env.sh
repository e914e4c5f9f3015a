#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# python_env.sh    Python packages for the scripts and tests
# ------------------------------------------------------------------------------
# Arguments are MODULE or MODULE:PACKAGE (default: numpy pytest). A python3
# that refuses installs, as a system Python does, gets a virtual environment
# in .venv that also sees the system's packages; the Makefile and .ci/run put
# .venv/bin first on PATH when it exists.

set -euo pipefail
cd "$(dirname "$0")/.."

if [ -x .venv/bin/python3 ]; then
    export PATH="$PWD/.venv/bin:$PATH"
fi

[ $# -gt 0 ] || set -- numpy pytest
missing=()
for item in "$@"; do
    module=${item%%:*}
    package=${item#*:}
    python3 -c "import $module" 2>/dev/null || missing+=("$package")
done
[ ${#missing[@]} -eq 0 ] && exit 0

echo "python_env: installing ${missing[*]}"
if python3 -m pip install -q "${missing[@]}" 2>/dev/null; then
    exit 0
fi

# The plain install was refused
if [ ! -x .venv/bin/python3 ]; then
    if ! python3 -m venv --system-site-packages .venv 2>/dev/null; then
        rm -rf .venv
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv python3-pip
        python3 -m venv --system-site-packages .venv
    fi
    echo "python_env: made .venv, which must come first on PATH"
fi
.venv/bin/python3 -m pip install -q "${missing[@]}"
