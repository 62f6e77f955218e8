#!/usr/bin/env bash
set -u

work=${1:-build/tests/bias}
mkdir -p "$work"
source tests/check.sh

# One configuration a stand-in, named after it.
run_case() {
    local name=$1
    cat > "$work/$name.toml" <<TOML
include = "signoff/rushquadspread.limits.toml"
[library]
cells = ["bias", "sky130_fd_sc_hd__buf_1"]
schematic = "circuits/{cell}.sp"
bench = "bias_dc"
reason = "no Liberty; the bench judges it"
[[cell]]
name = "bias"
schematic = "tests/cases/bias/$name.sp"
[[cell]]
name = "sky130_fd_sc_hd__buf_1"
schematic = ""
[[bench]]
name = "bias_dc"
deck = "benches/bias_dc.sp"
TOML
    signoff sim "$work/$name.toml" bias_dc --corner typical > "$work/$name.log" 2>&1
    echo $? > "$work/$name.status"
}

# Figure NAME of the case, one "name=value" in the summary line.
figure() {
    sed -n 's/^bias_dc typical: //p' "$work/$1.log" | tr ',' '\n' |
        awk -F= -v n="$2" '{ gsub(/ /, "", $1) } $1 == n { print $2 }'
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

for name in bias_max_first bias_min_first bias_dead_output bias_nine_ports; do
    run_case $name
done

# KNOWN ANSWERS
# 22, 18 and six of 20 uA on the eight beta-multiplier outputs: spread 4/20 = 20%, whichever end
# the extremes sit at; ib_div and ib_dummy at 27 uA are left out of it.
expect bias_max_first ib_vco_ua 21.9 22.1 "max first: ib_vco reads 22 uA"
expect bias_max_first ib_c2c_ua 17.9 18.1 "max first: ib_c2c reads 18 uA"
expect bias_max_first ib_dummy_ua 26.9 27.1 "max first: ib_dummy reads 27 uA"
expect bias_max_first ib_spread_pct 19.9 20.1 "max first: spread reads 20%"
expect bias_min_first ib_vco_ua 17.9 18.1 "min first: ib_vco reads 18 uA"
expect bias_min_first ib_spread_pct 19.9 20.1 "min first: spread reads 20%"
# ib_seq ramps up over 10 ns from 100 ns (200 ns) after t = 0; en rises at 10 ns.
expect bias_max_first bias_start_ns 97 101 "seq starting at 100 ns reads 100 ns less en"
expect bias_min_first bias_start_ns 197 201 "seq starting at 200 ns reads 200 ns less en"
expect bias_dead_output bias_start_ns 11900 12000 "an output that never starts reads the whole run"

# GARBLED INPUT
if [ "$(cat "$work/bias_nine_ports.status")" != 0 ] || ! grep -q "^bias_dc typical: ib_vco_ua=" "$work/bias_nine_ports.log"; then
    check "nine ports fail the run" ok
else
    check "nine ports fail the run" "signoff printed figures, see $work/bias_nine_ports.log"
fi

exit $failed
