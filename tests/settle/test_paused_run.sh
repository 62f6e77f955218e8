#!/usr/bin/env bash
set -u

meas=${1:-build/bin/rqs_meas}
work=${2:-build/tests/settle}/paused
mkdir -p "$work"
source tests/check.sh
source benches/settle_pause.sh
cat > "$work/.spiceinit" <<'INIT'
set num_threads=1
INIT

# DECKS
# ref rises through 0.9 V at 2.5 ns + k * 10 ns, and fdiv cycle k's lag later, both in 100 ps.
# `run_case NAME TSTOP LAG` runs the paused transient on them to TSTOP seconds; LAG is an awk
# expression for cycle k's lag in seconds.
run_case() {
    local name=$1 tstop=$2 lag=$3
    {
        echo "paused run case $name"
        echo "Vref ref 0 pulse(0 1.8 2.45n 100p 100p 4.9n 10n)"
        awk -v tstop="$tstop" 'BEGIN {
            printf "Vdiv fdiv 0 pwl(0 0"
            for (k = 0; 2.5e-9 + k * 1e-8 + 6e-9 < tstop; k++) {
                t = 2.5e-9 + k * 1e-8 + ('"$lag"')
                printf "\n+ %.15e 0 %.15e 1.8 %.15e 1.8 %.15e 0", t - 5e-11, t + 5e-11, t + 4.85e-9, t + 4.95e-9
            }
            print ")"
        }'
        echo "Rref ref 0 1k"
        echo "Rdiv fdiv 0 1k"
        echo ".control"
        echo "set noaskquit"
        paused_tran 10p "$tstop" 1n 0.9 20p 10n 200 2.1075u 0.1u
        echo "wrdata ref.txt v(ref)"
        echo "wrdata fdiv.txt v(fdiv)"
        echo ".endc"
        echo ".end"
    } > "$work/$name.sp"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1 &&
        mv ref.txt "$name.ref.txt" && mv fdiv.txt "$name.fdiv.txt")
}

# Time of the run's last point, from the control block's own line.
run_end() {
    awk '/^paused run: ends at/ { t = $5; n++ } END { if (n != 1) exit 1; print t }' "$work/$1.log"
}

# `ends_in NAME LOW HIGH WHAT` checks the run's end.
ends_in() {
    local end
    if ! end=$(run_end "$1"); then
        check "$4" "no end line in $1.log"
    elif awk -v t="$end" -v low="$2" -v high="$3" 'BEGIN { exit !(t >= low && t <= high) }'; then
        check "$4" ok
    else
        check "$4" "ends at $end s"
    fi
}

# `settles_at NAME LOW HIGH WHAT`: the bench's own measurement of the written data.
settles_at() {
    local name=$1
    if "$meas" crossings "$work/$name.ref.txt" --level 0.9 > "$work/$name.ref_edges.txt" &&
        "$meas" crossings "$work/$name.fdiv.txt" --level 0.9 > "$work/$name.fdiv_edges.txt" &&
        awk -f benches/phase_error.awk "$work/$name.ref_edges.txt" "$work/$name.fdiv_edges.txt" \
            > "$work/$name.error.txt" &&
        "$meas" settle "$work/$name.error.txt" --window 100 --tol 20 > "$work/$name.settle.txt"; then
        awk -v low="$2" -v high="$3" '$1 == "settle_time_us" { t = $3; n++ }
            END { exit !(n == 1 && t >= low && t <= high) }' "$work/$name.settle.txt" &&
            check "$4" ok || check "$4" "$(cat "$work/$name.settle.txt")"
    else
        check "$4" "no figure from the written data"
    fi
}

# DECAY
# The lag falls by 3% a cycle from 1 ns, so cycle 129 (19.6 ps) is the first inside 20 ps for
# good and cycle 328 the 200th. Its edge is read at the first pause after 3.2895 us.
run_case decay 6e-6 '1e-9 * 0.97 ^ k'
ends_in decay 3.3075e-6 3.3085e-6 "decaying lag ends at the pause after 200 cycles inside"
settles_at decay 1.29249 1.29251 "decaying lag settles at cycle 129, 1.2925 us"

# SIGN
run_case lead 6e-6 '-1e-9 * 0.97 ^ k'
ends_in lead 3.3075e-6 3.3085e-6 "decaying lead ends as the lag does"

# TOLERANCE
# 15 ps and a 19.5 ps lead are inside from the first cycle, 20.5 and 25 ps never: the edges are
# read to well under the 0.5 ps between, as meas prints times to 1 ps at a few us.
run_case inside 3e-6 '15e-12'
ends_in inside 2.1075e-6 2.1085e-6 "15 ps ends at the first pause"
run_case edge_in 3e-6 '-19.5e-12'
ends_in edge_in 2.1075e-6 2.1085e-6 "19.5 ps early ends at the first pause"
run_case edge_out 3e-6 '20.5e-12'
ends_in edge_out 3e-6 3e-6 "20.5 ps runs to the end"
run_case outside 3e-6 '25e-12'
ends_in outside 3e-6 3e-6 "25 ps runs to the end"

# EXCURSION
# Cycle 250 at 30 ps starts the count again from cycle 251, so the 200th is cycle 450.
run_case excursion 6e-6 '(k == 250 ? 30e-12 : 1e-9 * 0.97 ^ k)'
ends_in excursion 4.6075e-6 4.6085e-6 "one cycle outside restarts the count"
settles_at excursion 2.51249 2.51251 "the figure follows the excursion, 2.5125 us"

# NO DIVIDED CLOCK
# Every meas fails, so the run goes to its end and the log carries the failure.
{
    sed -n '1,2p' "$work/inside.sp"
    echo "Vdiv fdiv 0 0"
    sed -n '/^Rref/,$p' "$work/inside.sp"
} > "$work/flat.sp"
(cd "$work" && ngspice -b flat.sp > flat.log 2>&1)
ends_in flat 3e-6 3e-6 "no divided edge runs to the end"
grep -q -E "Error|failed" "$work/flat.log" && check "no divided edge leaves an error in the log" ok ||
    check "no divided edge leaves an error in the log" "no error line"

[ $failed -eq 0 ]
