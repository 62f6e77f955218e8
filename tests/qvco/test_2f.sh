#!/usr/bin/env bash
set -euo pipefail

awkfile=benches/qvco_2f.awk
out=$1
mkdir -p "$out"
cd "$out"
root=$OLDPWD

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

run() {
    awk -v skip="${skip:-1e-9}" -v names="$1" -f "$root/$awkfile" "$2"
}

value() {
    awk -v k="$1" '$1 == k { print $3 }'
}

near() {
    awk -v g="$1" -v e="$2" -v tol="$3" 'BEGIN { exit !(g != "" && g - e <= tol && e - g <= tol) }'
}

# CASES
# 2.5 GHz output cos(wt + 0.5) with uneven steps of 3 and 5 ps. tail is the full-wave
# minimum of a 0.6 V swing, 0.4 - 0.6 |cos|: its 2f is 4 * 0.6 / (3 pi) = 254.6 mV, peaking at
# the crossings (180). lead is 50 mV peaking 60 degrees of 2f before the output peak, lag the
# same after, and fund has no 2f at all.
awk 'BEGIN {
    pi = atan2(0, -1); w = 2 * pi * 2.5e9; p = 0.5; t = 0
    for (k = 0; t < 12e-9; k++) {
        t += (k % 2) ? 5e-12 : 3e-12
        o = cos(w * t + p)
        printf "%.9e %.9f %.9e %.9f %.9e %.9f %.9e %.9f %.9e %.9f\n", t, o, t, 0.4 - 0.6 * (o < 0 ? -o : o),
            t, 0.05 * cos(2 * (w * t + p) + pi / 3), t, 0.05 * cos(2 * (w * t + p) - pi / 3),
            t, 0.08 * cos(w * t + p + 1)
    }
}' > case.txt

res=$(run "tail lead lag fund" case.txt)
near "$(echo "$res" | value f_hz)" 2.5e9 1e6 || fail "frequency: $res"
near "$(echo "$res" | value tail_2f_mv)" 254.6 1 || fail "tail amplitude: $res"
d=$(echo "$res" | value tail_2f_deg)
near "${d#-}" 180 0.5 || fail "tail phase: $d"
near "$(echo "$res" | value lead_2f_mv)" 50 0.5 || fail "lead amplitude: $res"
near "$(echo "$res" | value lead_2f_deg)" 60 0.5 || fail "lead phase: $res"
near "$(echo "$res" | value lag_2f_deg)" -60 0.5 || fail "lag phase: $res"
near "$(echo "$res" | value fund_2f_mv)" 0 0.5 || fail "fundamental read as 2f: $res"

# The columns in the other order give each its own answer.
awk '{ print $1, $2, $7, $8, $5, $6 }' case.txt > swapped.txt
res=$(run "lag lead" swapped.txt)
near "$(echo "$res" | value lag_2f_deg)" -60 0.5 || fail "swapped columns, lag: $res"
near "$(echo "$res" | value lead_2f_deg)" 60 0.5 || fail "swapped columns, lead: $res"

# An inverted output moves every 2f phase by 360 degrees of 2f, so nothing changes.
awk '{ print $1, -$2, $3, $4 }' case.txt > inverted.txt
d=$(run tail inverted.txt | value tail_2f_deg)
near "${d#-}" 180 0.5 || fail "inverted output: $d"

# MISSES
# Missing, garbled, short, wrongly shaped or unnamed inputs fail.
if run tail nofile.txt 2>/dev/null; then fail "missing file passed"; fi
sed '50s/^\([^ ]*\) [^ ]*/\1 x/' case.txt > bad.txt
if run "tail lead lag fund" bad.txt 2>/dev/null; then fail "garbled field passed"; fi
if run "tail lead" case.txt 2>/dev/null; then fail "wrong column count passed"; fi
if skip=11.5e-9 run "tail lead lag fund" case.txt 2>/dev/null; then fail "too few cycles passed"; fi
if run "" case.txt 2>/dev/null; then fail "no names passed"; fi
awk 'NR == 1 || NR > 3' case.txt | awk 'NR == 2 { $1 = 0 } { print }' > backwards.txt
if run "tail lead lag fund" backwards.txt 2>/dev/null; then fail "time going back passed"; fi

echo "qvco_2f: all cases pass"
