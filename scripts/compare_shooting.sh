#!/usr/bin/env bash
# Compares driver_drive (settled by shooting) with driver_plain (a plain 40-cycle transient)
# at one point: the output of `signoff sim ... driver_drive` and `... driver_plain` for the
# same corner, one 'BENCH CORNER ...: name=value, ...' line each (the first such line).
# Each pair must agree within its tolerance; a missing file, line or figure fails.
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: compare_shooting.sh DRIVE_OUT PLAIN_OUT" >&2; exit 2; }
for f in "$1" "$2"; do [ -s "$f" ] || { echo "compare_shooting: no output in '$f'" >&2; exit 1; }; done
awk -v A="$1" -v B="$2" '
function load(file, bench, arr,    line, n, i, kv, parts, found) {
    found = 0
    while ((getline line < file) > 0) {
        if (line !~ "^" bench " " || line !~ /: /) continue
        sub(/^[^:]*: /, "", line)
        n = split(line, parts, /, /)
        for (i = 1; i <= n; i++) {
            if (split(parts[i], kv, "=") != 2) continue
            arr[kv[1]] = kv[2]
        }
        found = 1
        break
    }
    close(file)
    return found
}
function num(s) { return s ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }
BEGIN {
    if (!load(A, "driver_drive", d)) { print "compare_shooting: no driver_drive line in " A; exit 1 }
    if (!load(B, "driver_plain", p)) { print "compare_shooting: no driver_plain line in " B; exit 1 }
    # name, tolerance, kind: r = relative, a = absolute
    m = split("rise_ns 0.03 r|fall_ns 0.03 r|swing_vpp 0.005 r|duty_pct 0.3 a|ihv_avg_ua 0.02 r|vsg_on_peak_v 0.02 r|pg_pp_v 0.02 r", rows, "|")
    bad = 0
    for (i = 1; i <= m; i++) {
        split(rows[i], r, " ")
        x = d[r[1]]; y = p["plain_" r[1]]
        if (!num(x) || !num(y)) { printf "FAIL %s: shooting %s, plain %s (missing or garbled)\n", r[1], x, y; bad = 1; continue }
        diff = x - y; if (diff < 0) diff = -diff
        lim = (r[3] == "r") ? r[2] * ((y < 0) ? -y : y) : r[2]
        ok = (diff <= lim)
        printf "%s %s: shooting %g, plain %g, |diff| %g, allowed %g\n", ok ? "pass" : "FAIL", r[1], x, y, diff, lim
        if (!ok) bad = 1
    }
    exit bad
}'
