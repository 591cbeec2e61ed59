#!/usr/bin/env bash
# applies a deliberate test bug to a copy of the project and runs one bench there; the record keeps the result
set -uo pipefail
patch_file=$1
name=$2
shift 2
copy=build/faults/$name
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy"
(cd "$copy" && patch -p1 < "$OLDPWD/$patch_file" && make layout) || exit 1
out=doc/records/$name.txt
{
    echo "Recorded by 'make $name' on $(date -u +%Y-%m-%d): $patch_file applied to a copy of the project."
    echo "Command in the copy: signoff sim signoff/jersigma.toml $*"
    echo
} > "$out"
(cd "$copy" && signoff sim signoff/jersigma.toml "$@") 2>&1 | tee -a "$out"
echo "exit status ${PIPESTATUS[0]}" >> "$out"
