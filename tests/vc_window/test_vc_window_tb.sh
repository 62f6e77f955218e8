#!/usr/bin/env bash
set -u

work=${1:-build/tests/vc_window}
mkdir -p "$work"
source tests/check.sh

# One configuration a stand-in, named after it.
run_case() {
    local name=$1
    cat > "$work/$name.toml" <<TOML
include = "signoff/rushquadspread.limits.toml"
[library]
cells = ["vc_window", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfxtp_1"]
schematic = "circuits/{cell}.sp"
bench = "vc_window_tb"
reason = "no Liberty; the bench judges it"
[[cell]]
name = "vc_window"
schematic = "tests/cases/vc_window/$name.sp"
[[cell]]
name = "sky130_fd_sc_hd__buf_1"
schematic = ""
[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"
schematic = ""
[[bench]]
name = "vc_window_tb"
deck = "benches/vc_window_tb.sp"
TOML
    signoff sim "$work/$name.toml" vc_window_tb --corner typical > "$work/$name.log" 2>&1
    echo $? > "$work/$name.status"
    cp "build/signoff/$name.sim.vc_window_tb/spec/vc_window_tb/typical/run.log" "$work/$name.run.log" 2>/dev/null ||
        : > "$work/$name.run.log"
}

# Figure NAME of the case, from the deck's own echo lines ("name = value").
figure() {
    awk -v n="$2" '$1 == n && $2 == "=" && NF == 3 { print $3 }' "$work/$1.run.log"
}

expect() {
    local case=$1 name=$2 low=$3 high=$4 what=$5
    local values
    values=$(figure "$case" "$name")
    if [ "$(cat "$work/$case.status")" != 0 ]; then
        check "$what" "signoff exit $(cat "$work/$case.status"), see $work/$case.log"
    elif [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
        check "$what" "printed $(printf '%s\n' "$values" | grep -c .) values"
    elif awk -v v="$values" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v + 0 == v && v >= lo && v <= hi) }'; then
        check "$what" ok
    else
        check "$what" "read $values"
    fi
}

# A void run: signoff fails, or no threshold is printed.
expect_void() {
    local case=$1 what=$2
    if [ "$(cat "$work/$case.status")" != 0 ] || ! grep -q "vc_high_rise_v=" "$work/$case.log"; then
        check "$what" ok
    else
        check "$what" "signoff printed figures, see $work/$case.log"
    fi
}

for name in vc_window_known vc_window_order_a vc_window_order_b vc_window_chatter \
    vc_window_ungated vc_window_stuck_high vc_window_six_ports; do
    run_case $name
done

# KNOWN ANSWERS
# Thresholds 0.62 / 0.58 V and 1.12 / 1.08 V: a swapped edge reads the other value
expect vc_window_known vc_low_fall_v 0.618 0.622 "known: vc_low falls at 0.62 V"
expect vc_window_known vc_low_rise_v 0.578 0.582 "known: vc_low rises at 0.58 V"
expect vc_window_known vc_high_rise_v 1.118 1.122 "known: vc_high rises at 1.12 V"
expect vc_window_known vc_high_fall_v 1.078 1.082 "known: vc_high falls at 1.08 V"
expect vc_window_known vc_low_hyst_mv 38 42 "known: vc_low hysteresis reads +40 mV"
expect vc_window_known vc_high_hyst_mv 38 42 "known: vc_high hysteresis reads +40 mV"
expect vc_window_known vc_low_frac 0.3322 0.3345 "known: vc_low centre reads 0.60 / 1.8"
expect vc_window_known vc_high_frac 0.6100 0.6122 "known: vc_high centre reads 1.10 / 1.8"
expect vc_window_known vc_window_v 0.498 0.502 "known: window reads 0.5 V"
# 7 fF, 1 Gohm to vss read at 1.3 V
expect vc_window_known vc_cin_ff 6.9 7.1 "known: 7 fF reads 7 fF"
expect vc_window_known vc_cin_min_ff 6.9 7.1 "known: least capacitance reads 7 fF"
expect vc_window_known vc_in_dc_pa 1290 1310 "known: 1 Gohm reads 1300 pA at 1.3 V"
expect vc_window_known vc_low_edges 4 4 "known: vc_low has four edges"
expect vc_window_known vc_high_edges 2 2 "known: vc_high has two edges"
expect vc_window_known vc_mid_out_v -0.01 0.01 "known: both low inside the window"
expect vc_window_known vc_on_out_v 1.79 1.81 "known: each high beyond its side"
expect vc_window_known vc_off_out_v -0.01 0.01 "known: both low with en low"
expect vc_window_known vc_wrong_flags 0 0 "known: no flag on the wrong side"
expect vc_window_chatter vc_wrong_flags 0 0 "chatter: no flag on the wrong side at the six reads"
# 100 kOhm and 1 pF from en to the mask's half-vdd switch: ln 2 x 100 ns
expect vc_window_known vc_mask_ns 68.5 70.5 "known: mask reads 69.3 ns"
# 4.5 fC on 3 pF, 10 fC on the 1 pF tap
expect vc_window_known vc_kick_uv 1400 1510 "known: 4.5 fC reads 1.5 mV of kickback"
expect vc_window_known vc_tap_move_mv 9.5 10.1 "known: 10 fC reads 10 mV on the tap"
# 18 + 20 + 5 uA at 1.8 V, the taps' 5 uA with en low
expect vc_window_known vc_power_uw 76.5 78.3 "known: 43 uA reads 77.4 uW"
expect vc_window_known vc_power_off_nw 8800 9200 "known: taps alone read 9 uW with en low"

# WORST IN BOTH ORDERS
for c in a b; do
    expect vc_window_order_$c vc_cin_ff 11.8 12.2 "order $c: the larger capacitance is kept"
    expect vc_window_order_$c vc_cin_min_ff 4.9 5.1 "order $c: the smaller capacitance is kept as least"
    expect vc_window_order_$c vc_mid_out_v 0.19 0.21 "order $c: the higher low level inside the window"
    expect vc_window_order_$c vc_on_out_v 1.59 1.61 "order $c: the lower high level beyond the window"
    expect vc_window_order_$c vc_off_out_v 0.19 0.21 "order $c: the higher level with en low"
    expect vc_window_order_$c vc_kick_en_mv 1.9 2.02 "order $c: the larger en kick"
    expect vc_window_order_$c vc_tap_move_mv 9.5 10.1 "order $c: the larger tap move"
done
expect vc_window_order_a vc_in_dc_pa 1290 1310 "order a: 1.3 nA at the last level"
expect vc_window_order_b vc_in_dc_pa 1390 1410 "order b: 1.4 nA at the first level"

# CHATTER
expect vc_window_chatter vc_low_edges 8 8 "chatter: two extra pulses read eight edges"
expect vc_window_chatter vc_high_edges 2 2 "chatter: vc_high keeps two edges"

# FLAGS HIGH WITH EN LOW
expect vc_window_ungated vc_off_out_v 1.79 1.81 "ungated: a flag reads high with en low"
expect vc_window_ungated vc_wrong_flags 2 2 "ungated: both flags read wrong with en low"

# MISSING OR GARBLED INPUT
expect_void vc_window_stuck_high "a flag that never switches fails the run"
expect_void vc_window_six_ports "six ports fail the run"

exit $failed
