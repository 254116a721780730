#!/usr/bin/env bash
# cotter-guard set-up
set -euo pipefail

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

fail() {
    echo "install: $*" >&2
    exit 1
}

# find what no package provides
echo "install: checking the tools that no package provides"
missing_tools=()
declare -A purpose=(
    [signoff]="the sign-off" [openvaf]="the receiver model" [openroad]="the logic flow" [yosys]="the logic flow"
    [magic]="extraction and LVS" [netgen]="LVS" [klayout]="DRC and make plots"
)
for command in signoff openvaf openroad yosys magic netgen klayout; do
    command -v "$command" > /dev/null || missing_tools+=("$command, which ${purpose[$command]} needs")
done
test -f "$FLOW_HOME/Makefile" || missing_tools+=("OpenROAD-flow-scripts: no Makefile in FLOW_HOME ($FLOW_HOME)")
test -d "$PDK_ROOT/ihp-sg13g2" || missing_tools+=("the IHP SG13G2 PDK: no ihp-sg13g2 in PDK_ROOT ($PDK_ROOT)")
if [ ${#missing_tools[@]} -gt 0 ]; then
    for tool in "${missing_tools[@]}"; do
        echo "install: missing $tool" >&2
    done
    fail "no package provides these, so install them by hand and run this script again"
fi

# install the missing Debian packages
declare -A packages=(
    [make]=make [python3]=python3 [g++]=g++ [perl]=perl [patch]=patch
    [ngspice]=ngspice [verilator]=verilator [iverilog]=iverilog
)
missing_packages=()
for command in make python3 g++ perl patch ngspice verilator iverilog; do
    command -v "$command" > /dev/null || missing_packages+=("${packages[$command]}")
done
if [ ${#missing_packages[@]} -gt 0 ]; then
    echo "install: installing ${missing_packages[*]} from Debian's packages"
    command -v apt-get > /dev/null || fail "no apt-get on this machine, so install ${missing_packages[*]} by hand"
    sudo=()
    if [ "$(id -u)" != 0 ]; then
        command -v sudo > /dev/null || fail "apt-get needs root, and there is no sudo: install ${missing_packages[*]} as root"
        sudo=(sudo)
    fi
    export DEBIAN_FRONTEND=noninteractive
    "${sudo[@]}" apt-get update -q || fail "apt-get update failed"
    "${sudo[@]}" apt-get install -y -q "${missing_packages[@]}" \
        || fail "apt-get could not install ${missing_packages[*]}"
fi

# install the Python packages
export PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore
python_missing=()
for module in gdstk matplotlib; do
    python3 -c "import $module" 2> /dev/null || python_missing+=("$module")
done
if [ ${#python_missing[@]} -gt 0 ]; then
    echo "install: installing ${python_missing[*]} for $(command -v python3) from the Python package registry"
    python3 -m pip --version > /dev/null 2>&1 || fail "python3 has no pip (Debian's package python3-pip gives it to /usr/bin/python3)"

    # Debian's own Python refuses pip without --break-system-packages, so the option is passed there.
    pip_options=()
    if python3 -c 'import sys, sysconfig, pathlib; sys.exit(not (pathlib.Path(sysconfig.get_path("stdlib")) / "EXTERNALLY-MANAGED").exists())'; then
        echo "install: $(command -v python3) is Debian's own, so pip runs with --break-system-packages"
        pip_options=(--break-system-packages)
    fi
    python3 -m pip install -q "${pip_options[@]}" "${python_missing[@]}" \
        || fail "pip could not install ${python_missing[*]}"
    for module in "${python_missing[@]}"; do
        python3 -c "import $module" 2> /dev/null || fail "$module was installed but python3 cannot import it"
    done
fi

echo "install: every tool is in place"
