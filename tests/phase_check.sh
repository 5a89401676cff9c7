#!/usr/bin/env bash
# Tests of scripts/compare_phase.sh on written logs (tests/cases/phase_check/cases.txt).
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/tests/cases/phase_check
pass=0; fail=0

if [ ! -f "$dir/cases.txt" ]; then
    echo "FAIL phase_check: no $dir/cases.txt"
    exit 1
fi
while read -r a b want what; do
    case "$a" in ''|'#'*) continue ;; esac
    got=$(bash "$root/scripts/compare_phase.sh" "$dir/$a" "$dir/$b" 2>&1); rc=$?
    if [ "$rc" = "$want" ]; then
        pass=$((pass + 1)); echo "pass compare_phase $a $b ($what)"
    else
        fail=$((fail + 1)); echo "FAIL compare_phase $a $b ($what): exit $rc, wanted $want"
        echo "$got" | sed 's/^/    /'
    fi
done < "$dir/cases.txt"

# a usage error, one log named
bash "$root/scripts/compare_phase.sh" "$dir/phase_ok.txt" > /dev/null 2>&1; rc=$?
if [ $rc = 2 ]; then
    pass=$((pass + 1)); echo "pass compare_phase usage (one log named, exit 2)"
else
    fail=$((fail + 1)); echo "FAIL compare_phase usage (one log named): exit $rc, wanted 2"
fi

echo "$pass passed, $fail failed"
[ $fail -eq 0 ] && [ $pass -gt 1 ]
