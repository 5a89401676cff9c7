#!/usr/bin/env bash
# Compares phase (a DFT over cycle 1) with phase_cross (crossing times) at one point,
# from the ngspice logs (run.log) of one run of each at the same corner. Code 5's error is
# the 6th phase_err_deg that phase prints.
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: compare_phase.sh PHASE_LOG CROSS_LOG" >&2; exit 2; }
for f in "$1" "$2"; do [ -s "$f" ] || { echo "compare_phase: no log '$f'" >&2; exit 1; }; done
awk -v A="$1" -v B="$2" '
# "name = value" lines, keeping the 6th phase_err_deg and the last of each other name
function load(file, arr,    line, f, count) {
    count = 0
    while ((getline line < file) > 0) {
        if (split(line, f, " ") != 3 || f[2] != "=") continue
        if (f[1] == "phase_err_deg" && ++count != 6) continue
        arr[f[1]] = f[3]
    }
    close(file)
    return count
}
function num(s) { return s ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
function wrap(d) { d -= 360 * int(d / 360); if (d > 180) d -= 360; if (d <= -180) d += 360; return d }
BEGIN {
    codes = load(A, d); load(B, c)
    bad = 0
    if (codes < 6) { printf "FAIL phase prints %d phase_err_deg lines, code 5 is the 6th\n", codes; bad = 1 }

    # Tolerances in degrees. The DFT reads within 0.1 deg of the long form, and codes 5
    # and 0 share the edges of OUT, whose shape cancels in the error. So 0.5 deg, an eighth
    # of the phase row, is ample. Latency keeps the shape of the edges. Each edge of OUT has
    # a longer tail after its VHV/2 crossing than before it, so the fundamental lags the
    # middle of the crossings, by about 1 deg at tt on the schematic (doc/runs.md, the
    # check-phase of the CI runs). 2 deg still catches a swapped sense (24 deg apart at
    # tt) or a doubled latency (12 deg).
    m = split("phase_err_deg 0.5|latency_deg 2", rows, "|")
    for (i = 1; i <= m; i++) {
        split(rows[i], r, " ")
        x = d[r[1]]; y = c["cross_" r[1]]
        if (!num(x) || !num(y)) { printf "FAIL %s: phase \"%s\", cross \"%s\" (missing or garbled)\n", r[1], x, y; bad = 1; continue }
        diff = wrap(x - y); if (diff < 0) diff = -diff
        ok = (diff <= r[2])
        printf "%s %s: phase %g, cross %g, |diff| %g, allowed %g\n", ok ? "pass" : "FAIL", r[1], x, y, diff, r[2]
        if (!ok) bad = 1
    }
    exit bad
}' || exit 1
