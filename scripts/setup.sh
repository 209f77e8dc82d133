#!/usr/bin/env bash
# Installs the Debian packages that the build uses and checks for the machine's EDA tools
set -euo pipefail

packages="make tcl tcllib rsync patch"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    export DEBIAN_FRONTEND=noninteractive
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -qq
    $sudo apt-get install -y -qq $missing
fi

# Magic, Netgen, KLayout, ngspice, Icarus Verilog, OpenROAD and signoff come with the machine, not from a registry
for tool in magic netgen klayout ngspice iverilog vvp openroad sta signoff tclsh; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
magicrc="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
[ -f "$magicrc" ] || { echo "setup: no IHP SG13G2 kit at $magicrc" >&2; exit 1; }
echo 'package require tcltest' | tclsh >/dev/null || { echo "setup: tclsh has no tcltest" >&2; exit 1; }

# the block reads the kit's OpenROAD platform in place, and KLayout's Python merges its GDS
platform="${FLOW_HOME:-}/platforms/ihp-sg13g2"
[ -f "$platform/make_tracks.tcl" ] || { echo "setup: no ihp-sg13g2 platform at $platform (FLOW_HOME)" >&2; exit 1; }
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || { echo "setup: ${PYTHON_EXE:-python3} has no klayout module" >&2; exit 1; }
