#!/usr/bin/env bash
# Usage: check_misses.sh BENCH_OUTPUT MISSES
# Every FAIL line of the bench must be a listed miss, and every listed miss must still fail.
set -euo pipefail
out=$1
misses=$2
[ -s "$out" ] || { echo "no bench output: $out"; exit 1; }
grep -qE '^failures = [0-9]+$' "$out" || { echo "no failures line in $out"; exit 1; }
sed -n 's/^FAIL //p' "$out" | sort > "$out.failed"
{ grep -v '^#' "$misses" || true; } | cut -f1 | sed '/^$/d' | sort > "$out.listed"
status=0
while IFS= read -r name; do
    echo "new failure: $name"
    status=1
done < <(comm -23 "$out.failed" "$out.listed")
while IFS= read -r name; do
    echo "listed miss now passes, take it off the list: $name"
    status=1
done < <(comm -13 "$out.failed" "$out.listed")
while IFS= read -r name; do
    echo "listed miss: $name"
done < <(comm -12 "$out.failed" "$out.listed")
exit $status
