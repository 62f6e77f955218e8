#!/usr/bin/env bash
# Usage: test_isf_records.sh WORK
set -u
work=$1
mkdir -p "$work"
bench=test_isf_records
source benches/bench_common.sh
source benches/model_noise.sh
failures=0

check() {
    if eval "$2"; then echo "ok   $1"; else echo "FAIL $1"; failures=$((failures + 1)); fi
}

# KNOWN ANSWER
# 2.5 GHz from 0 to 4 ns in 2 ps steps, rising through zero at 100 ps and every 400 ps after
awk 'BEGIN { for (i = 0; i <= 2000; i++) { t = i * 2e-12; printf "%.8e %.8e\n", t, sin(2 * 3.14159265358979 * 2.5e9 * (t - 100e-12)) } }' > "$work/sine.txt"
isf_records "$work/sine.txt" > "$work/sine.rec" 2> "$work/sine.err"
check "known answer: ten crossings" '[ "$(grep -c "^mb isf_cross " "$work/sine.rec")" -eq 10 ]'
check "known answer: within 0.01 ps of 100 ps + k 400 ps" \
    'awk "{ k = NR - 1; d = \$3 - (100e-12 + k * 400e-12); if (d < 0) d = -d; if (d > 1e-14) bad = 1 } END { exit bad }" "$work/sine.rec"'
awk '{ printf "%s %.8e\n", $1, -$2 }' "$work/sine.txt" > "$work/inverted.txt"
isf_records "$work/inverted.txt" > "$work/inverted.rec" 2>/dev/null
check "a falling edge is not taken: first crossing at 300 ps" \
    'awk "NR == 1 { d = \$3 - 300e-12; if (d < 0) d = -d; exit d > 1e-14 }" "$work/inverted.rec"'

# BROKEN INPUTS
: > "$work/empty.txt"
check "an empty wave fails" '! (isf_records "$work/empty.txt" > /dev/null 2>&1)'
check "a missing wave fails" '! (isf_records "$work/none.txt" > /dev/null 2>&1)'
sed '500s/.*/1.0e-09 nan/' "$work/sine.txt" > "$work/garbled.txt"
check "a garbled line fails" '! (isf_records "$work/garbled.txt" > /dev/null 2>&1)'
sed '700s/ [^ ]*$//' "$work/sine.txt" > "$work/short.txt"
check "a short line fails" '! (isf_records "$work/short.txt" > /dev/null 2>&1)'

[ "$failures" -eq 0 ] && echo "all passed" || { echo "$failures failed"; exit 1; }
