#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh: system tools, process kit check and Python environment
# ----------------------------------------------------------------------------
# usage: setup.sh [system|python]   (default: both)
set -euo pipefail
cd "$(dirname "$0")/.."
stage="${1:-all}"

# ----------------------------------------------------------------------------
# System packages, sign-off tool and kit
# ----------------------------------------------------------------------------

system() {
    local missing=()
    command -v ngspice >/dev/null 2>&1 || missing+=(ngspice)
    command -v magic   >/dev/null 2>&1 || missing+=(magic)
    python3 -c "import venv, ensurepip" >/dev/null 2>&1 || missing+=(python3-venv)
    if [ ${#missing[@]} -gt 0 ]; then
        echo "setup: installing ${missing[*]} with apt-get"
        local sudo=""
        [ "$(id -u)" -eq 0 ] || sudo="sudo"
        $sudo apt-get update -qq || { echo "setup: apt-get update failed" >&2; exit 1; }
        $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" ||
            { echo "setup: apt-get install ${missing[*]} failed" >&2; exit 1; }
    fi
    for tool in ngspice magic; do
        command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is still missing after apt-get" >&2; exit 1; }
    done

    # no package manager provides these two
    command -v signoff >/dev/null 2>&1 || { echo "setup: the signoff command is not on PATH" >&2; exit 1; }
    if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
        echo "setup: PDK_ROOT must name the folder that holds sky130A" >&2
        exit 1
    fi
}

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

python_environment() {
    [ -x .venv/bin/python ] || python3 -m venv .venv
    .venv/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test,cluster]"
}

case "$stage" in
    system) system ;;
    python) python_environment ;;
    all)    system; python_environment ;;
    *)      echo "setup: unknown stage '$stage' (system, python)" >&2; exit 2 ;;
esac
