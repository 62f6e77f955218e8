#!/usr/bin/env bash
set -euo pipefail

awkfile=benches/qvco_drift.awk
out=$1
mkdir -p "$out"
cd "$out"
root=$OLDPWD
failed=0

miss() {
    echo "MISS: $*" >&2
    failed=$((failed + 1))
}

# A band of 100 MHz/V through 2.5 GHz at 0.85 V. Each far end moves it by d + 20 MHz/V x
# (v - 0.85), so the drift at 1.3 V is d + 9 MHz, at 0.4 V d - 9 MHz and at 0.75 V d - 2 MHz;
# a d of 0 moves nothing.
# Arguments: corner temperature, supply, then d in MHz for cold, hot, cold_low_vdd,
# hot_high_vdd, cold_own_vdd and hot_own_vdd.
make_case() {
    awk -v t="$1" -v s="$2" -v dl="$3 $4 $5 $6 $7 $8" 'BEGIN {
        split("cold hot cold_low_vdd hot_high_vdd cold_own_vdd hot_own_vdd", name, " ")
        split("-40 125 -40 125 -40 125", temp, " ")
        split("1.89 1.71 1.71 1.89 " s " " s, vdd, " ")
        split(dl, d, " ")
        n = split("0.4 0.6 0.85 1.1 1.3", vc, " ")
        for (i = 1; i <= n; i++)
            printf "drift_point corner %s %s %s %.6e 0.0085 %s\n", t, s, vc[i], 2.5e9 + 100e6 * (vc[i] - 0.85), s > "corner.log"
        printf "drift_point corner %s %s 0.75 %.6e 0.0085 %s\n", t, s, 2.49e9, s > "far.log"
        split("0.4 0.75 1.3", vf, " ")
        for (c = 1; c <= 6; c++)
            for (i = 1; i <= 3; i++)
                printf "drift_point %s %s %s %s %.6e %g %s\n", name[c], temp[c], vdd[c], vf[i],
                       2.5e9 + 100e6 * (vf[i] - 0.85) + 1e6 * d[c] + (d[c] != 0) * 20e6 * (vf[i] - 0.85),
                       (temp[c] > 0 ? 0.011 : 0.007), vdd[c] > "far.log"
    }'
}

figures() {
    cat "${1:-corner.log}" "${2:-far.log}" |
        awk -v mode=figures -v target=2.49e9 -v vlock=0.75 -v vlo=0.6000 -v vhi=1.1000 \
            -v temp="${T:-27}" -v vdd="${S:-1.8}" -f "$root/$awkfile"
}

# `expect NAME VALUE` against figures.txt, within 1 kHz
expect() {
    local got
    got=$(awk -v n="$1" '$1 == n { print $3 }' figures.txt)
    [ -n "$got" ] && awk -v g="$got" -v e="$2" 'BEGIN { d = g - e; exit !(d < 1e-3 && d > -1e-3) }' ||
        miss "$1 read '$got', expected $2"
}

# KNOWN ANSWER
# Window room 20 MHz each side, spread 12.45 MHz at 2.49 GHz. Above, the worst top is
# hot_high_vdd's -21 MHz: 20 - 21 - 12.45. Below, the worst bottom is cold_low_vdd's +31 MHz:
# 20 - 31 - 12.45. With the own supply only: above 20 - 1 - 12.45, below 20 - 16 - 12.45.
make_case 27 1.8 20 -15 40 -30 25 -10
awk -v mode=lock -v target=2.49e9 -v temp=27 -v vdd=1.8 -f "$root/$awkfile" corner.log > lock.txt ||
    miss "lock mode failed"
grep -q "^vctrl_lock_v = 0.7500$" lock.txt || miss "lock vctrl: $(cat lock.txt)"
if figures > figures.txt; then
    expect drift_cold_mhz 18
    expect drift_hot_mhz -17
    expect drift_cold_low_vdd_mhz 38
    expect drift_hot_high_vdd_mhz -32
    expect drift_cold_own_vdd_mhz 23
    expect drift_hot_own_vdd_mhz -12
    expect lock_vctrl_cold_v 0.6
    expect lock_vctrl_hot_v 0.8917
    expect window_width_mhz 50
    expect window_room_up_mhz 20
    expect window_room_down_mhz 20
    expect drift_top_mhz -21
    expect drift_bottom_mhz 31
    expect margin_up_mhz -13.45
    expect margin_down_mhz -23.45
    expect margin_with_drift_mhz -23.45
    expect margin_temp_only_mhz -8.45
else
    miss "known answer failed"
fi

# Lines in reverse order read the same.
tac corner.log > corner_rev.log
tac far.log > far_rev.log
figures corner_rev.log far_rev.log > figures_rev.txt || miss "reversed lines failed"
cmp -s figures.txt figures_rev.txt || miss "reversed lines read differently"

# Far ends lock where they hold what the corner read at the lock vctrl, not the target.
sed 's/^drift_point corner 27 1.8 0.75 .*/drift_point corner 27 1.8 0.75 2.4905e+09 0.0085 1.8/' far.log > far_off.log
if figures corner.log far_off.log > figures.txt; then
    expect drift_cold_mhz 17.5
    expect lock_vctrl_cold_v 0.6042
