#!/usr/bin/env bash
set -u

pair=benches/phase_error.awk
meas=${1:-build/bin/rqs_meas}
cases=tests/cases/settle
work=${2:-build/tests/settle}
mkdir -p "$work"
source tests/check.sh

# Every printed error equals the expected value within 0.01 ps.
all_equal() {
    awk -v want="$2" -v count="$3" '
        { n++; if ($2 - want > 1e-14 || want - $2 > 1e-14) bad++ }
        END { exit !(n == count && bad == 0) }' "$1"
}

# Reference edges at 2.5 ns + k * 10 ns, divided edges offset by $2 seconds.
edges() {
    awk -v n="$1" -v offset="$2" 'BEGIN { for (k = 0; k < n; k++) printf "%.15e\n", 2.5e-9 + k * 1e-8 + offset }'
}

# KNOWN LAG
edges 300 0 > "$work/ref.txt"
edges 300 37e-12 > "$work/late.txt"
awk -f $pair "$work/ref.txt" "$work/late.txt" > "$work/late_error.txt"
all_equal "$work/late_error.txt" 37e-12 300 && check "late by 37 ps reads +37 ps" ok ||
    check "late by 37 ps reads +37 ps" "$(head -1 "$work/late_error.txt")"

# SWAPPED
awk -f $pair "$work/late.txt" "$work/ref.txt" > "$work/swapped_error.txt"
all_equal "$work/swapped_error.txt" -37e-12 300 && check "swapped files read -37 ps" ok ||
    check "swapped files read -37 ps" "$(head -1 "$work/swapped_error.txt")"

# NEAREST EDGE
# 3 ns early must not pair with the edge 7 ns late, and 4.9 ns early stays early.
edges 20 -3e-9 > "$work/early.txt"
awk -f $pair "$work/ref.txt" "$work/early.txt" > "$work/early_error.txt"
awk '$1 > 2e-8 && $1 < 1.8e-7' "$work/early_error.txt" > "$work/early_inner.txt"
all_equal "$work/early_inner.txt" -3e-9 16 && check "3 ns early reads -3 ns" ok ||
    check "3 ns early reads -3 ns" "$(sed -n 3p "$work/early_error.txt")"
edges 20 -4.9e-9 > "$work/early49.txt"
awk -f $pair "$work/ref.txt" "$work/early49.txt" | awk '$1 > 2e-8 && $1 < 1.8e-7' > "$work/early49_inner.txt"
all_equal "$work/early49_inner.txt" -4.9e-9 16 && check "4.9 ns early reads -4.9 ns" ok ||
    check "4.9 ns early reads -4.9 ns" "$(head -1 "$work/early49_inner.txt")"

# BAD INPUT
for name in missing garbled empty backwards; do
    case $name in
    missing) file=$work/no_such_file.txt ;;
    *) file=$cases/$name.txt ;;
    esac
    if awk -f $pair "$work/ref.txt" "$file" > /dev/null 2>&1; then
        check "$name input fails" "exit 0"
    else
        check "$name input fails" ok
    fi
done
if awk -f $pair "$work/ref.txt" > /dev/null 2>&1; then
    check "one file fails" "exit 0"
else
    check "one file fails" ok
fi

# WITH RQS_MEAS
# The lag decays by 1% a cycle from 1 ns, so cycle 390 is the first inside 20 ps
# for good: 2.5 ns + 3.9 us.
awk 'BEGIN { for (k = 0; k < 1200; k++) printf "%.15e\n", 2.5e-9 + k * 1e-8 + 1e-9 * 0.99 ^ k }' > "$work/decay.txt"
edges 1200 0 > "$work/ref1200.txt"
if [ -x "$meas" ] && awk -f $pair "$work/ref1200.txt" "$work/decay.txt" > "$work/decay_error.txt" &&
    "$meas" settle "$work/decay_error.txt" --window 100 --tol 20 > "$work/decay_settle.txt"; then
    awk '$1 == "settle_time_us" { t = $3 } END { exit !(t > 3.9024 && t < 3.9026) }' "$work/decay_settle.txt" &&
        check "decay settles at 3.9025 us" ok || check "decay settles at 3.9025 us" "$(cat "$work/decay_settle.txt")"
else
    check "decay settles at 3.9025 us" "rqs_meas did not run"
fi

[ $failed -eq 0 ]
