#!/usr/bin/env bash
set -euo pipefail

# benches/qvco_starts.awk on hand-made start lines.
out=$1
mkdir -p "$out"
root=$PWD
cd "$out"
source "$root/tests/check.sh"
awkfile=$root/benches/qvco_starts.awk

get() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$2"; }

# The worst start is the largest in either order, and q_leads follows the lag.
printf 'inphase 310 90.4 0.1 4e-7 99\nqlag 120 90.3 0.2 2e-7 99\nqlead 150 270.2 1.7 2e-7 99\n' > a.txt
awk -v vdd=1.8 -f "$awkfile" a.txt > a.out
[ "$(get start_us a.out)" = 0.31 ] && check "worst start, largest first" ok || check "worst start, largest first" "$(get start_us a.out)"
printf 'qlag 120 90.3 0.2 2e-7 99\nqlead 150 270.2 1.7 2e-7 99\ninphase 310 90.4 0.1 4e-7 99\n' > b.txt
awk -v vdd=1.8 -f "$awkfile" b.txt > b.out
[ "$(get start_us b.out)" = 0.31 ] && check "worst start, largest last" ok || check "worst start, largest last" "$(get start_us b.out)"
[ "$(get q_leads_agreement a.out)" = 1 ] && [ "$(get order_qlead a.out)" = 1 ] && [ "$(get order_qlag a.out)" = 0 ] &&
    check "orders agree" ok || check "orders agree" "$(cat a.out | tr '\n' ' ')"

# seq_det reading low while Q leads, or high while Q lags, is a disagreement.
printf 'qlag 120 90.3 0.2 2e-7 99\nqlead 150 270.2 0.3 2e-7 99\n' > c.txt
awk -v vdd=1.8 -f "$awkfile" c.txt > c.out
[ "$(get q_leads_agreement c.out)" = 0 ] && check "swapped reading, Q leads" ok || check "swapped reading, Q leads" "agreement $(get q_leads_agreement c.out)"
printf 'qlag 120 90.3 1.6 2e-7 99\n' > d.txt
awk -v vdd=1.8 -f "$awkfile" d.txt > d.out
[ "$(get q_leads_agreement d.out)" = 0 ] && check "swapped reading, Q lags" ok || check "swapped reading, Q lags" "agreement $(get q_leads_agreement d.out)"

# A lag far from quadrature, a garbled, short or repeated line, a missing file or vdd fail.
printf 'inphase 310 12 0.1 4e-7 99\n' > e.txt
awk -v vdd=1.8 -f "$awkfile" e.txt > /dev/null 2>&1 && check "no quadrature fails" passed || check "no quadrature fails" ok
printf 'inphase 3x0 90 0.1 4e-7 99\n' > f.txt
awk -v vdd=1.8 -f "$awkfile" f.txt > /dev/null 2>&1 && check "garbled fails" passed || check "garbled fails" ok
printf 'inphase 310 90 0.1 4e-7\n' > g.txt
awk -v vdd=1.8 -f "$awkfile" g.txt > /dev/null 2>&1 && check "short line fails" passed || check "short line fails" ok
printf 'qlag 120 90.3 0.2 2e-7 99\nqlag 121 90.3 0.2 2e-7 99\n' > h.txt
awk -v vdd=1.8 -f "$awkfile" h.txt > /dev/null 2>&1 && check "repeated start fails" passed || check "repeated start fails" ok
: > i.txt
awk -v vdd=1.8 -f "$awkfile" i.txt > /dev/null 2>&1 && check "no starts fails" passed || check "no starts fails" ok
awk -v vdd=1.8 -f "$awkfile" nofile.txt > /dev/null 2>&1 && check "missing file fails" passed || check "missing file fails" ok
awk -f "$awkfile" a.txt > /dev/null 2>&1 && check "no vdd fails" passed || check "no vdd fails" ok

exit $failed
