#!/usr/bin/env bash
# Tests of the runners tests/run.sh and tests/tcl/all.tcl on copies with stand-in cases. Both
# run their cases several at a time. The report must come in name order whatever finishes
# first, a case whose run cannot report must fail, and a garbled JOBS must stop the runner.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/runners
rm -rf "$out"; mkdir -p "$out"
pass=0; fail=0

# same A B: A is B, and not empty
same() { [ -n "$1" ] && [ "$1" = "$2" ]; }

# check NAME COMMAND...: one case's verdict
check() {
    local name=$1; shift
    if "$@"; then
        pass=$((pass + 1)); echo "pass runners $name"
    else
        fail=$((fail + 1)); echo "FAIL runners $name (see $out)"
    fi
}

# ---- tests/run.sh ----

# A copy whose cases are four stand-ins on one bench. The ngspice stand-in waits for the
# case's 'wait' value, prints its 'fig' and exits with its 'exit'. With 'lost' it takes the
# place of the run's status file, so the runner gets no exit status.
bench=$out/bench
mkdir -p "$bench/tests/cases" "$bench/benches" "$bench/bin"
cp "$root/tests/run.sh" "$root/tests/misses.md" "$bench/tests/"
cp -r "$root/tests/cases/judge" "$root/tests/cases/shooting" "$root/tests/cases/layout_stops.patch" \
    "$root/tests/cases/first_cut_sizes.tcl" "$bench/tests/cases/"
cp -r "$root/scripts" "$root/layout" "$root/design" "$root/lissomdrive" "$bench/"
printf 'stand-in bench\n.end\n' > "$bench/benches/stand.sp"
case_file() { printf '* bench: stand\n* %s\n%s\n' "$2" "$3" > "$bench/tests/cases/$1.sp"; }
case_file a_slow "wait 0.3 fig 1 exit 0" "* expect: fig 1 0"
case_file b_fast "wait 0 fig 2 exit 0" "* expect: fig 2 0"
case_file c_fails "wait 0 fig 3 exit 1" "* expect: fail"
case_file d_lost "wait 0 fig 4 exit 0 lost" "* expect: fig 4 0"
cat > "$bench/bin/ngspice" <<'EOF'
#!/bin/sh
words=$(sed -n 's/^\.include //p' deck.sp | xargs sed -n 's/^\* wait //p')
set -- $words
sleep "$1"
echo "fig = $3"
[ "${6:-}" = lost ] && mkdir status
exit "$5"
EOF
chmod +x "$bench/bin/ngspice"

for jobs in 1 4; do
    PATH="$bench/bin:$PATH" bash "$bench/tests/run.sh" $jobs > "$out/run_$jobs.out" 2>&1
    echo $? > "$out/run_$jobs.status"
done
cases() { grep -E '^(pass|FAIL|miss) [a-d]_' "$1"; }
check "run.sh reports in name order, JOBS 4 as JOBS 1" \
    same "$(cases "$out/run_4.out")" "$(cases "$out/run_1.out")"
check "run.sh judges each case by its own run" \
    same "$(cases "$out/run_4.out" | cut -d' ' -f1-2 | tr -d :)" "$(printf 'pass a_slow\npass b_fast\npass c_fails\nFAIL d_lost')"
check "run.sh fails a run without an exit status" \
    grep -q '^FAIL d_lost: no exit status of ngspice' "$out/run_4.out"
check "run.sh's counts and exit, JOBS 4 as JOBS 1" \
    same "$(tail -n 2 "$out/run_4.out") $(cat "$out/run_4.status")" "$(tail -n 2 "$out/run_1.out") 1"
check "run.sh's one failure" grep -q ', 1 failed$' "$out/run_1.out"
for jobs in 0 2x; do
    bash "$bench/tests/run.sh" $jobs > "$out/run_$jobs.out" 2>&1
    status=$?
    check "run.sh stops on JOBS '$jobs'" \
        same "$status $(cat "$out/run_$jobs.out")" "1 FAIL run.sh: JOBS '$jobs' is not a whole number from 1"
done

# ---- tests/tcl/all.tcl ----

# A copy with four stand-in files: one slow, one quick, one that stops before its summary
# and one with a failed test.
suite=$out/suite
mkdir -p "$suite/tests/tcl"
cp "$root/tests/tcl/all.tcl" "$suite/tests/tcl/"
cp "$root/tests/misses.md" "$suite/tests/"
test_file() {
    printf 'package require tcltest 2\nnamespace import ::tcltest::*\nafter %s\n%s\ncleanupTests\n' \
        "$2" "$3" > "$suite/tests/tcl/$1.test"
}
test_file a_slow 300 'test slow {} -body {expr 1} -result 1'
test_file b_fast 0 'test fast {} -body {expr 2} -result 2'
test_file c_stops 0 'error "stopped before the summary"'
test_file d_failed 0 'test failed {} -body {expr 3} -result 4'

for jobs in 1 4; do
    tclsh "$suite/tests/tcl/all.tcl" $jobs > "$out/all_$jobs.out" 2>&1
    echo $? > "$out/all_$jobs.status"
done
verdicts() { grep -E '^(FAIL |tcltests:|[a-d]_[a-z]+\.test:)' "$1"; }
check "all.tcl reports in name order, JOBS 4 as JOBS 1" \
    same "$(verdicts "$out/all_4.out")" "$(verdicts "$out/all_1.out")"
check "all.tcl's report of the four files" \
    same "$(verdicts "$out/all_4.out")" "$(printf '%s\n' 'a_slow.test: 1 of 1 passed' \
        'b_fast.test: 1 of 1 passed' 'FAIL c_stops.test: no summary (the file stopped)' \
        'FAIL d_failed.test failed' 'd_failed.test: 0 of 1 passed' \
        'tcltests: 2 passed, 2 failed, 0 known misses')"
check "all.tcl fails, JOBS 4 as JOBS 1" \
    same "$(cat "$out/all_4.status") $(cat "$out/all_1.status")" "1 1"
for jobs in 0 2x; do
    tclsh "$suite/tests/tcl/all.tcl" $jobs > "$out/all_$jobs.out" 2>&1
    status=$?
    check "all.tcl stops on JOBS '$jobs'" \
        same "$status $(cat "$out/all_$jobs.out")" "1 FAIL all.tcl: JOBS '$jobs' is not a whole number from 1"
done

echo "$pass passed, $fail failed"
[ $fail -eq 0 ] && [ $pass -gt 0 ]
