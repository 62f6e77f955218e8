#!/usr/bin/env bash
set -u

fit=benches/qvco_fit.awk
work=${1:-build/tests/settle}
mkdir -p "$work"
source tests/check.sh

# Fit lines as the deck prints them, rows in the order given.
log() {
    echo "fit_band 8"
    for row in "$@"; do echo "fit_row $row"; done
    echo "fit_cvar 2.9049E-12"
}
value() {
    awk -v key="$1" '$1 == key { print $2 }' "$2"
}
near() {
    awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= tol) }'
}

# KNOWN ANSWER
# f crosses 2.5 GHz between 0.80 V (-1 MHz) and 0.85 V (+5 MHz): 120 MHz/V, 0.808333 V.
log "0.85 5E+06" "0.4 -4E+07" "1.3 6E+07" "0.75 -1E+07" "0.8 -1E+06" > "$work/fit_known.log"
awk -v target=2.5e9 -f $fit "$work/fit_known.log" > "$work/fit_known.txt" 2> /dev/null
near "$(value vctrl_v "$work/fit_known.txt")" 0.808333 2e-6 && check "vctrl_v between the bracket rows" ok ||
    check "vctrl_v between the bracket rows" "$(value vctrl_v "$work/fit_known.txt")"
near "$(value kvco_hz_per_v "$work/fit_known.txt")" 1.2e8 1e3 && check "kvco from the bracket rows" ok ||
    check "kvco from the bracket rows" "$(value kvco_hz_per_v "$work/fit_known.txt")"
[ "$(awk '$1 == "tune" { printf "%s ", $2 }' "$work/fit_known.txt")" = "0.4000 0.7500 0.8000 0.8500 1.3000 " ] &&
    check "tune rows rise in V" ok || check "tune rows rise in V" "$(grep tune "$work/fit_known.txt" | tr '\n' ' ')"
near "$(awk '$1 == "tune" && $2 == "0.7500" { print $3 }' "$work/fit_known.txt")" 2.49e9 1 &&
    check "tune row is target + offset" ok || check "tune row is target + offset" "$(grep 0.7500 "$work/fit_known.txt")"
[ "$(value band "$work/fit_known.txt")" = 8 ] && near "$(value cvar_f "$work/fit_known.txt")" 2.9049e-12 1e-17 &&
    check "band and cvar pass through" ok ||
    check "band and cvar pass through" "$(tr '\n' ' ' < "$work/fit_known.txt")"

# ORDER
log "0.8 -1E+06" "0.75 -1E+07" "1.3 6E+07" "0.4 -4E+07" "0.85 5E+06" > "$work/fit_reversed.log"
awk -v target=2.5e9 -f $fit "$work/fit_reversed.log" > "$work/fit_reversed.txt" 2> /dev/null
cmp -s "$work/fit_known.txt" "$work/fit_reversed.txt" && check "row order does not matter" ok ||
    check "row order does not matter" "outputs differ"

# The bracket above vmid: 0.85 V (-10 MHz) to 1.0 V (+2 MHz) gives 80 MHz/V and 0.975 V, not the
# 200 MHz/V of the row above.
log "0.4 -4E+07" "0.85 -1E+07" "1.0 2E+06" "1.3 6.2E+07" > "$work/fit_high.log"
awk -v target=2.5e9 -f $fit "$work/fit_high.log" > "$work/fit_high.txt" 2> /dev/null
near "$(value vctrl_v "$work/fit_high.txt")" 0.975 2e-6 && near "$(value kvco_hz_per_v "$work/fit_high.txt")" 8e7 1e3 &&
    check "crossing above vmid" ok || check "crossing above vmid" "$(tr '\n' ' ' < "$work/fit_high.txt")"

# SETTLED
# The settled run at 0.808333 V reads +3 MHz: at 120 MHz/V the start moves 25 mV down to
# 0.783333 V. Its charge passes through with its sign.
settled_log() {
    cat "$work/fit_known.log"
    for line in "$@"; do echo "$line"; done
}
settled_log "fit_settled 0.808333 3E+06" "fit_charge_settled -1.3912E-13" > "$work/fit_settled.log"
awk -v target=2.5e9 -v settled=1 -f $fit "$work/fit_settled.log" > "$work/fit_settled.txt" 2> /dev/null
near "$(value vctrl_v "$work/fit_settled.txt")" 0.783333 2e-6 && near "$(value f_settled_hz "$work/fit_settled.txt")" 2.503e9 1 &&
    check "settled start moves against the settled offset" ok ||
    check "settled start moves against the settled offset" "$(tr '\n' ' ' < "$work/fit_settled.txt")"
