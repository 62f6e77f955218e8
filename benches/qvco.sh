#!/usr/bin/env bash
set -euo pipefail

bench=qvco
source benches/bench_common.sh
vmid=0.85
vlo=0.4
vhi=1.3
tlen=4.5n

[ -x "$meas" ] || fail "$meas is missing (make meas)"
enter_run

freq_of() {
    local f
    awk 'NR == 1 { v = ($2 < 0) ? -$2 : $2; exit !(NF == 2 && v < 0.05) } END { if (NR == 0) exit 1 }' "$1" ||
        fail "$1: the run does not start from a balanced operating point"
    f=$("$meas" freq "$1" --skip "$2" | awk '$1 == "freq_hz" { print $3 }')
    [ -n "$f" ] || fail "$1: no frequency"
    echo "$f"
}

# CIRCUIT, KICK AND BAND SOURCES
source "$root/benches/qvco_circuit.sh"

# TUNING TABLE
# Every run starts from reset: an operating point searched from the last run's end state can
# land on a false one with the tanks latched (qvco_latched_op note).
# One run from the operating point for each band and control voltage: the varactor gates then
# start at their bias, which a ramp or a step would leave behind by their 6 ns time constant.
# The step gives 50 points a cycle at the band's highest frequency at fast.
# The frequency is read from 3 ns to the run's end at 4.5 ns; runs to 6 ns read up to 0.8 MHz
# higher or lower, from the slow drift that settle_offset_mhz measures.
# Device bypass stays off: at fast it finds an operating point with the bias mirrors off.
# Only the vectors read are saved.
{
    echo "QVCO tuning table"
    circuit
    kick
    echo ".control"
    echo "option method=trap"
    for b in $(seq 0 15); do
        step=$(awk -v b="$b" 'BEGIN { printf "%.3gp", 1e12 / (50 * (3.0e9 - 35e6 * b)) }')
        echo "let b = $b"
        echo "foreach vc $vlo $vmid $vhi"
        echo "  reset"
        echo "  option method=trap"
        echo "  save ip in"
        band_lines '$&b'
        echo "  alter Vctrl dc = \$vc"
        echo "  tran $step $tlen 0 $step"
        echo "  let vdi = v(ip) - v(in)"
        echo "  wrdata tune_${b}_{\$vc}.txt vdi"
        echo "  destroy all"
        echo "end"
    done
    echo ".endc"
    echo ".end"
} > tune.sp
run_deck tune.sp
stage_cpu tune

: > bands.txt
for b in $(seq 0 15); do
    echo "$b $(freq_of "tune_${b}_${vlo}.txt" 3e-9) $(freq_of "tune_${b}_${vhi}.txt" 3e-9)" \
         "$(freq_of "tune_${b}_${vmid}.txt" 3e-9)" >> bands.txt
done
# band_margin_mhz is the rule from before the lock window check (step/2 + one count + 6.25 MHz
# about f(vmid)); the qvco_drift bench's margin_with_drift_mhz replaces it.
"$meas" bands bands.txt

# The band whose f(vmid) is nearest 2.5 GHz carries the gain and quadrature runs.
band=$(awk '{ d = $4 - 2.5e9; if (d < 0) d = -d; if (NR == 1 || d < best) { best = d; b = $1 } }
            END { print b }' bands.txt)
echo "quad_band = $band"

# GAIN AND QUADRATURE
# Two more control voltages in that band give the local gain with the table's three. The
# quadrature run is long enough to read the settled frequency, which the table's 3 to 4.5 ns
# window reads low by settle_offset_mhz.
gain_vcs="0.625 1.075"
{
    echo "QVCO gain and quadrature"
    circuit
    kick
    echo ".control"
    echo "option method=trap"
    echo "let b = $band"
    echo "foreach vc $gain_vcs"
    echo "  reset"
    echo "  option method=trap"
    echo "  save ip in"
    band_lines '$&b'
    echo "  alter Vctrl dc = \$vc"
    echo "  tran 7p $tlen 0 7p"
    echo "  let vdi = v(ip) - v(in)"
    echo "  wrdata gain_{\$vc}.txt vdi"
    echo "  destroy all"
    echo "end"
    echo "reset"
    echo "option method=trap"
    echo "save ip in clk_i_p clk_i_n clk_q_p clk_q_n q_leads vddq#branch"
    band_lines '$&b'
    echo "alter Vctrl dc = $vmid"
    echo "tran 7p 30n 0 7p"
    echo "let vci = v(clk_i_p) - v(clk_i_n)"
    echo "let vcq = v(clk_q_p) - v(clk_q_n)"
    echo "wrdata quad_out.txt vci vcq"
    echo "let vti = v(ip) - v(in)"
    echo "wrdata quad_tank.txt vti"
    echo "meas tran pq avg i(Vddq) from=20n to=30n"
    echo "meas tran ql avg v(q_leads) from=25n to=30n"
    echo "let qvco_power_mw = -1e3 * pq * $SIGNOFF_VDD"
    echo "let q_leads_v = ql"
    echo "echo \"qvco_power_mw = \$&qvco_power_mw\""
    echo "echo \"q_leads_v = \$&q_leads_v\""
    echo "destroy all"
    echo "reset"
    band_lines '$&b'
    echo "alter Vctrl dc = $vmid"
    echo "op"
    echo "ac lin 1 1e6 1e6"
    echo "let cvar_pf = -1e12 * imag(i(Vctrl)) / (2 * pi * 1e6)"
    echo "echo \"cvar_pf = \$&cvar_pf\""
    echo ".endc"
    echo ".end"
} > gain.sp
run_deck gain.sp
stage_cpu gain
grep -E "^(qvco_power_mw|cvar_pf) = " gain.log

awk -v b="$band" '$1 == b { print "0.4", $2; print "0.85", $4; print "1.3", $3 }' bands.txt > gain.txt
for vc in $gain_vcs; do
    echo "$vc $(freq_of "gain_${vc}.txt" 3e-9)" >> gain.txt
done
sort -g gain.txt -o gain.txt
[ "$(wc -l < gain.txt)" -eq 5 ] || fail "gain table has $(wc -l < gain.txt) points, need 5"
awk 'NR > 1 { k = ($2 - f) / ($1 - v) / 1e6; if (NR == 2 || k < lo) lo = k; if (NR == 2 || k > hi) hi = k }
     { v = $1; f = $2 }
     END { printf "kvco_min_mhz_v = %.4g\nkvco_max_mhz_v = %.4g\n", lo, hi }' gain.txt

f_settled=$(freq_of quad_tank.txt 20e-9)
awk -v b="$band" -v fs="$f_settled" '$1 == b { printf "settle_offset_mhz = %.4g\n", (fs - $4) / 1e6 }' bands.txt

raw=$("$meas" quad quad_out.txt --skip 20e-9 | awk '$1 == "quad_error_deg" { print $3 }')
[ -n "$raw" ] || fail "no quadrature reading"
q_leads=$(awk '$1 == "q_leads_v" { print ($3 > 0.9) ? 1 : 0 }' gain.log)
[ -n "$q_leads" ] || fail "no q_leads reading"
awk -v raw="$raw" -v ql="$q_leads" 'BEGIN {
    lead = (raw > 90 || raw < -90) ? 1 : 0
    if (lead != ql) {
        print "qvco: seq_det reads q_leads " ql " against a measured lead of " lead > "/dev/stderr"
        exit 1
    }
    printf "q_leads = %d\nquad_error_deg = %.4g\n", ql, lead ? raw - 180 : raw
}'
