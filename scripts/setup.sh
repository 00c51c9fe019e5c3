#!/usr/bin/env bash
# setup.sh: installs what the project uses on a fresh machine of its kind.
# Debian packages by name (as root); the machine's EDA tools (ngspice 45 with
# vlnggen, xschem, Magic and netgen for the drawn core, Icarus, Verilator,
# signoff, the sky130A kit with its Magic set-up) come with
# the image and are checked, not fetched: a missing one stops here.
set -euo pipefail
need_apt=()
for pkg in tcl tcllib g++ make patch rsync; do
    dpkg -s "$pkg" >/dev/null 2>&1 || need_apt+=("$pkg")
done
if [ ${#need_apt[@]} -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing Debian packages ${need_apt[*]}; run as root" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
for tool in ngspice xschem magic netgen iverilog vvp verilator signoff tclsh; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "setup: PDK_ROOT is not set (the folder that holds sky130A)" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A/libs.tech/combined" ] || { echo "setup: no sky130A kit under $PDK_ROOT" >&2; exit 1; }
[ -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ] || { echo "setup: the kit has no Magic set-up" >&2; exit 1; }
# vlnggen sits in the share folder of the ngspice found on PATH
vlnggen="$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/vlnggen"
[ -f "$vlnggen" ] || { echo "setup: ngspice has no vlnggen script" >&2; exit 1; }
echo 'package require tcltest; package require struct::list' | tclsh >/dev/null \
    || { echo "setup: tcltest or tcllib missing" >&2; exit 1; }
# xschem needs ~/.xschem, or some runs write no netlist.
[ -n "${HOME:-}" ] || { echo "setup: HOME is not set" >&2; exit 1; }
mkdir -p "$HOME/.xschem"
echo "setup: done"
