#!/usr/bin/env bash
set -euo pipefail

bench=qvco_mismatch
source benches/bench_common.sh
source benches/qvco_fit.sh
vmid=0.85
# Quadrature windows, each 12 ns from 12 ns on: at typical the phase settles with a time
# constant near 21 ns (qvco_coupling bench).
windows="12e-9 24e-9 36e-9 48e-9"

[ -x "$meas" ] || fail "$meas is missing (make meas)"
enter_run

source "$root/benches/qvco_circuit.sh"

# BAND
# The sample's own band and control voltage for 2.5 GHz, as the band search would set them.
qvco_fit 2.5e9
band=$(awk '$1 == "band" { print $2 }' qvco_fit.txt)
vc=$(awk '$1 == "vctrl_v" { print $2 }' qvco_fit.txt)
[ -n "$band" ] && [ -n "$vc" ] || fail "qvco_fit.txt: no band or vctrl_v"
echo "band = $band"
echo "vctrl_v = $vc"

# RUN
# From reset and the quadrature kick (qvco_latched_op note); the taps, dividers and seq_det
# are those of qvco_circuit.
{
    echo "QVCO mismatch sample"
    circuit
    kick
    echo ".control"
    echo "reset"
    echo "option method=trap"
    echo "let b = $band"
    band_lines '$&b'
    echo "alter Vctrl dc = $vc"
    echo "tran 7p 48n 0 7p"
    echo "let vci = v(clk_i_p) - v(clk_i_n)"
    echo "let vcq = v(clk_q_p) - v(clk_q_n)"
    echo "wrdata out.txt vci vcq"
    echo "meas tran ql avg v(q_leads) from=40n to=48n"
    echo "let q_leads_v = ql"
    echo "echo \"q_leads_v = \$&q_leads_v\""
    echo ".endc"
    echo ".end"
} > sample.sp
run_deck sample.sp
awk 'NR == 1 { v = ($2 < 0) ? -$2 : $2; exit !(NF == 4 && v < 0.05) } END { if (NR == 0) exit 1 }' out.txt ||
    fail "out.txt: the run does not start from a balanced operating point"

# QUADRATURE
# Read at the buffer outputs as the qvco bench reads it, in each window; a Q lead is folded by
# 180 degrees, as setting swap does, and must agree with seq_det.
set -- $windows
line=matched
for w in 1 2 3; do
    a=${!w}
    b=${@:w+1:1}
    awk -v a="$a" -v b="$b" '$1 >= a && $1 <= b' out.txt > "out_w$w.txt"
    e=$("$meas" quad "out_w$w.txt" --skip "$a" | awk '$1 == "quad_error_deg" { print $3 }')
    [ -n "$e" ] || fail "window $w: no quadrature reading"
    line="$line $e"
done
echo "$line" > phases.txt
cat phases.txt
raw=$(awk -v matched_only=1 -v tol=0.05 -f "$root/benches/qvco_coupling.awk" phases.txt |
      awk '$1 == "quad_error_deg" { print $3 }')
[ -n "$raw" ] || fail "phases.txt: no settled quadrature error"
q_leads=$(awk '$1 == "q_leads_v" && $2 == "=" { print ($3 > 0.9) ? 1 : 0 }' sample.log)
[ -n "$q_leads" ] || fail "no q_leads reading"
awk -v raw="$raw" -v ql="$q_leads" 'BEGIN {
    lead = (raw > 90 || raw < -90) ? 1 : 0
    if (lead != ql) {
        print "qvco_mismatch: seq_det reads q_leads " ql " against a measured lead of " lead > "/dev/stderr"
        exit 1
    }
    printf "q_leads = %d\nquad_error_deg = %.4g\n", ql, lead ? raw - 180 : raw
}'
