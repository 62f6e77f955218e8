#!/usr/bin/env bash
set -euo pipefail

awkfile=benches/qvco_start.awk
out=$1
mkdir -p "$out"
cd "$out"
root=$OLDPWD

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

# I every 400 ps from 1 ns; Q's phase error decays as 30 deg * exp(-t / 10 ns) about 90 or 270.
make_case() {
    awk -v order="$1" -v amp="$2" -v wander="$3" 'BEGIN {
        T = 400e-12
        for (k = 0; k < 300; k++) {
            t = 1e-9 + k * T
            e = amp * exp(-(t - 1e-9) / 10e-9) + wander * sin(k / 7)
            print t > "i.txt"
            print t + (order + e) / 360 * T > "q.txt"
        }
    }'
}

# The error falls to 1 degree after ln(30) * 10 ns = 34.0 ns, on the 86th edge after t0.
expect=$(awk 'BEGIN { for (k = 0; 30 * exp(-k * 0.4 / 10) > 1; k++); printf "%.4g", k * 0.4 }')

for order in 90 270; do
    make_case "$order" 30 0
    got=$(awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" i.txt q.txt | awk '{ print $3 }')
    awk -v g="$got" -v e="$expect" 'BEGIN { exit !(g - e < 0.41 && e - g < 0.41) }' ||
        fail "order $order: $got ns, expected $expect ns"
done

# An 80 degree start settles after ln(80) * 10 ns = 43.8 ns.
make_case 90 80 0
late=$(awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" i.txt q.txt | awk '{ print $3 }')
awk -v l="$late" -v e="$expect" 'BEGIN { exit !(l > e + 8) }' || fail "80 deg start read $late ns"

# Extra Q edges in the first 20 cycles, as while the swing builds, leave the answer alone.
make_case 90 30 0
awk 'NR <= 20 { print $1 - 50e-12 } { print }' q.txt > q_messy.txt
got=$(awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" i.txt q_messy.txt | awk '{ print $3 }')
awk -v g="$got" -v e="$expect" 'BEGIN { exit !(g - e < 0.41 && e - g < 0.41) }' ||
    fail "messy start: $got ns, expected $expect ns"

# A Q edge missing from the last ten cycles fails.
head -n 295 q.txt > q_cut.txt
if awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" i.txt q_cut.txt 2>/dev/null; then
    fail "missing last Q edges passed"
fi

# A phase that wanders by 3 degrees never settles.
make_case 90 30 3
if awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" i.txt q.txt 2>/dev/null; then
    fail "wandering phase passed"
fi

# Missing, garbled and short inputs fail.
make_case 90 30 0
if awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" i.txt nofile.txt 2>/dev/null; then
    fail "missing file passed"
fi
sed '5s/.*/1.2e-9 x/' i.txt > bad.txt
if awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" bad.txt q.txt 2>/dev/null; then
    fail "garbled file passed"
fi
head -15 i.txt > short.txt
if awk -v t0=1e-9 -v tol=1 -f "$root/$awkfile" short.txt q.txt 2>/dev/null; then
    fail "short file passed"
fi
# A run stopped 0.6 degree short of settling: against its last cycles the start reads early,
# against the given final it reads where the error crosses 1 degree of that final.
awk 'BEGIN {
    T = 400e-12
    for (k = 0; k < 200; k++) {
        t = 1e-9 + k * T
        print t > "i.txt"
        print t + (90 + 0.5 + 30 * exp(-(t - 1e-9) / 10e-9)) / 360 * T > "q.txt"
    }
}'
# The error is 0.5 + 30 exp(-t / 10 ns); within 1 degree of 0.5 after ln(30) * 10 ns.
got=$(awk -v t0=1e-9 -v tol=1 -v final=0.5 -f "$root/$awkfile" i.txt q.txt | awk '{ print $3 }')
awk -v g="$got" -v e="$expect" 'BEGIN { exit !(g - e < 0.41 && e - g < 0.41) }' ||
    fail "given final: $got ns, expected $expect ns"
# The same run read against a final of -0.2, below the true one, settles later.
late=$(awk -v t0=1e-9 -v tol=1 -v final=-0.2 -f "$root/$awkfile" i.txt q.txt | awk '{ print $3 }')
awk -v l="$late" -v e="$expect" 'BEGIN { exit !(l > e + 5) }' || fail "low final read $late ns"
if awk -v t0=1e-9 -v tol=1 -v final=x -f "$root/$awkfile" i.txt q.txt 2>/dev/null; then
    fail "garbled final passed"
fi

echo "qvco_start: all cases pass"
