#!/usr/bin/env bash
set -u

work=${1:-build/tests/settle}/mmd_stop
mkdir -p "$work"
source tests/check.sh
bench=test_mmd_delay_stop
source benches/bench_common.sh
half=0.9
cat > "$work/.spiceinit" <<'INIT'
set num_threads=1
INIT

# DECKS
# out from 0 V, rising through 0.9 V at each time of RISES and falling 3 ns later, in 100 ps.
# `run_case NAME RISES` runs the MMD delay run on it and reads the second rise as the benches do.
run_case() {
    local name=$1 rises=$2
    {
        echo "MMD delay stop case $name"
        awk -v rises="$rises" 'BEGIN {
            n = split(rises, r, " ")
            printf "Vout out 0 pwl(0 0"
            for (i = 1; i <= n; i++)
                printf "\n+ %.6e 0 %.6e 1.8 %.6e 1.8 %.6e 0", r[i] - 5e-11, r[i] + 5e-11, r[i] + 2.95e-9, r[i] + 3.05e-9
            print ")"
        }'
        echo "Rout out 0 1k"
        echo ".control"
        echo "set noaskquit"
        mmd_delay_tran
        echo "let t_end = time[length(time) - 1]"
        echo 'echo "t_end $&t_end"'
        echo "let t_out = -1"
        echo "meas tran t_out when v(out)=$half rise=2"
        echo 'echo "t_out $&t_out"'
        echo ".endc"
        echo ".end"
    } > "$work/$name.sp"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}
value() {
    awk -v key="$2" '$1 == key && NF == 2 { print $2 }' "$work/$1.log"
}
within() {
    awk -v x="$1" -v lo="$2" -v hi="$3" 'BEGIN { exit !(x != "" && x >= lo && x <= hi) }' && echo ok || echo "$1 not in $2 to $3"
}

# CASES
# Two rises: the run ends on the sample after the second, which the measure then reads.
run_case two "7e-9 17e-9 27e-9"
check "two rises: the run ends within a step after the second" "$(within "$(value two t_end)" 17e-9 17.01e-9)"
check "two rises: the second rise reads 17 ns" "$(within "$(value two t_out)" 16.999e-9 17.001e-9)"

# A late first rise, as at slow: the stops follow the edges, not a time.
run_case late "30e-9 40e-9"
check "late rises: the run ends after 40 ns" "$(within "$(value late t_end)" 40e-9 40.01e-9)"
check "late rises: the second rise reads 40 ns" "$(within "$(value late t_out)" 39.999e-9 40.001e-9)"

# One rise: the run goes to 50 ns and the measure fails, as a run with no second edge did.
run_case one "7e-9"
check "one rise: the run goes to 50 ns" "$(within "$(value one t_end)" 49.99e-9 50.01e-9)"
check "one rise: no second rise is read" "$(within "$(value one t_out)" -1 -1)"

[ "$failed" -eq 0 ]
