#!/usr/bin/env bash
set -euo pipefail

bench=qvco_start
source benches/bench_common.sh
vmid=0.85
# The sequencer holds the middle band and vmid while it waits (logic, state START).
band=8
# Enable's 50% point at the source; every start time is counted from it.
t_en=1.1e-9
# Kicks 20 ns after enable, while the tail current still rises (tail_at_kick_*_pct, about 31%
# of its running value at typical).
t_kick=21.1e-9
# A quarter period at 2.5 GHz
quarter=100e-12
# Deliberate offset of the in-phase start, 0.9 degrees at 2.5 GHz
nudge=1e-12
# A 14 ps step moves the lag between the cores (qvco_mismatch_settling note).
step=7p
# Segments of 60 ns, 3 to 30 of them. A run stops once two Aitken estimates of the final lag
# agree within 0.1 degree and the lag is within 0.5 degree of them (qvco_track.sh). At slow the
# lag settles with about 190 ns: a 40 ns segment shrinks the step to 0.81, past the 0.8 that
# the estimate allows, and 60 ns to 0.73.
seg=60e-9
seg_min=3
seg_max=30

[ -x "$meas" ] || fail "$meas is missing (make meas)"
enter_run

source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_track.sh"

# START-UP
# The bias block from its enable, as in the PLL; enable comes from a logic buffer. Each tank
# gets a 20 fC kick in place of noise, the same on I and Q. Vctrl stands for the pump's preset,
# already at vmid. Three starts in one ngspice process, each from reset:
#   inphase  I and Q kicked together, Q 1 ps later
#   qlag     Q kicked a quarter period after I
#   qlead    Q kicked a quarter period before I
starts="inphase qlag qlead"
kick_times() {
    awk -v s="$1" -v k="$t_kick" -v q="$quarter" -v n="$nudge" 'BEGIN {
        if (s == "inphase") printf "%.6e %.6e", k, k + n
        else if (s == "qlag") printf "%.6e %.6e", k, k + q
        else if (s == "qlead") printf "%.6e %.6e", k + q, k
        else exit 1
    }'
}
{
    echo "QVCO start-up"
    circuit 0
    cat <<EOF
* BIAS BLOCK
* Its cp and c2c outputs see about a receiver diode's 0.8 V.
Ven_src en_src 0 pulse(0 {vdd} 1n 200p 200p 1 2)
Ren en_src en_in 50
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbias vdd 0 en 0 0 bias_vpre ibq bias_cp ibbi ibbq ibti ibtq ibsd ibdi bias_c2c ibdq bias
Rbias_cp bias_cp 0 40k
Rbias_c2c bias_c2c 0 40k

* KICKS
.param tki=$t_kick tkq=$t_kick
Iki in ip pulse(0 1m {tki} 10p 10p 10p 1)
Ikq qn qp pulse(0 1m {tkq} 10p 10p 10p 1)

EOF
    echo ".control"
    for s in $starts; do
        read -r tki tkq <<< "$(kick_times "$s")"
        echo "alterparam tki = $tki"
        echo "alterparam tkq = $tkq"
        echo "reset"
        echo "option method=trap"
        echo "let b = $band"
        band_lines '$&b'
        echo "stop when time > $seg"
        echo "tran $step $(awk -v s="$seg" -v n="$seg_max" 'BEGIN { printf "%.6e", s * n }') 0 $step"
        echo "echo \"start $s\""
        track_lines "$seg" 1 "$seg_min" "$seg_max" 0.1 band
        echo "wrdata start_${s}_i.txt vci"
        echo "wrdata start_${s}_q.txt vcq"
        echo "let ql_from = trk_end - 8n"
        echo "meas tran ql avg v(q_leads) from=\$&ql_from to=\$&trk_end"
        echo "meas tran iq_kick find i(Vddq) at=$t_kick"
        echo "meas tran iq_end avg i(Vddq) from=\$&ql_from to=\$&trk_end"
        echo "let tail_pct = 100 * iq_kick / iq_end"
        echo "echo \"result $s \$&trk_end \$&ql \$&tail_pct \$&trk_final \$&trk_steady\""
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > start.sp
run_deck start.sp

# READING
# For each start: time from enable to quadrature within 1 degree of the estimated final lag
# (qvco_start.awk), the order from that lag, and seq_det's q_leads against it. ngspice's
# progress lines end in a carriage return, and an echo may follow one on its line.
tr '\r' '\n' < start.log > start_lines.txt
: > starts.txt
for s in $starts; do
    read -r end ql tail lag steady <<< "$(awk -v s="$s" '$1 == "result" && $2 == s { print $3, $4, $5, $6, $7 }' start_lines.txt)"
    [ -n "${steady:-}" ] || fail "start.log: no result for $s"
    [ "$steady" = 1 ] || fail "$s: Q's lag after I not steady in $(awk -v e="$end" 'BEGIN { print e * 1e9 }') ns"
    final=$(awk -v l="$lag" 'BEGIN { printf "%.4f", (l > 180) ? l - 270 : l - 90 }')
    "$meas" crossings "start_${s}_i.txt" --level 0 --skip "$t_en" > "start_${s}_i_rising.txt"
    "$meas" crossings "start_${s}_q.txt" --level 0 --skip "$t_en" > "start_${s}_q_rising.txt"
    t=$(awk -v t0="$t_en" -v tol=1 -v final="$final" -f "$root/benches/qvco_start.awk" \
            "start_${s}_i_rising.txt" "start_${s}_q_rising.txt" |
        awk '$1 == "qvco_start_ns" && $2 == "=" { print $3 }')
    [ -n "$t" ] || fail "$s: no start time"
    echo "$s $t $lag $ql $end $tail" >> starts.txt
done
awk -v vdd="$SIGNOFF_VDD" -f "$root/benches/qvco_starts.awk" starts.txt