else
    miss "corner off the target failed"
fi

# The worst top from the own supply's hot end instead of hot_high_vdd's
make_case 27 1.8 20 -15 40 -10 25 -30
if figures > figures.txt; then
    expect drift_top_mhz -21
    expect margin_temp_only_mhz -13.45
    expect margin_up_mhz -13.45
else
    miss "own-supply worst failed"
fi

# Drifts that leave room: the top falls by hot_high_vdd's 3 MHz at most, the bottom never
# rises. Up 20 - 3 - 12.45, down 20 - 0 - 12.45.
make_case 27 1.8 -9.5 -8 -9 -12 -9.5 -9
if figures > figures.txt; then
    expect margin_up_mhz 4.55
    expect margin_down_mhz 7.55
    expect margin_with_drift_mhz 4.55
else
    miss "room case failed"
fi

# A corner that is itself a far end must read zero drift there.
T=125 S=1.71
make_case 125 1.71 20 0 40 -30 25 0
figures > figures.txt || miss "slow-like corner failed"
make_case 125 1.71 20 0.5 40 -30 25 0
figures > /dev/null 2>&1 && miss "hot end 0.5 MHz off a corner at its own temperature and supply passed"
unset T S

# Broken inputs fail.
make_case 27 1.8 20 -15 40 -30 25 -10
cp far.log far_good.log
grep -v "drift_point cold -40 1.89 1.3 " far_good.log > far.log
figures > /dev/null 2>&1 && miss "missing 1.3 V point passed"
sed 's/^\(drift_point hot 125 1.71 0.75\) [^ ]*/\1 x/' far_good.log > far.log
figures > /dev/null 2>&1 && miss "garbled frequency passed"
sed 's/^\(drift_point hot 125 1.71 0.4 .*\) 1.71$/\1 1.8/' far_good.log > far.log
figures > /dev/null 2>&1 && miss "supply that did not reach the deck passed"
sed 's/^drift_point cold -40 /drift_point cold 27 /' far_good.log > far.log
figures > /dev/null 2>&1 && miss "cold end at 27 C passed"
sed 's/ 0.011 / 0.007 /' far_good.log > far.log
figures > /dev/null 2>&1 && miss "current that did not move with temperature passed"
{ cat far_good.log; grep "drift_point hot 125 1.71 0.4 " far_good.log; } > far.log
figures > /dev/null 2>&1 && miss "repeated point passed"
grep -v "hot_own_vdd" far_good.log > far.log
figures > /dev/null 2>&1 && miss "no run at the own supply passed"
echo "drift_point corner 27 1.8 1.0" >> far.log
figures > /dev/null 2>&1 && miss "short line passed"
cp far_good.log far.log
figures nofile.log > /dev/null 2>&1 && miss "missing file passed"
: > empty.log
figures empty.log empty.log > /dev/null 2>&1 && miss "empty input passed"
figures corner.log far.log > /dev/null 2>&1 || miss "good input failed after the broken ones"

# Lock mode: a target outside the band, or f that falls with vctrl, fails.
awk -v mode=lock -v target=2.6e9 -v temp=27 -v vdd=1.8 -f "$root/$awkfile" corner.log > /dev/null 2>&1 &&
    miss "target outside the band passed"
sed 's/^\(drift_point corner 27 1.8 1.1\) [^ ]*/\1 2.4e9/' corner.log > corner_bad.log
awk -v mode=lock -v target=2.49e9 -v temp=27 -v vdd=1.8 -f "$root/$awkfile" corner_bad.log > /dev/null 2>&1 &&
    miss "falling tuning passed"
awk -v mode=lock -v temp=27 -v vdd=1.8 -f "$root/$awkfile" corner.log > /dev/null 2>&1 &&
    miss "lock mode with no target passed"

# The model's keys from qvco_drift_at's figures, in Hz
(
    bench=test_drift
    fail() { echo "$bench: $*" >&2; exit 1; }
    source "$root/benches/qvco_drift.sh"
    printf "drift_vctrl_v = 0.8500\ndrift_cold_mhz = 17.31\ndrift_hot_mhz = -15.9\n" > qvco_drift_at.txt
    qvco_drift_params > params.txt
    grep -q "^drift_cold_hz = 1.731e+07$" params.txt && grep -q "^drift_hot_hz = -1.59e+07$" params.txt
) || miss "drift_cold_hz and drift_hot_hz from qvco_drift_at.txt"
(
    bench=test_drift
    fail() { echo "$bench: $*" >&2; exit 1; }
    source "$root/benches/qvco_drift.sh"
    printf "drift_cold_mhz = 17.31\n" > qvco_drift_at.txt
    qvco_drift_params > /dev/null 2>&1
) && miss "params with no hot drift passed"

[ "$failed" -eq 0 ] || { echo "qvco_drift: $failed missed" >&2; exit 1; }
echo "qvco_drift: all cases pass"
