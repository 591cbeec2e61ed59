#!/usr/bin/env bash
# runs a signoff sim command into build/records/NAME and keeps what it printed, with the lines that its
# benches wrote to their logs, as doc/records/NAME.txt
set -uo pipefail
name=$1
shift
out=doc/records/$name.txt
runs=build/records/$name
{
    echo "Recorded by 'make $name' on $(date -u +%Y-%m-%d); signoff's 'Schematic of' line names the cells that ran from their schematics, and the drawn cells not named there ran extracted."
    echo "Command: $* --out $runs"
    echo
} > "$out"
"$@" --out "$runs" 2>&1 | tee -a "$out"
status=${PIPESTATUS[0]}
echo "exit status $status" >> "$out"
for log in $(find "$runs" \( -name post.log -o -name command.log \) | sort); do
    printf '\n%s\n' "${log#$runs/spec/}" >> "$out"
    grep -v '^\s*$' "$log" >> "$out"
done
exit "$status"
