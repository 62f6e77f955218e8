#!/usr/bin/env bash
set -u

deck=tests/cin_probe/cin_probe_test.sp
work=${1:-build/tests/cin_probe}
mkdir -p "$work"
root=$(pwd)
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/.spiceinit"
# The includes are made absolute in a copy: ngspice lowercases a sourcepath set in .spiceinit,
# which lost a checkout whose path holds capitals.
sed "s|^\.include benches/|.include $root/benches/|" "$deck" > "$work/cin_probe_test.sp"
(cd "$work" && ngspice -b cin_probe_test.sp > run.log 2>&1)
status=$?
log=$work/run.log
source tests/check.sh

if [ $status -ne 0 ] || grep -q -i "error" "$log"; then
    check "ngspice run" "exit $status, see $log"
fi

# One value a case, within its bounds.
expect() {
    local name=$1 low=$2 high=$3 what=$4
    local values
    values=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$log")
    if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
        check "$what" "printed $(printf '%s\n' "$values" | grep -c .) values"
    elif awk -v v="$values" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v + 0 == v && v >= lo && v <= hi) }'; then
        check "$what" ok
    else
        check "$what" "read $values"
    fi
}

# KNOWN ANSWERS
expect cap20 19.6 20.4 "20 fF reads 20 fF"
expect cap40 39.2 40.8 "40 fF reads 40 fF"
expect cap20_lossy 19.6 20.4 "2 kOhm beside 20 fF leaves 20 fF"
expect resistor -0.3 0.3 "2 kOhm alone reads no capacitance"
expect inductor -20.4 -19.6 "203 nH reads -20 fF"
expect reversed -20.4 -19.6 "probe turned round on 20 fF and 2 kOhm reads -20 fF"
expect dead -1e6 -1e6 "no swing reads -1e6 fF"
expect amp500 495 505 "swing of 0.5 V reads 500 mV"
expect gin_cap20 -2 2 "20 fF reads no conductance"
expect gin_lossy 495 505 "2 kOhm beside 20 fF reads 500 uS"
expect gin_resistor 495 505 "2 kOhm reads 500 uS"
expect gin_reversed -505 -495 "probe turned round on 20 fF and 2 kOhm reads -500 uS"
expect gin_dead -1e6 -1e6 "no swing reads -1e6 uS"

[ $failed -eq 0 ]
