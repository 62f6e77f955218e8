#!/usr/bin/env bash
set -euo pipefail

bench=logic
source benches/bench_common.sh
run=${SIGNOFF_DIR:-$root/build/model/logic_run}
mkdir -p "$run"
cd "$run"
trap print_cpu EXIT

# BUILD
make -C "$root" --no-print-directory build/model/logic_bench > build.log 2>&1 ||
    fail "the logic bench does not build (see $run/build.log)"

# BENCH AROUND THE MODEL
"$root/build/model/logic_bench" "$root/tests/cases/model" > logic_bench.log 2>&1 ||
    fail "logic_bench stopped (see $run/logic_bench.log)"
grep -E '^FAIL ' logic_bench.log >&2 || true
grep -E '^checks = [1-9][0-9]*$' logic_bench.log || fail "logic_bench.log: no count of checks"
grep -E '^failures = [0-9]+$' logic_bench.log || fail "logic_bench.log: no failures line"

# RESET TEST
# The Icarus reset test of the whole logic; its make target fails on any unknown, but the
# count is read from its log.
make -C "$root" --no-print-directory test-logic-reset > reset.log 2>&1 || true
reset_log=$root/build/logic/tb_logic_reset.log
[ -s "$reset_log" ] && [ "$reset_log" -nt build.log ] || fail "the reset test wrote no log (see $run/reset.log)"
grep -E '^reset_unknowns = [0-9]+$' "$reset_log" || fail "$reset_log: no reset_unknowns line"
