#!/usr/bin/env bash
set -euo pipefail

root=$PWD
meas=$root/build/bin/rqs_meas
vmid=0.85
vlo=0.4
vhi=1.3

fail() {
    echo "qvco: $*" >&2
    exit 1
}

[ -x "$meas" ] || fail "$meas is missing (make meas)"
[ -f "$SIGNOFF_HEADER" ] || fail "no header"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist"
[ -n "${SIGNOFF_VDD:-}" ] || fail "no SIGNOFF_VDD"
cd "$SIGNOFF_DIR"

cat > .spiceinit <<'EOF'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
EOF

# Any error, failed measure or missing output voids the bench.
run_deck() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" > "$log" 2>&1 || fail "$deck: ngspice exit $?"
    if grep -i -E "error|failed|singular|abort|timestep too small" "$log"; then
        fail "$deck: see $log"
    fi
}

freq_of() {
    local f
    f=$("$meas" freq "$1" --skip "$2" | awk '$1 == "freq_hz" { print $3 }')
    [ -n "$f" ] || fail "$1: no frequency"
    echo "$f"
}

# CIRCUIT
# Each core carries a buffer and a tap; both taps drive a divider's first stage and seq_det.
# The Q buffer's swap is tied low. The figures fold a Q lead by 180 degrees, which is what
# setting swap does, since swap only selects an identical second pair.
circuit() {
    local bias=${1:-20u}
    cat <<EOF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/serializer_load.sp

* SUPPLIES
Vddq vddq 0 {vdd}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 $vmid ac 1
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0

* BIAS
Iibq vddq ibq $bias
Iibbi vdd ibbi $bias
Iibbq vdd ibbq $bias
Iibti vdd ibti $bias
Iibtq vdd ibtq $bias
Iibsd vdd ibsd $bias
Iibdi vdd ibdi $bias
Iibdq vdd ibdq $bias

* OSCILLATOR
Xvco vddq 0 vctrl band3 band2 band1 band0 ip in xi qp qn xq ibq qvco
Xli ip in xi coil
Xlq qp qn xq coil

* OUTPUT BUFFERS AND SERIALIZER LOADS
Xbi vdd 0 ip in clk_i_p clk_i_n 0 ibbi cml_buf
Xbq vdd 0 qp qn clk_q_p clk_q_n 0 ibbq cml_buf
Xsi clk_i_p clk_i_n 0 serializer_load
Xsq clk_q_p clk_q_n 0 serializer_load

* TAPS, DIVIDERS AND SEQUENCE DETECTOR
* Both first stages are held at divide by two, as the dummy is in the PLL.
Xti vdd 0 ip in ti_p ti_n ibti cml_tap
Xtq vdd 0 qp qn tq_p tq_n ibtq cml_tap
Xdi vdd 0 ti_p ti_n 0 0 di_p di_n di_mod ibdi cml_div23
Xdq vdd 0 tq_p tq_n 0 0 dq_p dq_n dq_mod ibdq cml_div23
Xsd vdd 0 ti_p ti_n tq_p tq_n q_leads ibsd seq_det

* WIRE LOADS
* As the PLL's estimates: tank nodes, taps and divider outputs
Cwire_ip ip 0 5f
Cwire_in in 0 5f
Cwire_qp qp 0 5f
Cwire_qn qn 0 5f
Cwire_ti_p ti_p 0 8f
Cwire_ti_n ti_n 0 8f
Cwire_tq_p tq_p 0 8f
Cwire_tq_n tq_n 0 8f
Cwire_di_p di_p 0 5f
Cwire_di_n di_n 0 5f
Cwire_dq_p dq_p 0 5f
Cwire_dq_n dq_n 0 5f

EOF
}

# KICK
# I is kicked at 0 and Q a quarter period later to near full swing, so each run starts close to
# quadrature and its frequency is read from 3 ns on.
kick() {
    cat <<'EOF'
Iki in ip pulse(0 15m 0 10p 10p 60p 1)
Ikq qn qp pulse(0 15m 100p 10p 10p 60p 1)
EOF
}

# Sets the band sources from the band number held in ngspice variable or vector $1.
band_lines() {
    local b=$1 v=$SIGNOFF_VDD
    cat <<EOF
  let b3 = floor($b / 8)
  let b2 = floor($b / 4) - 2 * b3
  let b1 = floor($b / 2) - 4 * b3 - 2 * b2
  let b0 = $b - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = b3 * $v
  let v2 = b2 * $v
  let v1 = b1 * $v
  let v0 = b0 * $v
  alter Vb3 dc = \$&v3
  alter Vb2 dc = \$&v2
  alter Vb1 dc = \$&v1
  alter Vb0 dc = \$&v0
EOF
}

