# usage: awk -v vdd=V -f benches/qvco_starts.awk STARTS
# STARTS holds one line a start, "NAME START_NS LAG_DEG Q_LEADS_V END_S TAIL_PCT": time from
# enable to quadrature within 1 degree, Q's final lag after I, seq_det's mean output, the run's
# end and the QVCO's current at the kick against its end. A lag within 10 degrees of 90 is the
# order I, Q (q_leads 0); of 270, Q, I (q_leads 1). Anything else is no quadrature and fails.

function fail(msg) {
    print "qvco_start: " msg > "/dev/stderr"
    failed = 1
    exit 1
}

function isnum(s) {
    return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

BEGIN {
    if (!isnum(vdd) || vdd <= 0) fail("need -v vdd=V above zero")
}

NF == 0 { next }

{
    if (NF != 6) fail(FILENAME ": line " FNR " has " NF " fields, need 6")
    for (j = 2; j <= 6; j++)
        if (!isnum($j)) fail(FILENAME ": line " FNR " field " j " is not a number")
    if ($1 in seen) fail("start " $1 " twice")
    seen[$1] = 1
    name[n++] = $1
    t[$1] = $2 + 0
    lag[$1] = $3 + 0
    ql[$1] = $4 + 0
    end_s[$1] = $5 + 0
    tail[$1] = $6 + 0
    if (t[$1] < 0) fail($1 ": start time " $2 " ns is negative")
}

END {
    if (failed) exit 1
    if (n == 0) fail("no starts")
    worst = -1
    agree = 1
    for (k = 0; k < n; k++) {
        s = name[k]
        if (lag[s] > 80 && lag[s] < 100) order = 0
        else if (lag[s] > 260 && lag[s] < 280) order = 1
        else fail(s ": Q's lag " lag[s] " degrees is not near quadrature")
        reading = (ql[s] > vdd / 2) ? 1 : 0
        ok = (reading == order) ? 1 : 0
        if (!ok) agree = 0
        if (t[s] > worst) worst = t[s]
        printf "start_%s_ns = %.4g\n", s, t[s]
        printf "order_%s = %d\n", s, order
        printf "q_leads_%s = %d\n", s, reading
        printf "q_leads_margin_%s_mv = %.4g\n", s, 1000 * (reading ? ql[s] - vdd / 2 : vdd / 2 - ql[s])
        printf "run_%s_ns = %.4g\n", s, end_s[s] * 1e9
        printf "tail_at_kick_%s_pct = %.4g\n", s, tail[s]
    }
    printf "start_us = %.4g\n", worst / 1000
    printf "q_leads_agreement = %d\n", agree
}