settled_log "fit_settled 0.808333 -2E+06" "fit_charge_settled -1.3912E-13" > "$work/fit_settled_low.log"
awk -v target=2.5e9 -v settled=1 -f $fit "$work/fit_settled_low.log" > "$work/fit_settled_low.txt" 2> /dev/null
near "$(value vctrl_v "$work/fit_settled_low.txt")" 0.825 2e-6 &&
    check "settled start below the target moves up" ok ||
    check "settled start below the target moves up" "$(value vctrl_v "$work/fit_settled_low.txt")"
near "$(value varactor_charge_settled_c "$work/fit_settled.txt")" -1.3912e-13 1e-18 &&
    check "settled charge passes through with its sign" ok ||
    check "settled charge passes through with its sign" "$(tr '\n' ' ' < "$work/fit_settled.txt")"
[ "$(grep -v -E '^(vctrl_v|f_settled_hz|varactor_charge_settled_c) ' "$work/fit_settled.txt")" = \
    "$(grep -v '^vctrl_v ' "$work/fit_known.txt")" ] && check "settled keeps the other lines" ok ||
    check "settled keeps the other lines" "outputs differ"
awk -v target=2.5e9 -f $fit "$work/fit_known.log" | cmp -s - "$work/fit_known.txt" &&
    ! grep -q settled "$work/fit_known.txt" && check "no settled lines without settled" ok ||
    check "no settled lines without settled" "settled lines or changed output"

# FAILURES
expect_fail() {
    if awk -v target=2.5e9 -f $fit "$2" > /dev/null 2>&1; then check "$1" "accepted"; else check "$1" ok; fi
}
log "0.4 -4E+07" "0.85 5E+06" "1.3 3E+06" > "$work/fit_falling.log"
expect_fail "f falling with vctrl fails" "$work/fit_falling.log"
expect_settled_fail() {
    if awk -v target=2.5e9 -v settled=1 -f $fit "$2" > /dev/null 2>&1; then check "$1" "accepted"; else check "$1" ok; fi
}
expect_settled_fail "settled without its lines fails" "$work/fit_known.log"
settled_log "fit_settled 0.808333 3E+O6" "fit_charge_settled -1.3912E-13" > "$work/fit_settled_garbled.log"
expect_settled_fail "garbled settled line fails" "$work/fit_settled_garbled.log"
settled_log "fit_settled 0.808333 3E+06" > "$work/fit_settled_nocharge.log"
expect_settled_fail "missing settled charge fails" "$work/fit_settled_nocharge.log"
settled_log "fit_settled 0.75 3E+06" "fit_charge_settled -1.3912E-13" > "$work/fit_settled_elsewhere.log"
expect_settled_fail "settled run away from the crossing fails" "$work/fit_settled_elsewhere.log"
settled_log "fit_settled 0.808333 3E+06" "fit_settled 0.808333 3E+06" "fit_charge_settled -1.3912E-13" \
    > "$work/fit_settled_twice.log"
expect_settled_fail "two settled lines fail" "$work/fit_settled_twice.log"
expect_fail "settled lines without settled fail" "$work/fit_settled.log"
log "0.4 1E+06" "0.85 5E+06" "1.3 6E+07" > "$work/fit_above.log"
expect_fail "target below every row fails" "$work/fit_above.log"
log "0.4 -4E+07" "0.85 5E+06" "1.25 6E+07" > "$work/fit_short.log"
expect_fail "rows short of 1.3 V fail" "$work/fit_short.log"
log "0.4 -4E+07" "0.85 5E+O6" "1.3 6E+07" > "$work/fit_garbled.log"
expect_fail "garbled row fails" "$work/fit_garbled.log"
log "0.4 -4E+07" "0.85 5E+06" "1.3 6E+07" | grep -v fit_cvar > "$work/fit_nocvar.log"
expect_fail "missing cvar fails" "$work/fit_nocvar.log"
: > "$work/fit_empty.log"
expect_fail "empty log fails" "$work/fit_empty.log"

exit $failed
