# usage: awk -v cdiff_ff=C -v tol=DEG -f benches/qvco_coupling.awk PHASES
#        awk -v matched_only=1 -v tol=DEG -f benches/qvco_coupling.awk PHASES
# PHASES holds one line for each run, "NAME E1 E2 E3": the quadrature error in three equal,
# consecutive windows, for the runs named matched, on_i (C more on tank I) and on_q (on Q).
# Each run still settles as exp(-t / tau) from its kick, so its final error is taken from the
# three windows (Aitken): E3 - d2^2 / (d2 - d1), d1 = E2 - E1, d2 = E3 - E2. A run whose last
# step is within tol is taken as settled at E3. A run that does not shrink by at least 20% a
# window, or that turns, is not settling and fails. With matched_only, PHASES holds the matched
# run alone and only its error is printed.

function fail(msg) {
    print "qvco_coupling: " msg > "/dev/stderr"
    failed = 1
    exit 1
}

function isnum(s) {
    return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function final(name, e1, e2, e3,    d1, d2, r) {
    d1 = e2 - e1
    d2 = e3 - e2
    if (d2 <= tol && -d2 <= tol) return e3
    r = d2 / d1
    if (d1 == 0 || r <= 0 || r > 0.8)
        fail(name ": steps of " d1 " and " d2 " degrees are not a settling run")
    return e3 - d2 * d2 / (d2 - d1)
}

BEGIN {
    if (!matched_only && (!isnum(cdiff_ff) || cdiff_ff <= 0)) fail("need -v cdiff_ff=C above zero")
    if (!isnum(tol) || tol <= 0) fail("need -v tol=DEG above zero")
}

NF == 0 { next }

{
    if (NF != 4) fail(FILENAME ": line " FNR " has " NF " fields, need 4")
    for (j = 2; j <= 4; j++)
        if (!isnum($j)) fail(FILENAME ": line " FNR " field " j " is not a number")
    if ($1 in e) fail(FILENAME ": run " $1 " twice")
    e[$1] = final($1, $2 + 0, $3 + 0, $4 + 0)
}

END {
    if (failed) exit 1
    if (matched_only) {
        if (!("matched" in e) || length(e) != 1) fail("need the run matched alone")
        printf "quad_error_deg = %.4g\n", e["matched"]
        exit 0
    }
    if (!("matched" in e) || !("on_i" in e) || !("on_q" in e)) fail("need runs matched, on_i and on_q")
    # More capacitance on I slows I, so Q's lag after I falls; on Q it rises.
    printf "quad_error_deg = %.4g\n", e["matched"]
    printf "quad_on_i_deg = %.4g\n", e["on_i"]
    printf "quad_on_q_deg = %.4g\n", e["on_q"]
    printf "deg_per_ff = %.4g\n", (e["on_q"] - e["on_i"]) / (2 * cdiff_ff)
}
