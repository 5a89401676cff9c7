#!/usr/bin/env bash
# The regeneration check on copies: the committed files pass, and each planted patch in
# tests/cases/generated/ (a size moved by one step, a generated schematic edited) must
# fail. Takes the regenerated folder.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
regenerated=${1:?usage: tests/generated.sh REGENERATED}
out=$root/build/tests/generated
files=$(bash "$root/scripts/check_generated.sh" files) && [ -n "$files" ] \
    || { echo "FAIL generated: no list of generated files from scripts/check_generated.sh"; exit 1; }
pass=0; fail=0

copy() {
    rm -rf "$1"; mkdir -p "$1/design" "$1/xschem"
    for f in $files; do cp "$root/$f" "$1/$f"; done
}

copy "$out/clean"
if bash "$root/scripts/check_generated.sh" compare "$regenerated" "$out/clean" > "$out/clean.out" 2>&1; then
    pass=$((pass + 1)); echo "pass generated clean (the committed files pass)"
else
    fail=$((fail + 1)); echo "FAIL generated clean: the committed files fail (see $out/clean.out)"
fi

for patch in "$root"/tests/cases/generated/*.patch; do
    name=$(basename "$patch" .patch)
    copy "$out/$name"
    if ! (cd "$out/$name" && patch -s -p1 < "$patch"); then
        fail=$((fail + 1)); echo "FAIL generated $name: the patch does not apply"
        continue
    fi
    if bash "$root/scripts/check_generated.sh" compare "$regenerated" "$out/$name" > "$out/$name.out" 2>&1; then
        fail=$((fail + 1)); echo "FAIL generated $name: the check passed a moved size"
    else
        pass=$((pass + 1)); echo "pass generated $name (the check fails)"
    fi
done
echo "$pass passed, $fail failed"
[ $fail -eq 0 ] && [ $pass -gt 1 ]
