# INTERFACE
# Source benches/qvco_circuit.sh and this file; after enter_run:
#   qvco_drift BAND TARGET_HZ   the qvco bench's drift and margin: writes qvco_drift.txt
#                               (qvco_drift.awk, figures mode) and prints it
#   qvco_drift_at BAND VCTRL    drift alone at a fixed band and vctrl: writes qvco_drift_at.txt
#   qvco_drift_params           after qvco_drift_at, the model's keys drift_cold_hz and drift_hot_hz
# Every run has the PLL's bias block in place of the 20 uA sources: the beta multiplier's own
# drift is part of the oscillator's.
# Any failed run or reading voids the bench through fail.

# FAR ENDS
# name, temperature, supply. The search's own supply at both temperature ends is run by
# qvco_drift only, for the margin with temperature alone.
drift_far="cold -40 1.89
hot 125 1.71
cold_low_vdd -40 1.71
hot_high_vdd 125 1.89"
drift_far_own() {
    printf "cold_own_vdd -40 %s\nhot_own_vdd 125 %s\n" "$SIGNOFF_VDD" "$SIGNOFF_VDD"
}

# Window edges as doc/vc_window.md builds them: 6/18 and 11/18 of vdd.
drift_window() {
    awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.4f %.4f\n", vdd * 6 / 18, vdd * 11 / 18 }'
}

drift_circuit() {
    circuit 0
    cat <<'EOF'
* BIAS BLOCK
* As the shared QVCO fit's settled runs; cp and c2c see about a receiver diode's 0.8 V.
Ven en 0 {vdd}
Xbias vdd 0 en 0 0 bias_vpre ibq bias_cp ibbi ibbq ibti ibtq ibsd ibdi bias_c2c ibdq bias
Rbias_cp bias_cp 0 40k
Rbias_c2c bias_c2c 0 40k

EOF
    kick
}

# POINT
# `drift_run NAME TEMP VDD BAND VCTRL` prints one 6 ns run from the operating point, read from
# 3 ns as the qvco bench reads its table. alterparam holds through reset, and reset puts the
# deck's .temp back, so the temperature is set after it. The QVCO's supply current and vddq at
# the operating point show that the temperature and supply reached the models. With drift_save
# set, the run saves those vectors alone; a save before reset is lost.
drift_run() {
    local name=$1 temp=$2 vdd=$3 band=$4 vc=$5
    echo "alterparam vdd=$vdd"
    echo "reset"
    echo "option temp=$temp"
    echo "option method=trap"
    echo "let b = $band"
    SIGNOFF_VDD=$vdd band_lines '$&b'
    cat <<EOF
alter Vctrl dc = $vc
let step = 1 / (50 * (3.0e9 - 35e6 * b))
EOF
    [ -z "${drift_save:-}" ] || echo "save $drift_save"
    cat <<EOF
tran \$&step 6n 0 \$&step
let vdi = v(ip) - v(in)
let v0 = abs(vdi[0])
if v0 gt 0.05
  echo "drift error: $name at $vc V starts \$&v0 V off balance"
end
meas tran dr_t1 when vdi=0 rise=1 td=3n
meas tran dr_t2 when vdi=0 rise=2 td=3n
meas tran dr_tn when vdi=0 rise=last
let dr_n = floor((dr_tn - dr_t1) / (dr_t2 - dr_t1) + 0.5)
if dr_n lt 4
  echo "drift error: \$&dr_n cycles from 3 ns, $name at $vc V"
end
let dr_f = dr_n / (dr_tn - dr_t1)
let dr_idd = -i(Vddq)[0]
let dr_vdd = v(vddq)[0]
echo "drift_point $name $temp $vdd $vc \$&dr_f \$&dr_idd \$&dr_vdd"
destroy all
EOF
}

# `drift_deck FILE TITLE` writes a deck whose control part is read from stdin.
drift_deck() {
    {
        echo "$2"
        drift_circuit
        echo ".control"
        echo "set noaskquit"
        cat
        echo ".endc"
        echo ".end"
    } > "$1"
}

drift_check_args() {
    [ -n "${SIGNOFF_TEMP:-}" ] || fail "qvco_drift: no SIGNOFF_TEMP"
    awk -v b="$1" 'BEGIN { exit !(b ~ /^[0-9]+$/ && b <= 15) }' || fail "qvco_drift: band '$1' is not 0 to 15"
}

