#!/usr/bin/env bash
set -euo pipefail

bench=qvco_mismatch
source benches/bench_common.sh
source benches/qvco_fit.sh
vmid=0.85
# The run goes on in 24 ns segments, 96 to 144 ns, until two Aitken estimates of Q's final lag
# agree within 0.3 degree (qvco_track.sh); its last three segments are the quadrature windows.
# A window from 0 ns holds the kick's own transient, and seed 18 failed on it at 72 ns.
# The samples settle with time constants of 40 to 80 ns, so a window's step shrinks to 0.55 to
# 0.75 of the one before, within the 0.8 that the Aitken reading allows.
seg=24e-9
# A 14 ps step moved seed 1's lag by 2 degrees and left it unsettled (qvco_mismatch_settling note).
step=7p

[ -x "$meas" ] || fail "$meas is missing (make meas)"
enter_run

source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_track.sh"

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
    echo "stop when time > $seg"
    echo "tran $step 144n 0 $step"
    track_lines "$seg" 1 4 6 0.3 estimate
    echo "wrdata out.txt vci vcq"
    echo "let ql_from = trk_end - 8n"
    echo "meas tran ql avg v(q_leads) from=\$&ql_from to=\$&trk_end"
    echo "let q_leads_v = ql"
    echo "echo \"q_leads_v = \$&q_leads_v\""
    echo "echo \"run_end_s = \$&trk_end\""
    echo ".endc"
    echo ".end"
} > sample.sp
run_deck sample.sp
awk 'NR == 1 { v = ($2 < 0) ? -$2 : $2; exit !(NF == 4 && v < 0.05) } END { if (NR == 0) exit 1 }' out.txt ||
    fail "out.txt: the run does not start from a balanced operating point"

# QUADRATURE
# Read at the buffer outputs as the qvco bench reads it, in each of the last three segments; a Q
# lead is folded by 180 degrees, as setting swap does, and must agree with seq_det.
# ngspice's progress lines end in a carriage return, and an echo may follow one on its line.
tr '\r' '\n' < sample.log > sample_lines.txt
end=$(awk '$1 == "run_end_s" && $2 == "=" { print $3 }' sample_lines.txt)
[ -n "$end" ] || fail "sample.log: no run_end_s"
grep "^track " sample_lines.txt || fail "sample.log: no track lines"
awk -v e="$end" 'BEGIN { printf "run_ns = %.4g\n", e * 1e9 }'

line=matched
for w in 1 2 3; do
    a=$(awk -v e="$end" -v s="$seg" -v w="$w" 'BEGIN { printf "%.6e", e - (4 - w) * s }')
    b=$(awk -v e="$end" -v s="$seg" -v w="$w" 'BEGIN { printf "%.6e", e - (3 - w) * s }')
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
q_leads=$(awk '$1 == "q_leads_v" && $2 == "=" { print ($3 > 0.9) ? 1 : 0 }' sample_lines.txt)
[ -n "$q_leads" ] || fail "no q_leads reading"
awk -v raw="$raw" -v ql="$q_leads" 'BEGIN {
    lead = (raw > 90 || raw < -90) ? 1 : 0
    if (lead != ql) {
        print "qvco_mismatch: seq_det reads q_leads " ql " against a measured lead of " lead > "/dev/stderr"
        exit 1
    }
    printf "q_leads = %d\nquad_error_deg = %.4g\n", ql, lead ? raw - 180 : raw
}'