# TUNING TABLE
# One run from the operating point for each band and control voltage: the varactor gates then
# start at their bias, which a ramp or a step would leave behind by their 6 ns time constant.
# The step gives 50 points a cycle at the band's highest frequency at fast.
{
    echo "QVCO tuning table"
    circuit
    kick
    echo ".control"
    echo "option method=trap"
    for b in $(seq 0 15); do
        step=$(awk -v b="$b" 'BEGIN { printf "%.3gp", 1e12 / (50 * (3.0e9 - 35e6 * b)) }')
        echo "let b = $b"
        band_lines '$&b'
        echo "foreach vc $vlo $vmid $vhi"
        echo "  alter Vctrl dc = \$vc"
        echo "  tran $step 6n 0 $step"
        echo "  let vdi = v(ip) - v(in)"
        echo "  wrdata tune_${b}_{\$vc}.txt vdi"
        echo "  destroy all"
        echo "end"
    done
    echo ".endc"
    echo ".end"
} > tune.sp
run_deck tune.sp

: > bands.txt
for b in $(seq 0 15); do
    echo "$b $(freq_of "tune_${b}_${vlo}.txt" 3e-9) $(freq_of "tune_${b}_${vhi}.txt" 3e-9)" \
         "$(freq_of "tune_${b}_${vmid}.txt" 3e-9)" >> bands.txt
done
"$meas" bands bands.txt

# The band whose f(vmid) is nearest 2.5 GHz carries the gain and quadrature runs.
band=$(awk '{ d = $4 - 2.5e9; if (d < 0) d = -d; if (NR == 1 || d < best) { best = d; b = $1 } }
            END { print b }' bands.txt)
echo "quad_band = $band"

# GAIN AND QUADRATURE
# Two more control voltages in that band give the local gain with the table's three. The
# quadrature run is long enough to read the settled frequency, which the table's 3 to 6 ns
# window reads low by settle_offset_mhz.
gain_vcs="0.625 1.075"
{
    echo "QVCO gain and quadrature"
    circuit
    kick
    echo ".control"
    echo "option method=trap"
    echo "let b = $band"
    band_lines '$&b'
    echo "foreach vc $gain_vcs"
    echo "  alter Vctrl dc = \$vc"
    echo "  tran 7p 6n 0 7p"
    echo "  let vdi = v(ip) - v(in)"
    echo "  wrdata gain_{\$vc}.txt vdi"
    echo "  destroy all"
    echo "end"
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
    echo "op"
    echo "ac lin 1 1e6 1e6"
    echo "let cvar_pf = -1e12 * imag(i(Vctrl)) / (2 * pi * 1e6)"
    echo "echo \"cvar_pf = \$&cvar_pf\""
    echo ".endc"
    echo ".end"
} > gain.sp
run_deck gain.sp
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

# START-UP
# At typical only: every bias current steps on at 1 ns with a 100 ps edge and each tank gets a
# 3 fC kick, Q 100 ps after I, which starts it near 1.5 mV. The start is the first I edge from
# which Q's phase stays within 1 degree of its final value at the buffer outputs.
if [ "$SIGNOFF_CORNER" = typical ]; then
    {
        echo "QVCO start-up"
        circuit "pulse(0 20u 1n 100p 100p 1 1)"
        echo "Iki in ip pulse(0 100u 1n 10p 10p 10p 1)"
        echo "Ikq qn qp pulse(0 100u 1.1n 10p 10p 10p 1)"
        echo ".control"
        echo "option method=trap"
        echo "let b = $band"
        band_lines '$&b'
        echo "tran 7p 100n 0 7p"
        echo "let vci = v(clk_i_p) - v(clk_i_n)"
        echo "let vcq = v(clk_q_p) - v(clk_q_n)"
        echo "wrdata start_i.txt vci"
        echo "wrdata start_q.txt vcq"
        echo ".endc"
        echo ".end"
    } > start.sp
    run_deck start.sp
    "$meas" crossings start_i.txt --level 0 --skip 1e-9 > start_i_rising.txt
    "$meas" crossings start_q.txt --level 0 --skip 1e-9 > start_q_rising.txt
    awk -v t0=1e-9 -v tol=1 -f "$root/benches/qvco_start.awk" start_i_rising.txt start_q_rising.txt
fi

# CPU of every simulation and measurement of this corner
times > times.txt
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "bench_cpu_s = %.1f\n", 60 * (u[1] + s[1]) + u[2] + s[2] }' times.txt
