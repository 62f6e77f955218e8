#!/usr/bin/env bash
# Usage: test_flow_figures.sh CASES WORK
# The flow bench's figures from small logs: a known answer, the worst corner either way, a
# negative slack, and garbled or missing inputs that must be refused.
set -euo pipefail
cases=$1
work=$2
figures="python3 tools/flow_figures.py"
mkdir -p "$work"
status=0

# KNOWN ANSWER
$figures --corner slow "$cases/slow.log" --corner fast "$cases/fast.log" --route "$cases/route.json" \
    > "$work/known.txt" 2> "$work/known.err"
diff "$cases/known.txt" "$work/known.txt" || { echo "known answer differs"; status=1; }

# WORST CORNER
# expect NAME LINES ARGS...: the output must hold each of LINES (separated by |).
expect() {
    local name=$1 lines=$2 line
    shift 2
    if ! $figures "$@" > "$work/$name.txt" 2> "$work/$name.err"; then
        echo "case $name: refused ($(cat "$work/$name.err"))"
        status=1
        return
    fi
    IFS='|' read -ra wanted <<< "$lines"
    for line in "${wanted[@]}"; do
        grep -qxF "$line" "$work/$name.txt" || { echo "case $name: missing '$line'"; status=1; }
    done
}
expect slow_setup_fast_hold 'setup_slack_ns = 0.1000|hold_slack_ns = 0.1367' \
    --corner slow "$cases/slow_worse.log" --corner fast "$cases/fast.log" --route "$cases/route.json"
expect fast_both 'setup_slack_ns = 0.0500|hold_slack_ns = 0.0200' \
    --corner slow "$cases/slow_worse.log" --corner fast "$cases/fast_worse.log" --route "$cases/route.json"
expect fast_first 'setup_slack_ns = 0.0500|hold_slack_ns = 0.0200' \
    --corner fast "$cases/fast_worse.log" --corner slow "$cases/slow_worse.log" --route "$cases/route.json"
expect negative 'setup_slack_ns = -0.2500|hold_slack_ns = -0.0125' \
    --corner slow "$cases/slow_negative.log" --corner fast "$cases/fast.log" --route "$cases/route.json"
expect violations_left 'route_violations = 3' \
    --corner slow "$cases/slow.log" --corner fast "$cases/fast.log" --route "$cases/route_left.json"

# REFUSED
refused() {
    local name=$1
    shift
    if $figures "$@" > "$work/$name.txt" 2> "$work/$name.err"; then
        echo "case $name: accepted"
        status=1
    elif [ -s "$work/$name.txt" ]; then
        echo "case $name: refused, but printed figures"
        status=1
    fi
}
route=(--route "$cases/route.json")
refused no_hold --corner slow "$cases/slow.log" --corner fast "$cases/no_hold.log" "${route[@]}"
refused not_a_number --corner slow "$cases/slow.log" --corner fast "$cases/not_a_number.log" "${route[@]}"
refused twice --corner slow "$cases/slow.log" --corner fast "$cases/twice.log" "${route[@]}"
refused no_path --corner slow "$cases/slow.log" --corner fast "$cases/no_path.log" "${route[@]}"
refused empty --corner slow "$cases/slow.log" --corner fast "$cases/empty.log" "${route[@]}"
refused missing_log --corner slow "$cases/slow.log" --corner fast "$cases/no_such.log" "${route[@]}"
refused wrong_corner --corner slow "$cases/fast.log" --corner fast "$cases/slow.log" "${route[@]}"
refused same_corner --corner slow "$cases/slow.log" --corner slow "$cases/slow.log" "${route[@]}"
corners=(--corner slow "$cases/slow.log" --corner fast "$cases/fast.log")
refused route_no_count "${corners[@]}" --route "$cases/route_no_count.json"
refused route_garbled "${corners[@]}" --route "$cases/route_garbled.json"
refused route_not_count "${corners[@]}" --route "$cases/route_not_count.json"
refused route_missing "${corners[@]}" --route "$cases/no_such.json"

[ $status -eq 0 ] && echo "known answer, 5 worst-corner cases and 12 refusals as expected"
exit $status
