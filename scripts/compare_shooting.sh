#!/usr/bin/env bash
# Compares driver_drive (settled by shooting) with driver_plain (a plain 40-cycle transient)
# at one point: the ngspice logs (run.log) of one run of each, at the same corner, whose
# figures are 'name = number' lines (driver_plain's carry the prefix plain_).
# Each pair must agree within its tolerance; a missing file or figure, or a garbled number,
# fails.
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: compare_shooting.sh DRIVE_LOG PLAIN_LOG" >&2; exit 2; }
for f in "$1" "$2"; do [ -s "$f" ] || { echo "compare_shooting: no log '$f'" >&2; exit 1; }; done
awk -v A="$1" -v B="$2" '
# the last "name = value" line of each name; the value is kept as written
function load(file, arr,    line, f) {
    while ((getline line < file) > 0) {
        if (split(line, f, " ") == 3 && f[2] == "=") arr[f[1]] = f[3]
    }
    close(file)
}
function num(s) { return s ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
BEGIN {
    load(A, d); load(B, p)
    # name, tolerance, kind: r = relative to the plain figure, a = absolute
    m = split("rise_ns 0.03 r|fall_ns 0.03 r|swing_vpp 0.005 r|duty_pct 0.3 a|ihv_avg_ua 0.02 r|vsg_on_peak_v 0.02 r|pg_pp_v 0.02 r", rows, "|")
    bad = 0
    for (i = 1; i <= m; i++) {
        split(rows[i], r, " ")
        x = d[r[1]]; y = p["plain_" r[1]]
        if (!num(x) || !num(y)) { printf "FAIL %s: shooting \"%s\", plain \"%s\" (missing or garbled)\n", r[1], x, y; bad = 1; continue }
        diff = x - y; if (diff < 0) diff = -diff
        lim = (r[3] == "r") ? r[2] * ((y < 0) ? -y : y) : r[2]
        ok = (diff <= lim)
        printf "%s %s: shooting %g, plain %g, |diff| %g, allowed %g\n", ok ? "pass" : "FAIL", r[1], x, y, diff, lim
        if (!ok) bad = 1
    }
    exit bad
}'
