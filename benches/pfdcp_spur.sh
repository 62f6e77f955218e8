#!/usr/bin/env bash
set -euo pipefail

bench=pfdcp_spur
source benches/bench_common.sh
source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_fit.sh"
target=2.5e9
volts="0.4 0.85 1.3"

[ -f "$root/benches/pfd_win.sp" ] || fail "no benches/pfd_win.sp"
selftest=${PFDCP_SELFTEST:-0}
[[ $selftest =~ ^[0-3]$ ]] || fail "PFDCP_SELFTEST is '$selftest', not 0 to 3"
[ "$selftest" != 0 ] || [ -z "${PFDCP_TUNE:-}" ] || fail "PFDCP_TUNE is for the self-test only"
enter_run
dir=$PWD

# OSCILLATOR GAIN
# Kvco at each lock voltage is the steepest tune segment that touches it, from the QVCO fit at
# this corner. The self-test reads its tune rows from PFDCP_TUNE and its cvar is the plan's.
if [ "$selftest" = 0 ]; then
    qvco_fit "$target"
    tune=qvco_fit.txt
    cvar=$(awk '$1 == "cvar_f" && NF == 2 { print $2; n++ } END { exit n != 1 }' qvco_fit.txt) ||
        fail "qvco_fit.txt: no single cvar_f"
else
    tune=${PFDCP_TUNE:-}
    [ -f "$tune" ] || fail "self-test needs a tune table in PFDCP_TUNE"
    cvar=1.5e-12
