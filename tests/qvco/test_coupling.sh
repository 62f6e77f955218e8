#!/usr/bin/env bash
set -euo pipefail

awkfile=benches/qvco_coupling.awk
out=$1
mkdir -p "$out"
cd "$out"
root=$OLDPWD

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

value() {
    awk -v k="$1" '$1 == k { print $3 }'
}

near() {
    awk -v g="$1" -v e="$2" -v tol="$3" 'BEGIN { exit !(g != "" && g - e <= tol && e - g <= tol) }'
}

# Three windows of a run that settles to FINAL from FINAL + STEP, shrinking by R a window.
windows() {
    awk -v n="$1" -v f="$2" -v s="$3" -v r="$4" 'BEGIN { printf "%s %.6f %.6f %.6f\n", n, f + s, f + s * r, f + s * r * r }'
}

# CASES
# 1 fF between the tanks; I loaded settles to -3, Q loaded to +5, matched to +1 (already
# settled): 4 degrees a fF, read from windows that are still 4 to 8 degrees off.
{
    windows matched 1 0.01 0.5
    windows on_i -3 8 0.6
    windows on_q 5 -4 0.5
} > case.txt
res=$(awk -v cdiff_ff=1 -v tol=0.05 -f "$root/$awkfile" case.txt)
near "$(echo "$res" | value deg_per_ff)" 4 0.001 || fail "deg_per_ff: $res"
near "$(echo "$res" | value quad_error_deg)" 1 0.02 || fail "matched: $res"
near "$(echo "$res" | value quad_on_i_deg)" -3 0.001 || fail "on_i: $res"

# The same runs in another order, and at 2 fF, give half the figure.
tac case.txt > reversed.txt
res=$(awk -v cdiff_ff=2 -v tol=0.05 -f "$root/$awkfile" reversed.txt)
near "$(echo "$res" | value deg_per_ff)" 2 0.001 || fail "reversed at 2 fF: $res"

# I and Q swapped give the sign of a coupling that pulls the wrong way.
sed 's/^on_i /x /; s/^on_q /on_i /; s/^x /on_q /' case.txt > swapped.txt
res=$(awk -v cdiff_ff=1 -v tol=0.05 -f "$root/$awkfile" swapped.txt)
near "$(echo "$res" | value deg_per_ff)" -4 0.001 || fail "swapped: $res"

# The matched run alone, for the mismatch bench: a run settling to -2.5 from +1.5.
windows matched -2.5 4 0.55 > alone.txt
res=$(awk -v matched_only=1 -v tol=0.05 -f "$root/$awkfile" alone.txt)
near "$(echo "$res" | value quad_error_deg)" -2.5 0.001 || fail "matched alone: $res"
if awk -v matched_only=1 -v tol=0.05 -f "$root/$awkfile" case.txt 2>/dev/null; then
    fail "matched_only with three runs passed"
fi

# MISSES
# A run that drifts on (no lock), turns back, or rings fails, and so do missing, garbled,
# doubled and incomplete inputs.
fails() {
    if awk -v cdiff_ff="${2:-1}" -v tol=0.05 -f "$root/$awkfile" "$1" 2>/dev/null; then
        fail "$3 passed"
    fi
}
{ windows matched 1 0 0.5; windows on_i -3 8 0.95; windows on_q 5 -4 0.5; } > drift.txt
fails drift.txt 1 "drifting run"
{ windows matched 1 0 0.5; windows on_i -3 8 -0.5; windows on_q 5 -4 0.5; } > ring.txt
fails ring.txt 1 "ringing run"
fails nofile.txt 1 "missing file"
sed '2s/ [^ ]*$/ x/' case.txt > bad.txt
fails bad.txt 1 "garbled file"
head -2 case.txt > short.txt
fails short.txt 1 "run missing"
{ cat case.txt; head -1 case.txt; } > twice.txt
fails twice.txt 1 "run given twice"
fails case.txt 0 "zero capacitance"

echo "qvco_coupling: all cases pass"
