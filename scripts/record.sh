#!/usr/bin/env bash
# runs a command and keeps what it printed as doc/records/NAME.txt, with the command and date
set -uo pipefail
name=$1
shift
out=doc/records/$name.txt
{
    echo "Recorded by 'make $name' on $(date -u +%Y-%m-%d), schematic netlists unless a line says otherwise."
    echo "Command: $*"
    echo
} > "$out"
"$@" 2>&1 | tee -a "$out"
status=${PIPESTATUS[0]}
echo "exit status $status" >> "$out"
exit "$status"
