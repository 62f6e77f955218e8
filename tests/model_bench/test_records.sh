#!/usr/bin/env bash
set -uo pipefail

fit=$1
cases=$2
out=$3
mkdir -p "$out"
source tests/check.sh
good=$cases/records_synthetic.txt

# KNOWN ANSWER
if "$fit" params "$good" "$out/params.txt" > "$out/figures.txt"; then
    check "synthetic records pass" ok
else
    check "synthetic records pass" "exit $?"
fi
figure() { awk -v key="$1" '$1 == key && $2 == "=" { print $3 }' "$out/figures.txt"; }
awk -v l="$(figure tank_l_nh)" -v c="$(figure tank_c0_pf)" 'BEGIN { exit !(l > 1.999 && l < 2.001 && c > 0.499 && c < 0.501) }' &&
    check "tank: 2 nH and 0.5 pF back" ok || check "tank: 2 nH and 0.5 pF back" "$(figure tank_l_nh) nH, $(figure tank_c0_pf) pF"
[ "$(grep -c '^tune_band_[0-9]*_hz = ' "$out/params.txt")" -eq 16 ] &&
    check "sixteen bands in the table" ok || check "sixteen bands in the table" "$(grep -c '^tune_band' "$out/params.txt")"
awk -v c="$(figure c1_pf_0p4)" 'BEGIN { exit !(c > 109.9 && c < 110.1) }' &&
    check "C1 at 0.4 V" ok || check "C1 at 0.4 V" "$(figure c1_pf_0p4) pF"
grep -q '^vc_window_v = 0.6 1.1$' "$out/params.txt" && grep -q '^preset_v = 0.85 0.4 1.3$' "$out/params.txt" &&
    check "measured presets and window in the parameters" ok ||
    check "measured presets and window in the parameters" "$(grep -E '^(preset_v|vc_window_v) ' "$out/params.txt" | tr '\n' ';')"

# MEASURED START
# The start deck's bound goes into the parameters as read.
sed 's/^mb vco_start_s 1e-6$/mb vco_start_s 7.5e-7/' "$good" > "$out/measured_start.txt"
"$fit" params "$out/measured_start.txt" "$out/params_start.txt" > /dev/null 2>&1 &&
    grep -q '^vco_start_s = 7.5e-07  # bound' "$out/params_start.txt" &&
    check "measured start taken" ok || check "measured start taken" "not in the parameter file"

# INPUTS THAT MUST FAIL
expect_fail() {
    local name=$1
    shift
    if "$fit" params "$@" "$out/params_bad.txt" > /dev/null 2>&1; then
        check "$name" "passed"
    else
        check "$name" ok
    fi
}
expect_fail "missing file" "$out/no_such_file.txt"
sed 's/^mb mmd_delay_s 9e-10$/mb mmd_delay_s 9e-1O/' "$good" > "$out/garbled.txt"
expect_fail "garbled number" "$out/garbled.txt"
grep -v '^mb pfd_reset_s' "$good" > "$out/no_reset.txt"
expect_fail "missing PFD reset" "$out/no_reset.txt"
grep -v '^mb preset_v' "$good" > "$out/no_presets.txt"
expect_fail "missing gain presets" "$out/no_presets.txt"
sed 's/^mb vco_start_s 7.5e-7$/mb vco_start_s 7.5e-7x/' "$out/measured_start.txt" > "$out/garbled_start.txt"
expect_fail "garbled start" "$out/garbled_start.txt"
grep -v '^mb vco_start_s' "$good" > "$out/no_start.txt"
expect_fail "missing start" "$out/no_start.txt"
grep -v '^mb y2 0.85 ' "$good" > "$out/half_sweep.txt"
expect_fail "filter sweep driven at one port only" "$out/half_sweep.txt"
awk '$2 == "tran" && $3 == 12 && $4 == 1.3 { $5 = $5 * 1.01 } { print }' "$good" > "$out/off_check.txt"
rm -f "$out/params_bad.txt"
expect_fail "check point 1% off" "$out/off_check.txt"
[ -s "$out/params_bad.txt" ] && check "file written for a missed bound" ok ||
    check "file written for a missed bound" "no file"
if "$fit" params "$good" "$out/params_bad.txt" --filter-pct x > /dev/null 2>&1; then
    check "garbled option" passed
else
    check "garbled option" ok
fi

# STEP FILE
# The records the loop bench writes: code 1, the PFD, the MMD, the filter at 0.85 V and one band's rows
awk '$2 ~ /^(corner|fref_hz|temp_c|vdd_v|pfd_reset_s|pfd_skew_charge|win_threshold_s|mmd_delay_s)$/ ||
    ($2 == "icp" && $3 == 1) || (($2 == "y1" || $2 == "y2") && $3 == 0.85)' "$good" > "$out/step_records.txt"
printf 'mb tune_band 8\nmb tune 0.4 2.40e9\nmb tune 0.85 2.45e9\nmb tune 1.3 2.5e9\n' >> "$out/step_records.txt"
step_value() { awk -v key="$1" '$1 == key && $2 == "=" { print $3 }' "$out/step.params"; }
if "$fit" step "$out/step_records.txt" "$out/step.params" > "$out/step_figures.txt"; then
    check "step records pass" ok
else
    check "step records pass" "exit $?"
