# usage: awk -v t0=S -v tol=DEG -v from=DEG -f benches/model_start.awk START_LOG
# Reads the start deck's two runs: lines "quad_read T ERR" and "start_read T ERR" (mean time of
# a reading's I edges, and Q's mean lag after I less 90 or 270 degrees), each run ended by
# "quad_end T DONE" or "start_end T DONE".
#   quad   the last three readings on one side of quadrature and falling, the last over 1
#          degree, and the last two rates within 10% of each other: the rate of small errors,
#          taken as the larger of the two time constants
#   start  the last three readings on one side of quadrature and falling, the last within
#          from and over tol
# The start is bounded by the last start reading plus its error's fall to tol at the larger of
# the quad time constant and the start's own last one, and one time constant more, counted
# from t0. The extra time constant holds a settled lag up to 0.63 of tol off quadrature.

function fail(msg) {
    print "model_start: " msg > "/dev/stderr"
    failed = 1
    exit 1
}

function isnum(s) {
    return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function abs(x) {
    return x < 0 ? -x : x
}

# Time constant of the fall from reading i - 1 to i of run r
function tau(r, i) {
    return (t[r, i] - t[r, i - 1]) / log(abs(e[r, i - 1] / e[r, i]))
}

# The last three readings of run r lie on one side of quadrature and fall.
function falling(r, name,    k) {
    k = n[r]
    if (!ended[r]) fail("no " name "_end line: the run did not finish")
    if (k < 3) fail(name ": " k " readings, need 3")
    if (done[r] != 1) fail(name ": the run ended at " t_end[r] * 1e9 " ns before its readings settled")
    if (t_end[r] < t[r, k - 1]) fail(name ": the run ends before its last reading")
    if (e[r, k - 3] * e[r, k - 2] <= 0 || e[r, k - 2] * e[r, k - 1] <= 0)
        fail(name ": the last three readings are not on one side of quadrature")
    if (!(abs(e[r, k - 1]) < abs(e[r, k - 2]) && abs(e[r, k - 2]) < abs(e[r, k - 3])))
        fail(name ": the last three readings do not fall")
    return k - 1
}

BEGIN {
    if (!isnum(t0) || !isnum(tol) || !isnum(from)) fail("need -v t0=S -v tol=DEG -v from=DEG")
    if (tol <= 0 || from <= tol) fail("need 0 < tol < from")
    n["quad"] = 0
    n["start"] = 0
}

$1 == "quad_read" || $1 == "start_read" {
    r = substr($1, 1, index($1, "_") - 1)
    if (NF != 3 || !isnum($2) || !isnum($3)) fail("line " NR " is not '" $1 " T ERR'")
    if (ended[r]) fail("line " NR ": " $1 " after " r "_end")
    k = n[r]
    if (k > 0 && $2 <= t[r, k - 1]) fail("reading times do not rise at line " NR)
    t[r, k] = $2 + 0
    e[r, k] = $3 + 0
    n[r] = k + 1
    next
}

$1 == "quad_end" || $1 == "start_end" {
    r = substr($1, 1, index($1, "_") - 1)
    if (NF != 3 || !isnum($2) || !isnum($3)) fail("line " NR " is not '" $1 " T DONE'")
    if (ended[r]) fail("two " $1 " lines")
    ended[r] = 1
    t_end[r] = $2 + 0
    done[r] = $3 + 0
}

END {
    if (failed) exit 1

    q = falling("quad", "quad")
    if (abs(e["quad", q]) <= 1) fail("quad: the last error " abs(e["quad", q]) " is within 1 degree")
    tau_a = tau("quad", q - 1)
    tau_b = tau("quad", q)
    if (abs(tau_b - tau_a) > 0.1 * tau_b) fail("quad: time constants " tau_a " and " tau_b " s differ by over 10%")
    tau_quad = tau_a > tau_b ? tau_a : tau_b

    s = falling("start", "start")
    if (abs(e["start", s]) > from) fail("start: the last error " abs(e["start", s]) " is over " from " degrees")
    if (abs(e["start", s]) <= tol) fail("start: the last error " abs(e["start", s]) " is within " tol " degrees")
    tau_start = tau("start", s)
    tau_used = tau_quad > tau_start ? tau_quad : tau_start

    bound = t["start", s] + tau_used * (log(abs(e["start", s]) / tol) + 1)
    printf "vco_start_ns = %.4g\n", (bound - t0) * 1e9
    printf "start_err_deg = %.4g\n", abs(e["start", s])
    printf "start_at_ns = %.4g\n", (t["start", s] - t0) * 1e9
    printf "start_tau_ns = %.4g\n", tau_start * 1e9
    printf "start_tau_quad_ns = %.4g\n", tau_quad * 1e9
    printf "start_run_ns = %.4g\n", t_end["start"] * 1e9
}