qvco_drift_at() {
    local band=${1:-} vc=${2:-} name temp vdd drift_save="ip in vddq vddq#branch"
    drift_check_args "$band"
    awk -v v="$vc" 'BEGIN { exit !(v ~ /^[0-9]*\.?[0-9]+$/ && v >= 0.4 && v <= 1.3) }' ||
        fail "qvco_drift_at: vctrl '$vc' is not 0.4 to 1.3 V"
    {
        drift_run corner "$SIGNOFF_TEMP" "$SIGNOFF_VDD" "$band" "$vc"
        while read -r name temp vdd; do
            drift_run "$name" "$temp" "$vdd" "$band" "$vc"
        done <<< "$drift_far"
    } | drift_deck qvco_drift_at.sp "QVCO drift at band $band, $vc V"
    run_deck qvco_drift_at.sp
    awk -v mode=at -v vlock="$vc" -v temp="$SIGNOFF_TEMP" -v vdd="$SIGNOFF_VDD" \
        -f "$root/benches/qvco_drift.awk" qvco_drift_at.log > qvco_drift_at.txt ||
        fail "qvco_drift_at.log: no drift"
}

qvco_drift_params() {
    [ -s qvco_drift_at.txt ] || fail "qvco_drift_params: run qvco_drift_at first"
    awk '$1 == "drift_cold_mhz" { c = $3 } $1 == "drift_hot_mhz" { h = $3 }
         END { if (c == "" || h == "") exit 1
               printf "drift_cold_hz = %.6g\ndrift_hot_hz = %.6g\n", c * 1e6, h * 1e6 }' qvco_drift_at.txt ||
        fail "qvco_drift_at.txt: no drift"
}

qvco_drift() {
    local band=${1:-} target=${2:-} vlo vhi vlock name temp vdd v
    drift_check_args "$band"
    awk -v t="$target" 'BEGIN { exit !(t ~ /^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ && t > 1e9 && t < 5e9) }' ||
        fail "qvco_drift: target '$target' is not a frequency in Hz"
    read -r vlo vhi < <(drift_window)

    # CORNER
    # The band's ends and window edges at the search's own temperature and supply, then where
    # it holds the target.
    for v in 0.4 "$vlo" 0.85 "$vhi" 1.3; do
        drift_run corner "$SIGNOFF_TEMP" "$SIGNOFF_VDD" "$band" "$v"
    done | drift_deck qvco_drift_corner.sp "QVCO drift, corner points of band $band"
    run_deck qvco_drift_corner.sp
    vlock=$(awk -v mode=lock -v target="$target" -v temp="$SIGNOFF_TEMP" -v vdd="$SIGNOFF_VDD" \
                -f "$root/benches/qvco_drift.awk" qvco_drift_corner.log | awk '$1 == "vctrl_lock_v" { print $3 }') ||
        fail "qvco_drift_corner.log: band $band does not hold $target Hz"
    [ -n "$vlock" ] || fail "qvco_drift_corner.log: no lock vctrl"

    # FAR ENDS
    # The corner's run at the lock vctrl is skipped when that is one of its points already.
    {
        awk -v v="$vlock" -v l="$vlo" -v h="$vhi" 'BEGIN { exit (v == 0.4 || v == l || v == 0.85 || v == h || v == 1.3) }' &&
            drift_run corner "$SIGNOFF_TEMP" "$SIGNOFF_VDD" "$band" "$vlock"
        while read -r name temp vdd; do
            for v in 0.4 "$vlock" 1.3; do
                drift_run "$name" "$temp" "$vdd" "$band" "$v"
            done
        done < <(echo "$drift_far"; drift_far_own)
    } | drift_deck qvco_drift_far.sp "QVCO drift, far ends in band $band"
    run_deck qvco_drift_far.sp

    cat qvco_drift_corner.log qvco_drift_far.log |
        awk -v mode=figures -v target="$target" -v vlock="$vlock" -v vlo="$vlo" -v vhi="$vhi" \
            -v temp="$SIGNOFF_TEMP" -v vdd="$SIGNOFF_VDD" -f "$root/benches/qvco_drift.awk" > qvco_drift.txt ||
        fail "qvco_drift: no margin (qvco_drift_corner.log, qvco_drift_far.log)"
    cat qvco_drift.txt
}
