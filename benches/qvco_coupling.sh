#!/usr/bin/env bash
set -euo pipefail

bench=qvco_coupling
source benches/bench_common.sh
source benches/qvco_fit.sh
vmid=0.85
# 2 fF on each node of one tank is 1 fF of differential tank capacitance.
cnode=2e-15
cdiff_ff=1
# Phase windows of the three runs, each 20 ns from 20 ns on: at slow the phase settles with a
# time constant near 80 ns.
windows="20e-9 40e-9 60e-9 80e-9"

[ -x "$meas" ] || fail "$meas is missing (make meas)"
enter_run

source "$root/benches/qvco_circuit.sh"

num() {
    awk -v k="$1" '$1 == k && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3; n++ }
                   END { exit n != 1 }' "$2" || fail "$2: no single number for $1"
}

# BAND
# The band and control voltage that give 2.5 GHz at this corner, from the shared fit.
qvco_fit 2.5e9
band=$(awk '$1 == "band" { print $2 }' qvco_fit.txt)
vc=$(awk '$1 == "vctrl_v" { print $2 }' qvco_fit.txt)
[ -n "$band" ] && [ -n "$vc" ] || fail "qvco_fit.txt: no band or vctrl_v"
echo "band = $band"
echo "vctrl_v = $vc"

# RUNS
# Matched, then cnode on each node of I, then on each node of Q, each from reset and the
# quadrature kick (qvco_latched_op note).
# The matched run also keeps the tank, tail and centre tap waves, the supply current and the
# coupling gate's bias.
{
    echo "QVCO coupling"
    circuit
    kick
    echo "Cai ip 0 1e-21"
    echo "Cbi in 0 1e-21"
    echo "Caq qp 0 1e-21"
    echo "Cbq qn 0 1e-21"
    echo ".control"
    echo "option method=trap"
    echo "let b = $band"
    band_lines '$&b'
    echo "alter Vctrl dc = $vc"
    echo "op"
    echo "let gcq_v = v(xvco.gcq)"
    echo "let tail_vdsat_v = @m.xvco.xmti.msky130_fd_pr__nfet_01v8[vdsat]"
    echo "echo \"gcq_v = \$&gcq_v\""
    echo "echo \"tail_vdsat_v = \$&tail_vdsat_v\""
    echo "destroy all"
    for run in matched on_i on_q; do
        echo "reset"
        echo "option method=trap"
        band_lines '$&b'
        echo "alter Vctrl dc = $vc"
        case $run in
            on_i) echo "alter Cai = $cnode"; echo "alter Cbi = $cnode" ;;
            on_q) echo "alter Caq = $cnode"; echo "alter Cbq = $cnode" ;;
        esac
        echo "tran 7p 80n 0 7p"
        echo "let vci = v(clk_i_p) - v(clk_i_n)"
        echo "let vcq = v(clk_q_p) - v(clk_q_n)"
        echo "wrdata ${run}_out.txt vci vcq"
        if [ "$run" = matched ]; then
            echo "let vdi = v(ip) - v(in)"
            echo "let vdq = v(qp) - v(qn)"
            echo "wrdata tank_i.txt vdi v(xvco.vsi) v(xi)"
            echo "wrdata tank_q.txt vdq v(xvco.vsq) v(xq)"
            echo "wrdata nodes.txt v(ip) v(in) v(qp) v(qn) v(xvco.vsi) v(xvco.vsq)"
            echo "meas tran pq avg i(Vddq) from=70n to=80n"
            echo "let qvco_power_mw = -1e3 * pq * $SIGNOFF_VDD"
            echo "echo \"qvco_power_mw = \$&qvco_power_mw\""
        fi
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > coupling.sp
run_deck coupling.sp
for run in matched on_i on_q; do
    awk 'NR == 1 { v = ($2 < 0) ? -$2 : $2; exit !(NF == 4 && v < 0.05) } END { if (NR == 0) exit 1 }' \
        "${run}_out.txt" || fail "${run}_out.txt: the run does not start from a balanced operating point"
done

# 2F PHASES
# The 2f of the tail and centre tap at the output peak, over the matched run's last 10 ns.
awk -v skip=70e-9 -v names="vsi xi" -f "$root/benches/qvco_2f.awk" tank_i.txt > tank_i_2f.txt ||
    fail "tank_i.txt: no 2f reading"
awk -v skip=70e-9 -v names="vsq xq" -f "$root/benches/qvco_2f.awk" tank_q.txt > tank_q_2f.txt ||
    fail "tank_q.txt: no 2f reading"
