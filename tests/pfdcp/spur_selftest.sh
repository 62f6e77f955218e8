#!/usr/bin/env bash
set -u
root=$(pwd)
work=$root/build/tests/pfdcp
rm -rf "$work"
mkdir -p "$work/run"
printf '* self-test header\n.param vdd=1.8\n' > "$work/header.spice"
printf '* self-test netlist\n' > "$work/cells.spice"
failures=0

# TUNE TABLES
# 100 MHz/V from 0.4 to 0.85 V and 200 MHz/V above, so Kvco reads 100, 200 and 200 MHz/V.
printf 'band 8\ntune 0.4000 2.40e9\ntune 0.8500 2.445e9\ntune 1.3000 2.535e9\n' > "$work/tune.txt"
printf 'band 8\ntune 0.4000 2.40e9\ntune 0.8500 2.39e9\ntune 1.3000 2.535e9\n' > "$work/falling.txt"
printf 'band 8\ntune 0.4000 2.40e9\ntune 0.8500 2.4x5e9\ntune 1.3000 2.535e9\n' > "$work/garbled.txt"

check() {
    local name=$1 want=$2 tol=$3 got
    got=$(sed -n "s/^$name = \(.*\)\$/\1/p" "$work/out.txt")
    if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" -v t="$tol" 'BEGIN { d = g - w; exit !(d < t && d > -t) }'; then
        echo "FAIL $name = '$got', want $want +- $tol"
        failures=$((failures + 1))
    else
        echo "ok   $name = $got"
    fi
}

run() {
    SIGNOFF_HEADER=$1 SIGNOFF_NETLIST=$2 SIGNOFF_DIR=$work/run SIGNOFF_VDD=1.8 PFDCP_SELFTEST=${4:-1} \
        PFDCP_TUNE=$3 bash benches/pfdcp_spur.sh > "$work/out.txt" 2> "$work/err.txt"
}

# KNOWN RIPPLES
# Mode 1: 2 mV with a ramp on 0.4 V up, 0.5 mV at f_ref beside 3 mV at 2 f_ref on 0.85 V dn,
# 0.7 mV on 1.3 V dn, 0.1 mV on the rest.
if run "$work/header.spice" "$work/cells.spice" "$work/tune.txt" 1; then
    check pfdcp_kvco_0p4_mhz_v 100 0.01
    check pfdcp_kvco_0p85_mhz_v 200 0.01
    check pfdcp_kvco_1p3_mhz_v 200 0.01
    check pfdcp_ripple_0p4_up_uv 2000 20
    check pfdcp_drift_0p4_up_uv -100 1
    check pfdcp_ripple_0p85_dn_uv 500 5
    check pfdcp_ripple_1p3_dn_uv 700 7
    check pfdcp_ripple_0p4_dn_uv 100 1
    check ref_spur_0p4_up_dbc -60.00 0.1
    check ref_spur_0p85_dn_dbc -66.02 0.1
    check ref_spur_1p3_dn_dbc -63.10 0.1
    check ref_spur_0p85_up_dbc -80.00 0.1
    check ref_spur_dbc -60.00 0.1
else
    echo "FAIL self-test run: $(cat "$work/err.txt")"
    failures=$((failures + 1))
fi

# WORST FROM EACH CHAIN
# Mode 2 moves the 2 mV to 1.3 V dn (200 MHz/V) and the 0.7 mV to 0.4 V up; mode 3 puts the
# 2 mV on 0.85 V dn.
if run "$work/header.spice" "$work/cells.spice" "$work/tune.txt" 2; then
    check ref_spur_1p3_dn_dbc -53.98 0.1
    check ref_spur_0p4_up_dbc -69.12 0.1
    check ref_spur_dbc -53.98 0.1
else
    echo "FAIL self-test run, mode 2: $(cat "$work/err.txt")"
    failures=$((failures + 1))
fi
if run "$work/header.spice" "$work/cells.spice" "$work/tune.txt" 3; then
    check pfdcp_ripple_0p85_dn_uv 2000 20
    check ref_spur_0p4_up_dbc -86.02 0.1
    check ref_spur_dbc -53.98 0.1
else
    echo "FAIL self-test run, mode 3: $(cat "$work/err.txt")"
    failures=$((failures + 1))
fi

# REFUSALS
if run "$work/missing.spice" "$work/cells.spice" "$work/tune.txt"; then
    echo "FAIL a missing header was accepted"
    failures=$((failures + 1))
else
    echo "ok   a missing header fails"
fi
if run "$work/header.spice" "$work/cells.spice" "$work/missing.txt"; then
    echo "FAIL a missing tune table was accepted"
    failures=$((failures + 1))
else
    echo "ok   a missing tune table fails"
fi
if run "$work/header.spice" "$work/cells.spice" "$work/falling.txt"; then
    echo "FAIL a tune table that falls was accepted"
    failures=$((failures + 1))
else
    echo "ok   a tune table that falls fails"
fi
if run "$work/header.spice" "$work/cells.spice" "$work/garbled.txt"; then
    echo "FAIL a garbled tune table was accepted"
    failures=$((failures + 1))
else
    echo "ok   a garbled tune table fails"
fi
if SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_DIR=$work/run SIGNOFF_VDD=1.8 \
        PFDCP_TUNE=$work/tune.txt bash benches/pfdcp_spur.sh > "$work/out.txt" 2> "$work/err.txt"; then
    echo "FAIL a tune table outside the self-test was accepted"
    failures=$((failures + 1))
else
    echo "ok   a tune table outside the self-test fails"
fi
printf 'garbage line that is no element\n' > "$work/bad.spice"
if run "$work/header.spice" "$work/bad.spice" "$work/tune.txt"; then
    echo "FAIL a garbled netlist was accepted"
    failures=$((failures + 1))
else
    echo "ok   a garbled netlist fails"
fi

[ "$failures" -eq 0 ]
