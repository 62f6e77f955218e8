#!/usr/bin/env bash
set -uo pipefail

fit=$1
cases=$2
out=$3
mkdir -p "$out"
source tests/check.sh
good=$cases/records_synthetic.txt

# KNOWN ANSWER
if "$fit" params "$good" "$out/params.txt" > "$out/figures.txt"; then
    check "synthetic records pass" ok
else
    check "synthetic records pass" "exit $?"
fi
figure() { awk -v key="$1" '$1 == key && $2 == "=" { print $3 }' "$out/figures.txt"; }
awk -v l="$(figure tank_l_nh)" -v c="$(figure tank_c0_pf)" 'BEGIN { exit !(l > 1.999 && l < 2.001 && c > 0.499 && c < 0.501) }' &&
    check "tank: 2 nH and 0.5 pF back" ok || check "tank: 2 nH and 0.5 pF back" "$(figure tank_l_nh) nH, $(figure tank_c0_pf) pF"
[ "$(grep -c '^tune_band_[0-9]*_hz = ' "$out/params.txt")" -eq 16 ] &&
    check "sixteen bands in the table" ok || check "sixteen bands in the table" "$(grep -c '^tune_band' "$out/params.txt")"
awk -v c="$(figure c1_pf_0p4)" 'BEGIN { exit !(c > 109.9 && c < 110.1) }' &&
    check "C1 at 0.4 V" ok || check "C1 at 0.4 V" "$(figure c1_pf_0p4) pF"
grep -q '^vc_window_v = 0.6 1.1  # plan values' "$out/params.txt" &&
    check "window marked as plan values" ok || check "window marked as plan values" "not marked"

# INPUTS THAT MUST FAIL
expect_fail() {
    local name=$1
    shift
    if "$fit" params "$@" "$out/params_bad.txt" > /dev/null 2>&1; then
        check "$name" "passed"
    else
        check "$name" ok
    fi
}
expect_fail "missing file" "$out/no_such_file.txt"
sed 's/^mb mmd_delay_s 9e-10$/mb mmd_delay_s 9e-1O/' "$good" > "$out/garbled.txt"
expect_fail "garbled number" "$out/garbled.txt"
grep -v '^mb pfd_reset_s' "$good" > "$out/no_reset.txt"
expect_fail "missing PFD reset" "$out/no_reset.txt"
grep -v '^mb y2 0.85 ' "$good" > "$out/half_sweep.txt"
expect_fail "filter sweep driven at one port only" "$out/half_sweep.txt"
awk '$2 == "tran" && $3 == 12 && $4 == 1.3 { $5 = $5 * 1.01 } { print }' "$good" > "$out/off_check.txt"
rm -f "$out/params_bad.txt"
expect_fail "check point 1% off" "$out/off_check.txt"
[ -s "$out/params_bad.txt" ] && check "file written for a missed bound" ok ||
    check "file written for a missed bound" "no file"
if "$fit" params "$good" "$out/params_bad.txt" --filter-pct x > /dev/null 2>&1; then
    check "garbled option" passed
else
    check "garbled option" ok
fi

exit $failed
