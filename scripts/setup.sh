#!/usr/bin/env bash
# Tool and package set-up
set -euo pipefail

base=${BASE_PYTHON:-python3}
venv=${VENV:-build/venv}
missing_apt=()

# Find the Debian packages that the build and tests call
for pair in "make:make" "git:git" "patch:patch" "rsync:rsync" "ngspice:ngspice" "netgen:netgen-lvs" "klayout:klayout"; do
    tool=${pair%%:*}
    package=${pair#*:}
    if ! command -v "$tool" >/dev/null 2>&1; then
        missing_apt+=("$package")
    fi
done
if ! command -v "$base" >/dev/null 2>&1; then
    missing_apt+=(python3)
    base=python3
fi
if [ ${#missing_apt[@]} -gt 0 ]; then
    echo "setup: installing ${missing_apt[*]} from Debian"
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: not root, cannot install ${missing_apt[*]}" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing_apt[@]}"
fi
if ! "$base" -c 'import sys; sys.exit(sys.version_info < (3, 11))'; then
    echo "setup: $base is older than Python 3.11" >&2
    exit 1
fi

# Make the project environment, which still sees the system's klayout module
if [ ! -x "$venv/bin/python" ]; then
    if ! "$base" -c 'import ensurepip, venv' >/dev/null 2>&1; then
        echo "setup: installing python3-venv from Debian"
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv
    fi
    echo "setup: making the project environment $venv from $base"
    "$base" -m venv --system-site-packages "$venv"
fi
python="$venv/bin/python"

# Install the imported packages that the environment lacks
missing_pip=()
for module in pytest klayout numpy scipy; do
    if ! "$python" -c "import ${module}" >/dev/null 2>&1; then
        missing_pip+=("$module")
    fi
done
if [ ${#missing_pip[@]} -gt 0 ]; then
    echo "setup: installing ${missing_pip[*]} from PyPI into $venv"
    "$python" -m pip install --quiet --no-cache-dir --disable-pip-version-check "${missing_pip[@]}"
fi

# Check the tools that no registry here serves
for tool in magic signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is missing and no package registry here serves it" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT must point at a folder holding ihp-sg13g2" >&2
    exit 1
fi
echo "setup: tools and packages present, Python is $python"
