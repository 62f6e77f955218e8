#!/usr/bin/env bash
set -uo pipefail

root=$PWD
cases=$root/tests/cases/loop
work=${1:?usage: test_loop_ratios.sh WORK_DIR}
mkdir -p "$work"
passed=0
failed=0

ratios() {
    awk -v vdd=1.8 -v delay=5e-9 -f "$root/benches/loop_ratios.awk" "$@"
}

check() {
    if [ "$2" = ok ]; then
        echo "PASS $1"
        passed=$((passed + 1))
    else
        echo "FAIL $1"
        failed=$((failed + 1))
    fi
}

# KNOWN ANSWER
# The bits change 3 ns after each edge, so a read at the edge gives 25 22 28 and a reversed
# bit order gives 22 19 24.
ratios "$cases/ratio_edges.txt" "$cases/ratio_wave.txt" > "$work/ratios.txt" 2> /dev/null &&
    cmp -s "$work/ratios.txt" "$cases/ratio_expected.txt"
check "reads 22 28 17" "$([ $? = 0 ] && echo ok)"
awk -v vdd=1.8 -v delay=1e-10 -f "$root/benches/loop_ratios.awk" "$cases/ratio_edges.txt" \
    "$cases/ratio_wave.txt" 2> /dev/null | tr '\n' ' ' > "$work/early.txt"
check "a read at the edge gives 25 22 28" "$([ "$(cat "$work/early.txt")" = "25 22 28 " ] && echo ok)"

# INPUTS THAT MUST FAIL
must_fail() {
    if ratios "$2" "$3" > /dev/null 2>&1; then check "$1" bad; else check "$1" ok; fi
}
must_fail "missing wave" "$cases/ratio_edges.txt" "$cases/no_such_file.txt"
must_fail "garbled wave" "$cases/ratio_edges.txt" "$cases/ratio_garbled.txt"
must_fail "bit between the rails" "$cases/ratio_edges.txt" "$cases/ratio_midlevel.txt"
must_fail "wave ends before the last read" "$cases/ratio_edges.txt" "$cases/ratio_short.txt"
must_fail "edges out of order" "$cases/ratio_backwards.txt" "$cases/ratio_wave.txt"
must_fail "empty edges" /dev/null "$cases/ratio_wave.txt"
if awk -f "$root/benches/loop_ratios.awk" "$cases/ratio_edges.txt" "$cases/ratio_wave.txt" \
    > /dev/null 2>&1; then check "no vdd or delay" bad; else check "no vdd or delay" ok; fi

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
