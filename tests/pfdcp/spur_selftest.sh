#!/usr/bin/env bash
set -u
root=$(pwd)
work=$root/build/tests/pfdcp
rm -rf "$work"
mkdir -p "$work/run"
printf '* self-test header\n.param vdd=1.8\n' > "$work/header.spice"
printf '* self-test netlist\n' > "$work/cells.spice"
failures=0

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
        PFDCP_KVCO_HZ_PER_V=$3 bash benches/pfdcp_spur.sh > "$work/out.txt" 2> "$work/err.txt"
}

# KNOWN RIPPLES
# 2 mV at f_ref with a ramp, 0.5 mV at f_ref beside 3 mV at 2 f_ref, and 1 mV
if run "$work/header.spice" "$work/cells.spice" 100e6 1; then
    check pfdcp_ripple_uv 2000 20
    check pfdcp_ripple_mis5up_uv 500 5
    check pfdcp_ripple_mis5dn_uv 1000 10
    check pfdcp_drift_uv -100 1
    check ref_spur_own_dbc -60.00 0.1
    check ref_spur_mis5_dbc -66.02 0.1
    check ref_spur_dbc -60.00 0.1
else
    echo "FAIL self-test run: $(cat "$work/err.txt")"
    failures=$((failures + 1))
fi

# WORST FROM EACH CHAIN
if run "$work/header.spice" "$work/cells.spice" 100e6 2; then
    check ref_spur_own_dbc -72.04 0.1
    check ref_spur_mis5_dbc -60.00 0.1
    check ref_spur_dbc -60.00 0.1
else
    echo "FAIL self-test run, mode 2"
    failures=$((failures + 1))
fi
if run "$work/header.spice" "$work/cells.spice" 100e6 3; then
    check pfdcp_ripple_mis5up_uv 2000 20
    check ref_spur_mis5_dbc -60.00 0.1
    check ref_spur_dbc -60.00 0.1
else
    echo "FAIL self-test run, mode 3"
    failures=$((failures + 1))
fi

# KVCO SCALING
if run "$work/header.spice" "$work/cells.spice" 50e6; then
    check ref_spur_dbc -66.02 0.1
else
    echo "FAIL self-test run at 50 MHz/V"
    failures=$((failures + 1))
fi

# REFUSALS
if run "$work/missing.spice" "$work/cells.spice" 100e6; then
    echo "FAIL a missing header was accepted"
    failures=$((failures + 1))
else
    echo "ok   a missing header fails"
fi
if run "$work/header.spice" "$work/cells.spice" 1e8x; then
    echo "FAIL a garbled Kvco was accepted"
    failures=$((failures + 1))
else
    echo "ok   a garbled Kvco fails"
fi
printf 'garbage line that is no element\n' > "$work/bad.spice"
if run "$work/header.spice" "$work/bad.spice" 100e6; then
    echo "FAIL a garbled netlist was accepted"
    failures=$((failures + 1))
else
    echo "ok   a garbled netlist fails"
fi

[ "$failures" -eq 0 ]