fi
grep -q '^scope = step$' "$out/step.params" && grep -q '^tune_band_8_hz = 2.4' "$out/step.params" &&
    ! grep -q '^band_count' "$out/step.params" && check "step file: scope and band 8 alone" ok ||
    check "step file: scope and band 8 alone" "$(head -3 "$out/step.params")"
awk -v a="$(step_value icp_up_a)" -v b="$(awk '$2 == "icp" && $3 == 1 { print $4 }' "$good")" \
    'BEGIN { exit !(a > 0 && a == b + 0) }' && check "step file: code 1's up current" ok ||
    check "step file: code 1's up current" "$(step_value icp_up_a)"
c_full=$(awk '$1 == "filter_c1_f" { print $4 }' "$out/params.txt")
c_vctrl=$(awk '$1 == "filter_vctrl_v" { print $4 }' "$out/params.txt")
awk -v a="$(step_value filter_c1_f)" -v b="$c_full" -v v="$c_vctrl" 'BEGIN { exit !(v == 0.85 && a == b) }' &&
    check "step file: C1 at 0.85 V as in the whole file" ok ||
    check "step file: C1 at 0.85 V as in the whole file" "$(step_value filter_c1_f) against $c_full at $c_vctrl V"
[ -x build/model/rqs_model ] && build/model/rqs_model check "$out/step.params" | grep -q '^bands = 1$' &&
    check "step file: the model reads it" ok || check "step file: the model reads it" "not read"
step_fail() {
    local name=$1
    if "$fit" step "$2" "$out/step_bad.txt" > /dev/null 2>&1; then
        check "$name" "passed"
    else
        check "$name" ok
    fi
}
sed 's/^mb tune 1.3 2.5e9$/mb tune 1.3 2.44e9/' "$out/step_records.txt" > "$out/step_falling.txt"
step_fail "step: falling tune rows" "$out/step_falling.txt"
grep -v '^mb tune_band' "$out/step_records.txt" > "$out/step_no_band.txt"
step_fail "step: no band" "$out/step_no_band.txt"
{ cat "$out/step_records.txt"; grep '^mb icp 2 ' "$good"; } > "$out/step_two_codes.txt"
step_fail "step: two pump codes" "$out/step_two_codes.txt"
grep -v '^mb y1 ' "$out/step_records.txt" > "$out/step_half.txt"
step_fail "step: filter driven at one port only" "$out/step_half.txt"
grep -v '^mb mmd_delay_s' "$out/step_records.txt" > "$out/step_no_mmd.txt"
step_fail "step: no MMD delay" "$out/step_no_mmd.txt"

# STEP GAIN
# With the step deck's windows the band's curve is their two points: 0.79 and 0.91 V, 2.44 and
# 2.45 GHz less a drift of 4 MHz/us taken out, so 83.33 MHz/V against the rows' 111.1.
printf 'mb kvco_step 42e-9 0.91 2.45e9\nmb kvco_step 62e-9 0.79 2.44008e9\nmb kvco_step 82e-9 0.91 2.45016e9\n' \
    > "$out/step_gain.txt"
cat "$out/step_records.txt" "$out/step_gain.txt" > "$out/step_gain_records.txt"
if "$fit" step "$out/step_gain_records.txt" "$out/step_gain.params" > "$out/step_gain_figures.txt"; then
    check "step gain records pass" ok
else
    check "step gain records pass" "exit $?"
fi
awk '$1 == "tune_vctrl_v" { v = $3 " " $4 } $1 == "tune_band_8_hz" { f = $3 " " $4 }
    END { split(v, a, " "); split(f, b, " "); g = (b[2] - b[1]) / (a[2] - a[1])
          exit !(a[1] == 0.79 && a[2] == 0.91 && g > 83.33e6 * 0.9999 && g < 83.34e6) }' "$out/step_gain.params" &&
    check "step gain: the curve is the deck's two points at 83.33 MHz/V" ok ||
    check "step gain: the curve is the deck's two points at 83.33 MHz/V" "$(grep '^tune' "$out/step_gain.params")"
awk '$1 == "kvco_rows_mhz_v" { r = $3 } $1 == "kvco_step_mhz_v" { s = $3 }
    END { exit !(r > 111.1 && r < 111.12 && s > 83.33 && s < 83.34) }' "$out/step_gain_figures.txt" &&
    check "step gain: both gains as figures" ok ||
    check "step gain: both gains as figures" "$(grep kvco "$out/step_gain_figures.txt")"
head -2 "$out/step_gain.txt" | cat "$out/step_records.txt" - > "$out/step_gain_two.txt"
step_fail "step gain: two windows" "$out/step_gain_two.txt"
sed 's/^mb kvco_step 62e-9 0.79 2.44008e9$/mb kvco_step 62e-9 0.79 2.46e9/' "$out/step_gain_records.txt" > "$out/step_gain_falling.txt"
step_fail "step gain: f falling with vctrl" "$out/step_gain_falling.txt"
sed 's/^mb kvco_step 62e-9 0.79 2.44008e9$/mb kvco_step 62e-9 0.3 2.44008e9/' "$out/step_gain_records.txt" > "$out/step_gain_outside.txt"
step_fail "step gain: a level outside the rows" "$out/step_gain_outside.txt"
sed 's/^mb kvco_step 62e-9 0.79 2.44008e9$/mb kvco_step 62e-9 0.79 2.44x8e9/' "$out/step_gain_records.txt" > "$out/step_gain_garbled.txt"
step_fail "step gain: a garbled frequency" "$out/step_gain_garbled.txt"

exit $failed
