#!/usr/bin/env bash
# Tool and package set-up for tessera-cml
set -euo pipefail

python=${PYTHON:-python3}
missing_apt=()

# Debian packages that the build and tests call
for pair in "make:make" "git:git" "patch:patch" "rsync:rsync" "ngspice:ngspice" "netgen:netgen-lvs" "klayout:klayout"; do
    tool=${pair%%:*}
    package=${pair#*:}
    if ! command -v "$tool" >/dev/null 2>&1; then
        missing_apt+=("$package")
    fi
done
if [ ${#missing_apt[@]} -gt 0 ]; then
    echo "setup: installing ${missing_apt[*]} from Debian"
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing_apt[@]}"
    else
        echo "setup: not root, cannot install ${missing_apt[*]}" >&2
        exit 1
    fi
fi

# Python packages that the project imports
for module in pytest klayout tomllib; do
    if ! "$python" -c "import ${module}" >/dev/null 2>&1; then
        case $module in
            tomllib) echo "setup: $python has no tomllib; Python 3.11 or newer is needed" >&2; exit 1 ;;
            *) echo "setup: installing $module from PyPI"
               # A Debian Python refuses plain pip installs; its own flag then allows them
               "$python" -m pip install --quiet --no-cache-dir --disable-pip-version-check "$module" ||
                   "$python" -m pip install --quiet --no-cache-dir --disable-pip-version-check \
                       --break-system-packages "$module" ;;
        esac
    fi
done

# Magic and the sign-off command come with the machine; Debian serves neither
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
echo "setup: tools and packages present"
