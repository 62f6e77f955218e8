#!/usr/bin/env bash
set -u

if [ $# -ne 2 ]; then
    echo "usage: $0 NGSPICE_LOG REFERENCE_LOG" >&2
    exit 2
fi
spice_log=$1
reference_log=$2
for file in "$spice_log" "$reference_log"; do
    if [ ! -s "$file" ]; then
        echo "FAIL missing or empty $file"
        echo "0 passed, 1 failed"
        exit 1
    fi
done

passed=0
failed=0
for name in off frac spread preload; do
    got=$(grep -E "^seq_$name =" "$spice_log")
    want=$(grep -E "^seq_$name =" "$reference_log")
    got_count=$(printf '%s\n' "$got" | grep -c .)
    values=$(printf '%s\n' "$got" | sed 's/^[^=]*=//')
    bad_values=$(printf '%s\n' "$values" | tr ' ' '\n' | grep . | grep -cvxE '(1[6-9]|2[0-9]|3[01])')
    value_count=$(printf '%s\n' "$values" | wc -w)
    if [ "$got_count" -ne 1 ] || [ "$value_count" -ne 30 ] || [ "$bad_values" -ne 0 ]; then
        echo "FAIL seq_$name: ngspice printed $got_count lines, $value_count values, $bad_values not ratios"
        failed=$((failed + 1))
    elif [ -z "$want" ] || [ "$got" != "$want" ]; then
        echo "FAIL seq_$name differs from Icarus"
        echo "    ngspice:$values"
        echo "    icarus: ${want#*=}"
        failed=$((failed + 1))
    else
        echo "PASS seq_$name:$values"
        passed=$((passed + 1))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
