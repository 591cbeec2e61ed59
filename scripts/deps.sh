#!/usr/bin/env bash
# installs what the benches and tests use where a fresh machine lacks it
set -euo pipefail
missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v make >/dev/null || missing+=(make)
command -v ngspice >/dev/null || missing+=(ngspice)
command -v rsync >/dev/null || missing+=(rsync)
command -v magic >/dev/null || missing+=(magic)
command -v netgen >/dev/null || missing+=(netgen-lvs)
command -v klayout >/dev/null || missing+=(klayout)
command -v iverilog >/dev/null || missing+=(iverilog)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
if ! echo 'package require tcltest; exit 0' | tclsh >/dev/null 2>&1; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME names no OpenROAD flow: the decimator's flow cannot run on this machine" >&2
    exit 1
fi
if ! command -v signoff >/dev/null; then
    echo "signoff is not installed: the sign-off cannot run on this machine" >&2
    exit 1
fi
