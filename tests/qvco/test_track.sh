#!/usr/bin/env bash
set -euo pipefail

# Runs track_lines (benches/qvco_track.sh) in plain ngspice on buffer outputs drawn by behavioural
# sources: I at 2.5 GHz, Q lagging by a lag of known course.
out=$1
mkdir -p "$out"
root=$PWD
cd "$out"
source "$root/tests/check.sh"
fail() { echo "FAIL: $*" >&2; exit 1; }
source "$root/benches/qvco_track.sh"

# case NAME LAG_EXPR SEG FROM MIN MAX TOL MODE: prints "SEGMENTS LAG STEADY"
run_case() {
    local name=$1 lag=$2 seg=$3
    {
        echo "track $name"
        echo "Bip clk_i_p 0 v = 0.3 * sin(2 * pi * 2.5e9 * time)"
        echo "Vin clk_i_n 0 0"
        echo "Bqp clk_q_p 0 v = 0.3 * sin(2 * pi * 2.5e9 * time - ($lag) * pi / 180)"
        echo "Vqn clk_q_n 0 0"
        echo "R1 clk_i_p 0 1k"
        echo "R2 clk_q_p 0 1k"
        echo ".control"
        echo "set num_threads=1"
        echo "stop when time > $seg"
        echo "tran 4p $(awk -v s="$seg" -v n="$6" 'BEGIN { printf "%.6e", s * n }') 0 4p"
        track_lines "$seg" "$4" "$5" "$6" "$7" "$8"
        echo "echo \"result \$&trk_seg \$&trk_lag \$&trk_steady\""
        echo "echo \"final \$&trk_final\""
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "ngspice failed"; return; }
    if grep -q -i "error\|failed" "$name.log"; then echo "ngspice error"; return; fi
    awk '$1 == "result" { print $2, $3, $4 }' "$name.log"
}

within() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { exit !(a - b <= t && b - a <= t) }'; }

# 30 degrees that decay with 20 ns about 90, 12 ns segments. The remainder 30 exp(-t / 20 ns)
# falls to 0.1 degree after 114 ns; the readings sit about 5 ns before a segment's end, so the
# run stops at segment 10 (120 ns), and at 90.1 or nearer.
read -r n lag st <<< "$(run_case settle '90 + 30 * exp(-time / 20n)' 12e-9 1 3 20 0.1 remainder)"
[ "$st" = 1 ] && [ "$n" = 10 ] && within "$lag" 90.12 0.06 &&
    check "remainder stop, Q lagging" ok || check "remainder stop, Q lagging" "segment $n, lag $lag, steady $st"

# The same about 270, from below: Q leads.
read -r n lag st <<< "$(run_case lead '270 - 30 * exp(-time / 20n)' 12e-9 1 3 20 0.1 remainder)"
[ "$st" = 1 ] && [ "$n" = 10 ] && within "$lag" 269.88 0.06 &&
    check "remainder stop, Q leading" ok || check "remainder stop, Q leading" "segment $n, lag $lag, steady $st"

# Estimate mode stops once two Aitken estimates agree, long before the lag itself is steady:
# each estimate is exact for an exponential, so at segment 4, the earliest allowed.
read -r n lag st <<< "$(run_case est '90 - 20 * exp(-time / 40n)' 24e-9 1 4 6 0.3 estimate)"
[ "$st" = 1 ] && [ "$n" = 4 ] && check "estimate stop" ok || check "estimate stop" "segment $n, lag $lag, steady $st"

# Band mode, as the start bench: 30 degrees that decay with 170 ns, as at slow, in 40 ns
# segments. The estimates are exact from the start, so the run stops once the lag, read about
# 5 ns before a segment's end, is within 0.5 degree: 170 ns * ln(60) = 696 ns, segment 18.
read -r n lag st <<< "$(run_case band '90 + 30 * exp(-time / 170n)' 40e-9 1 3 40 0.1 band)"
[ "$st" = 1 ] && [ "$n" = 18 ] && check "band stop" ok || check "band stop" "segment $n, lag $lag, steady $st"
final=$(awk '$1 == "final" { print $2 }' band.log)
within "${final:-x}" 90 0.05 && check "band final" ok || check "band final" "final ${final:-none}"

# A sample that settles 20 degrees from quadrature stops as well.
read -r n lag st <<< "$(run_case far '70 + 15 * exp(-time / 40n)' 24e-9 1 3 6 0.3 estimate)"
[ "$st" = 1 ] && [ "$n" = 4 ] && check "estimate stop, 20 degrees off" ok ||
    check "estimate stop, 20 degrees off" "segment $n, lag $lag, steady $st"

# A lag that drifts by 0.5 degree every 12 ns never settles and runs to the last segment.
read -r n lag st <<< "$(run_case drift '90 + 0.5 * time / 12n' 12e-9 1 3 8 0.1 remainder)"
[ "$st" = 0 ] && [ "$n" = 8 ] && check "drift never steady" ok || check "drift never steady" "segment $n, steady $st"

# Near in phase the lag moves slowly but is not quadrature: 2 degrees that grow with 200 ns.
read -r n lag st <<< "$(run_case inphase '2 * exp(time / 200n)' 12e-9 1 3 8 0.1 remainder)"
[ "$st" = 0 ] && [ "$n" = 8 ] && check "in phase never steady" ok || check "in phase never steady" "segment $n, steady $st"

# A lag that stays within a degree of 0 reads near 0, not an average of 1 and 359 degrees.
read -r n lag st <<< "$(run_case zero '0.5 + 0.2 * sin(2 * pi * time / 3n)' 12e-9 1 3 3 0.1 remainder)"
within "$lag" 0.5 0.3 && check "lag near 0 wraps" ok || check "lag near 0 wraps" "lag $lag"

# A Q that never crosses voids the run (a failed measure).
res=$(run_case dead '90' 12e-9 1 3 4 0.1 remainder | sed 's/.*/&/')
sed -i 's/^Bqp .*/Vqp clk_q_p 0 0.1/' dead.sp
ngspice -b dead.sp > dead.log 2>&1 || true
grep -q -i "failed\|error" dead.log && check "no Q edges fail" ok || check "no Q edges fail" "no failure in the log"

# A wrong mode fails in the shell.
( track_lines 12e-9 1 3 4 0.1 nomode > /dev/null 2>&1 ) && check "bad mode fails" "passed" || check "bad mode fails" ok

exit $failed