grep -v '^f_hz' tank_i_2f.txt
grep -v '^f_hz' tank_q_2f.txt
# The nearer of the two tails' 2f peaks to an output peak: 180 is at the crossings.
cat tank_i_2f.txt tank_q_2f.txt | awk '$1 ~ /^vs[iq]_2f_deg$/ { d = ($3 < 0) ? -$3 : $3; if (n++ == 0 || d < m) m = d }
    END { if (n != 2) exit 1; printf "tail_2f_from_peak_deg = %.4g\n", m }' || fail "no tail 2f phases"
f_osc=$(num f_hz tank_i_2f.txt)

# SWING AND TAIL
# Swing is the single-ended peak about the common mode, the least of the four nodes; the tail
# margin is the lowest tail voltage less the tail's vdsat.
vdsat=$(num tail_vdsat_v coupling.log)
awk -v vdsat="$vdsat" '$1 >= 70e-9 {
        for (j = 0; j < 6; j++) {
            x = $(2 * j + 2)
            if (!(j in lo) || x < lo[j]) lo[j] = x
            if (!(j in hi) || x > hi[j]) hi[j] = x
        }
        n++
    }
    END {
        if (n < 100) { print "qvco_coupling: nodes.txt has " n " samples after 70 ns" > "/dev/stderr"; exit 1 }
        s = 1e9
        for (j = 0; j < 4; j++) if ((hi[j] - lo[j]) / 2 < s) s = (hi[j] - lo[j]) / 2
        t = (lo[4] < lo[5]) ? lo[4] : lo[5]
        printf "swing_v = %.4g\ntail_min_v = %.4g\ntail_margin_v = %.4g\n", s, t, t - vdsat
    }' nodes.txt || fail "nodes.txt: no swing"
grep -E "^(qvco_power_mw|tail_vdsat_v) = " coupling.log

# RING GAIN
# The ring vsi -> M3b -> vsq -> M3a -> vsi opened at M3b's gate, which a source drives at its
# operating point; the gain is gcq's answer, at 2f and at its highest from 1 to 12 GHz. The
# opened gate no longer loads gcq, which reads the gain about 6% high.
gcq=$(num gcq_v coupling.log)
awk '/^\.subckt qvco /, /^\.ends qvco/' "$SIGNOFF_NETLIST" |
    sed -e 's/^\.subckt qvco \(.*\)$/.subckt qvco_ring \1 gx/' -e 's/^\.ends qvco/.ends qvco_ring/' \
        -e 's/^\(XM3b [^ ]*\) gcq /\1 gx /' > qvco_ring.sp
[ "$(grep -c '^XM3b [^ ]* gx ' qvco_ring.sp)" -eq 1 ] || fail "qvco_ring.sp: M3b's gate on gcq not found"
{
    echo "QVCO coupling ring"
    circuit | sed 's/^\(Xvco .*\) ibq qvco$/\1 ibq gx qvco_ring/'
    echo ".include qvco_ring.sp"
    echo "Vgx gx 0 dc $gcq ac 1"
    echo ".control"
    echo "let b = $band"
    band_lines '$&b'
    echo "alter Vctrl dc = $vc"
    echo "op"
    echo "ac lin 111 1e9 12e9"
    echo "let ring = mag(v(xvco.gcq))"
    echo "meas ac ring_gain_max max ring"
    echo "meas ac ring_gain_2f find ring at=$(awk -v f="$f_osc" 'BEGIN { printf "%.6g", 2 * f }')"
    echo ".endc"
    echo ".end"
} > ring.sp
grep -q ' gx qvco_ring$' ring.sp || fail "ring.sp: the oscillator line was not replaced"
run_deck ring.sp
for k in ring_gain_2f ring_gain_max; do
    awk -v k="$k" '$1 == k && $2 == "=" { printf "%s = %.4g\n", k, $3 }' ring.log | grep . || fail "ring.log: no $k"
done

# QUADRATURE
# Read at the buffer outputs as the qvco bench reads it, in each window.
set -- $windows
: > phases.txt
for run in matched on_i on_q; do
    line=$run
    for w in 1 2 3; do
        a=${!w}
        b=${@:w+1:1}
        awk -v a="$a" -v b="$b" '$1 >= a && $1 <= b' "${run}_out.txt" > "${run}_w$w.txt"
        e=$("$meas" quad "${run}_w$w.txt" --skip "$a" | awk '$1 == "quad_error_deg" { print $3 }')
        [ -n "$e" ] || fail "$run window $w: no quadrature reading"
        line="$line $e"
    done
    echo "$line" >> phases.txt
done
cat phases.txt
awk -v cdiff_ff="$cdiff_ff" -v tol=0.05 -f "$root/benches/qvco_coupling.awk" phases.txt > coupling.txt ||
    fail "phases.txt: no coupling figure"
cat coupling.txt
