#!/usr/bin/env bash
set -euo pipefail

out=$1
mkdir -p "$out"
root=$PWD
awkfile=$root/benches/model_start.awk
cd "$out"

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

read_start() {
    awk -v t0=1.1e-9 -v tol=1 -v from=30 -f "$awkfile" "$@"
}

figure() {
    awk -v k="$1" '$1 == k && $2 == "=" { print $3 }'
}

near() {
    awk -v g="$1" -v e="$2" -v d="$3" 'BEGIN { exit !(g != "" && g - e <= d && e - g <= d) }'
}

# QUAD RUN
# Readings every 10 ns from 20 ns of an error 20 exp(-(t - 20 ns) / TAU).
quad() {
    awk -v tau="$1" 'BEGIN {
        for (k = 0; k < 3; k++) {
            t = 20e-9 + k * 10e-9
            printf "quad_read %.6e %.6f\n", t, -20 * exp(-(t - 20e-9) / tau)
        }
        print "quad_end 4.5e-08 1"
    }'
}

# START RUN
# Readings every 10 ns of an error 40 exp(-(t - 100 ns) / 50 ns), on either side of quadrature.
exponential() {
    awk -v s="$1" 'BEGIN {
        print "Reference value :  1.19e-07"
        for (k = 0; k < 3; k++) {
            t = 100e-9 + k * 10e-9
            printf "start_read %.6e %.6f\n", t, s * 40 * exp(-(t - 100e-9) / 50e-9)
        }
        print "start_end 1.25e-07 1"
    }'
}

# From 26.81 degrees at 120 ns the error reaches 1 degree ln(26.81) * 50 ns later at the start's
# own rate, and the bound adds 50 ns: 333.3 ns from enable. At a quad rate of 80 ns it is
# (ln(26.81) + 1) * 80 ns later, 462.1 ns.
for s in 1 -1; do
    { quad 40e-9; exponential "$s"; } > log.txt
    got=$(read_start log.txt | figure vco_start_ns)
    near "$got" 333.3 0.2 || fail "start rate, sign $s: $got ns, expected 333.3 ns"
    tau=$(read_start log.txt | figure start_tau_ns)
    near "$tau" 50 0.01 || fail "start rate, sign $s: tau $tau ns, expected 50 ns"
    { quad 80e-9; exponential "$s"; } > log.txt
    got=$(read_start log.txt | figure vco_start_ns)
    near "$got" 462.1 0.2 || fail "quad rate, sign $s: $got ns, expected 462.1 ns"
    tau=$(read_start log.txt | figure start_tau_quad_ns)
    near "$tau" 80 0.01 || fail "quad rate, sign $s: tau $tau ns, expected 80 ns"
done
# The runs' order in the log does not matter.
{ exponential 1; quad 80e-9; } > log.txt
got=$(read_start log.txt | figure vco_start_ns)
near "$got" 462.1 0.2 || fail "start before quad: $got ns, expected 462.1 ns"

# A phase settling on quadrature as tan(e) = tan(30) exp(-t / 40 ns), whose small errors fall
# with 40 ns, read every 10 ns from 25 degrees on, and the same settling onto a lag 0.6 degree
# off quadrature: the bound is above the time the error truly reaches 1 degree of quadrature
# in both, and within 40% of the first.
adler() {
    quad 40e-9
    awk -v f="$1" 'BEGIN {
        pi = atan2(0, -1)
        a = sin((30 - f) * pi / 180) / cos((30 - f) * pi / 180)
        for (k = 0; k < 20; k++) {
            t = 200e-9 + k * 10e-9
            x = a * exp(-(t - 200e-9) / 40e-9)
            e = f + atan2(x, 1) * 180 / pi
            if (e <= 25) { printf "start_read %.6e %.6f\n", t, e; n++ }
            if (n == 3) break
        }
        print "start_end " t " 1"
    }'
}
adler_truth() {
    awk -v f="$1" 'BEGIN {
        pi = atan2(0, -1)
        r = sin((30 - f) * pi / 180) / cos((30 - f) * pi / 180) / (sin((1 - f) * pi / 180) / cos((1 - f) * pi / 180))
        printf "%.6g", 200 + 40 * log(r) - 1.1
    }'
}
adler 0 > log.txt
truth=$(adler_truth 0)
got=$(read_start log.txt | figure vco_start_ns)
awk -v g="$got" -v t="$truth" 'BEGIN { exit !(g != "" && g >= t && g <= 1.4 * t) }' ||
    fail "settling phase: bound $got ns against $truth ns"