fi
kvco_table=$(awk -v volts="$volts" '
    function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    $1 == "tune" {
        if (NF != 3 || !num($2) || !num($3)) { bad = 1; exit }
        n++; v[n] = $2 + 0; f[n] = $3 + 0
        if (n > 1 && (v[n] <= v[n - 1] || f[n] <= f[n - 1])) { bad = 1; exit }
    }
    END {
        if (bad || n < 2) exit 1
        m = split(volts, want)
        for (j = 1; j <= m; j++) {
            x = want[j] + 0; k = 0
            for (i = 1; i < n; i++)
                if (v[i] <= x + 1e-6 && x - 1e-6 <= v[i + 1]) {
                    s = (f[i + 1] - f[i]) / (v[i + 1] - v[i])
                    if (s > k) k = s
                }
            if (k <= 0) exit 1
            printf "%s %.6e\n", want[j], k
        }
    }' "$tune") || fail "$tune: need rising tune rows from 0.4 to 1.3 V"

# CHAINS
# One PFD, pump and filter for each lock voltage and each sign of a 5% (5 uA) mismatch. The
# extra current follows the gate of the out switch it adds to, so up and dn carry it for the
# same time. fdiv comes from a source whose phase follows the filter's charge, as an
# oscillator's would: fdiv moves half of any skew back each cycle, so the loop settles where the
# net charge a cycle is zero within 5 cycles, and vctrl stays within 1 mV of its lock voltage.
# The phase reads the charge on all three capacitors, since C1's voltage alone lags by R1 C2
# (24 ns) and rang for 150 ns. The first cycles' charge then drains from out into C1 over about
# 90 ns (R1 against C2, C3, the varactors and the pump's own load), a slow ramp that the reading
# removes. fdiv's edges are 100 ps and pass through the MMD's output cells.
# The self-test puts known ripples on the six vctrl nodes instead: 2 mV with a ramp, 0.5 mV beside
# 3 mV at 2 f_ref, and 0.7 mV, moved from chain to chain by the mode so that each worst is taken
# from each side.
big='2m * sin(2 * pi * 100meg * time) - 0.1m * time / 10n'
small='0.5m * cos(2 * pi * 100meg * time) + 3m * sin(2 * pi * 200meg * time)'
mid='0.7m * sin(2 * pi * 100meg * time + 1)'
quiet='0.1m * sin(2 * pi * 100meg * time)'
chains=""
case=0
for volt in $volts; do
    for sign in up dn; do
        case=$((case + 1))
        name=${volt/./p}_$sign
        if [ "$selftest" != 0 ]; then
            wave=$quiet
            [ "$selftest" = 1 ] && [ $case = 1 ] && wave=$big
            [ "$selftest" = 1 ] && [ $case = 4 ] && wave=$small
            [ "$selftest" = 1 ] && [ $case = 6 ] && wave=$mid
            [ "$selftest" = 2 ] && [ $case = 6 ] && wave=$big
            [ "$selftest" = 2 ] && [ $case = 1 ] && wave=$mid
            [ "$selftest" = 3 ] && [ $case = 4 ] && wave=$big
            chains+="bself_$name vctrl_$name 0 v = $volt + $wave"$'\n'
            continue
        fi
        if [ $sign = up ]; then
            mismatch="bmis_$name 0 out_$name i = 5u * 0.5 * (1 + tanh((v(vdd) / 2 - v(xcp_$name.gupo)) / 0.05))"
        else
            mismatch="bmis_$name out_$name 0 i = 5u * 0.5 * (1 + tanh((v(xcp_$name.gdno) - v(vdd) / 2) / 0.05))"
        fi
        chains+=$(cat <<EOF

* $volt V, 5% more $sign
bq_$name q_$name 0 v = (120p * (v(xlf_$name.n1) - $volt) + 2p * (v(out_$name) - $volt) + (0.5p + $cvar) * (v(vctrl_$name) - $volt)) / (122.5p + $cvar)
bfd_$name fds_$name 0 v = v(vdd) / 2 * (1 + tanh(35 * sin(2 * pi * (time - 2.35n + 0.62e-6 * v(q_$name)) / 10n)))
rfd_$name fds_$name fdm_$name 200
xfda_$name fdm_$name 0 0 vdd vdd fdmb_$name sky130_fd_sc_hd__inv_1
xfdb_$name fdmb_$name 0 0 vdd vdd fdiv_$name sky130_fd_sc_hd__inv_2
Cwire_fdiv_$name fdiv_$name 0 15f
iib_$name vdd ib_$name 20u
xpfd_$name vdd 0 ref fdiv_$name up_$name upb_$name dn_$name dnb_$name win_$name lo pfd
xcp_$name vdd 0 up_$name upb_$name dn_$name dnb_$name hi lo vmid lo hi out_$name ib_$name cp
xlf_$name out_$name vctrl_$name 0 loop_filter
Cvar_load_$name vctrl_$name 0 $cvar
$mismatch
.ic v(out_$name)=$volt v(vctrl_$name)=$volt v(xlf_$name.n1)=$volt
EOF
)$'\n'
    done
done

# SPUR DECK
# The last 5 of 12 cycles are read, less the straight line through their ends, since the phase
# still moves by 1 to 6 ps from cycle to cycle.
{
    echo "pfdcp reference spur in a settled lock"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    if [ "$selftest" = 0 ]; then
        cat <<'EOF'

* SUPPLIES, BIAS AND REFERENCE
vdd vdd 0 {vdd}
vmid vmid 0 0.85
rhi vdd hi 1k
rlo 0 lo 1k
vref refs 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
rref refs ref 50
Cwire_ref ref 0 20f
EOF
    fi
    echo "$chains"
    cat <<'EOF'
* KNOWN ANSWER
* 1 mV at f_ref, 0.5 mV at 2 f_ref and a ramp of 0.3 mV a cycle: the reading must be 1 mV.
bknown kv 0 v = 0.85 + 1m * sin(2 * pi * 100meg * time + 0.7) + 0.5m * sin(2 * pi * 200meg * time) + 0.3m * time / 10n

* As the window deck: trtol 1 and a 100 ps step limit
.options trtol=1
.control
set num_threads=1
tran 10p 120n 0 100p
EOF
    nodes="v(kv)"
    for volt in $volts; do for sign in up dn; do nodes+=" v(vctrl_${volt/./p}_$sign)"; done; done
    echo "linearize $nodes"
    cat <<'EOF'
let t = time[7000,11999] - time[7000]
let ph = 2 * pi * t / 10n
let x = v(kv)[7000,12000]
let xd = x[0,4999] - (x[0] + (x[5000] - x[0]) * t / 50n)
let ca = 2 * mean(xd * cos(ph))
let sa = 2 * mean(xd * sin(ph))
let known_v1_mv = sqrt(ca * ca + sa * sa) * 1e3
echo "known_v1_mv = $&known_v1_mv"
EOF
    for volt in $volts; do
        for sign in up dn; do
            name=${volt/./p}_$sign
            cat <<EOF
let x = v(vctrl_$name)[7000,12000]
let xd = x[0,4999] - (x[0] + (x[5000] - x[0]) * t / 50n)
let ca = 2 * mean(xd * cos(ph))
let sa = 2 * mean(xd * sin(ph))
let ripple_uv = sqrt(ca * ca + sa * sa) * 1e6
let drift_uv = (x[5000] - x[0]) / 5 * 1e6
let offset_mv = (mean(x) - $volt) * 1e3
echo "ripple_$name = \$&ripple_uv"
echo "drift_$name = \$&drift_uv"
echo "vctrl_off_$name = \$&offset_mv"
EOF
        done
    done
    echo ".endc"
    echo ".end"
} > "$dir/spur.sp"

# WINDOW DECK
# KLU reads every window figure as the default solver does at each corner, in a fifth less CPU,
# but it lost the spur deck's operating point at slow (note "pfdcp bench CPU time"), so a KLU
# run that loses its point or a step runs again on the default solver.
win_deck() {
    echo "pfdcp lock window cases"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    [ "$1" = klu ] && echo ".options klu"
    tail -n +2 "$root/benches/pfd_win.sp"
}

# RUNS
ngspice -b spur.sp > spur.log 2>&1 || fail "ngspice failed on spur.sp (see $dir/spur.log)"
logs=spur.log
if [ "$selftest" = 0 ]; then
    win_deck klu > "$dir/win.sp"
    if ! ngspice -b win.sp > win.log 2>&1 ||
            grep -qiE "true gmin stepping failed|source stepping failed|timestep too small" win.log; then
        mv win.log win.klu.log
        echo "pfdcp: KLU failed on win.sp (win.klu.log), the default solver runs" >&2
        win_deck sparse > "$dir/win.sp"
        ngspice -b win.sp > win.log 2>&1 || fail "ngspice failed on win.sp (see $dir/win.log)"
    fi
    logs="spur.log win.log"
fi
for log in $logs; do
    if grep -qiE "^(error|.*fatal)|simulation interrupted|no such vector|measure .* failed|timestep too small" "$log"; then
        fail "$log reports an error"
    fi
done

figure() {
    local value
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no figure $1 in $2"
    echo "$value"
}

# SPUR
# Narrowband FM: a ripple of V1 at f_ref gives sidebands of Kvco V1 / (2 f_ref).
known=$(figure known_v1_mv spur.log)
awk -v k="$known" 'BEGIN { exit !(k > 0.99 && k < 1.01) }' ||
    fail "known answer reads $known mV, not 1 mV"
spur_awk='function spur(kv, v1) { return 20 * log(kv * v1 / (2 * 100e6)) / log(10) }'
awk "$spur_awk"' BEGIN { s = spur(100e6, 1e-3); exit !(s > -66.03 && s < -66.01) }' ||
    fail "spur conversion fails its known answer (-66.02 dBc for 1 mV at 100 MHz/V)"

rows=""
for volt in $volts; do
    kvco=$(awk -v v="$volt" '$1 == v { print $2 }' <<< "$kvco_table")
    [ -n "$kvco" ] || fail "no Kvco at $volt V"
    for sign in up dn; do
        name=${volt/./p}_$sign
        rows+="$name $kvco $(figure "ripple_$name" spur.log) $(figure "drift_$name" spur.log) $(figure "vctrl_off_$name" spur.log)"$'\n'
    done
done
awk "$spur_awk"'
    NF == 5 {
        s = spur($2, $3 * 1e-6)
        printf "pfdcp_ripple_%s_uv = %.5g\n", $1, $3
        printf "pfdcp_drift_%s_uv = %.5g\n", $1, $4
        printf "pfdcp_vctrl_off_%s_mv = %.4g\n", $1, $5
        printf "ref_spur_%s_dbc = %.2f\n", $1, s
        split($1, part, "_")
        kv[part[1]] = $2
        if (n == 0 || s > worst) worst = s
        d = $4 < 0 ? -$4 : $4
        if (n == 0 || d > drift) drift = d
        n++
    }
    END {
        if (n != 6) { print "pfdcp: " n " chains read, need 6" > "/dev/stderr"; exit 1 }
        for (v in kv) printf "pfdcp_kvco_%s_mhz_v = %.4g\n", v, kv[v] / 1e6
        printf "pfdcp_drift_worst_uv = %.4g\n", drift
        printf "ref_spur_dbc = %.2f\n", worst
    }' <<< "$rows" || fail "spur table"

# WINDOW
[ "$selftest" != 0 ] && exit 0
for name in pfd_reset_ps pfd_window_ps pfd_clear_ps win_up_0p5 win_up_2 win_up_5 win_dn_0p5 win_dn_2 win_dn_5 \
    win_up_3_cycles win_dn_3_cycles win_aligned_high; do
    value=$(figure "$name" win.log)
    echo "$name = $value"
done