adler 0.6 > log.txt
truth=$(adler_truth 0.6)
got=$(read_start log.txt | figure vco_start_ns)
awk -v g="$got" -v t="$truth" 'BEGIN { exit !(g != "" && g >= t) }' ||
    fail "settling phase 0.6 degree off: bound $got ns against $truth ns"

# Quad rates 15% apart, a quad error within 1 degree, readings that rise or cross
# quadrature, a start error beyond 30 degrees or within 1, and runs that ended before their
# readings settled all fail.
good_quad=$(quad 40e-9)
good_start=$(exponential 1)
bad_case() {
    local name=$1
    shift
    printf '%s\n' "$@" > bad.txt
    if read_start bad.txt > /dev/null 2>&1; then
        fail "$name passed"
    fi
}
bad_case "quad rates apart" "$good_start" "quad_read 2e-8 20" "quad_read 3e-8 10" "quad_read 4e-8 4.5" "quad_end 4e-8 1"
bad_case "quad within 1" "$good_start" "quad_read 2e-8 4" "quad_read 3e-8 2" "quad_read 4e-8 1" "quad_end 4e-8 1"
bad_case "quad not settled" "$good_start" "quad_read 2e-8 20" "quad_read 3e-8 10" "quad_read 4e-8 5" "quad_end 3e-7 0"
bad_case "no quad run" "$good_start"
bad_case "rising error" "$good_quad" "start_read 1e-7 20" "start_read 1.1e-7 10" "start_read 1.2e-7 12" "start_end 1.2e-7 1"
bad_case "crossing" "$good_quad" "start_read 1e-7 20" "start_read 1.1e-7 10" "start_read 1.2e-7 -5" "start_end 1.2e-7 1"
bad_case "beyond 30" "$good_quad" "start_read 1e-7 80" "start_read 1.1e-7 50" "start_read 1.2e-7 31" "start_end 1.2e-7 1"
bad_case "within 1" "$good_quad" "start_read 1e-7 20" "start_read 1.1e-7 4" "start_read 1.2e-7 0.8" "start_end 1.2e-7 1"
bad_case "start not settled" "$good_quad" "start_read 1e-7 20" "start_read 1.1e-7 10" "start_read 1.2e-7 5" "start_end 1.5e-6 0"
bad_case "two readings" "$good_quad" "start_read 1.1e-7 10" "start_read 1.2e-7 5" "start_end 1.2e-7 1"
bad_case "falling times" "$good_quad" "start_read 1e-7 20" "start_read 1.1e-7 10" "start_read 1.05e-7 5" "start_end 1.2e-7 1"
bad_case "reading after the end" "$good_quad" "$good_start" "start_read 1.3e-7 4"

# Missing, cut and garbled logs fail.
{ quad 40e-9; exponential 1; } > log.txt
if read_start nofile.txt > /dev/null 2>&1; then
    fail "missing log passed"
fi
grep -v start_end log.txt > cut.txt
if read_start cut.txt > /dev/null 2>&1; then
    fail "log without start_end passed"
fi
sed '/^start_read/{s/^start_read \([^ ]*\) .*/start_read \1 x/;}' log.txt > garbled.txt
if read_start garbled.txt > /dev/null 2>&1; then
    fail "garbled reading passed"
fi
: > empty.txt
if read_start empty.txt > /dev/null 2>&1; then
    fail "empty log passed"
fi
if awk -v t0=1.1e-9 -v tol=1 -f "$awkfile" log.txt > /dev/null 2>&1; then
    fail "missing from passed"
fi

echo "model_start: all cases pass"
