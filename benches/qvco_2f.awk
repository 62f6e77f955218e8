# usage: awk -v skip=S -v names="vsi xi" -f benches/qvco_2f.awk FILE
# FILE is wrdata of the differential output and one column pair for each name:
#   t vout t x1 t x2 ...
# Prints, for each name, the amplitude of its second harmonic and that harmonic's phase at the
# output peak: 0 when x peaks with the output peaks, +-180 when it peaks at the zero crossings.
# Positive means x's 2f peak comes before the output peak.

function fail(msg) {
    print "qvco_2f: " msg > "/dev/stderr"
    failed = 1
    exit 1
}

function isnum(s) {
    return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# Trapezoid sums of x cos(k w t) and x sin(k w t) over [ta, tb], samples clipped to the window.
function project(col, k, ta, tb,    i, c, s, w, t0, t1, x0, x1) {
    w = 2 * pi * f * k
    c = 0
    s = 0
    for (i = 1; i < n; i++) {
        t0 = t[i - 1]
        t1 = t[i]
        if (t1 <= ta || t0 >= tb) continue
        x0 = v[col, i - 1]
        x1 = v[col, i]
        if (t0 < ta) { x0 += (x1 - x0) * (ta - t0) / (t1 - t0); t0 = ta }
        if (t1 > tb) { x1 = x0 + (x1 - x0) * (tb - t0) / (t1 - t0); t1 = tb }
        c += (x0 * cos(w * t0) + x1 * cos(w * t1)) / 2 * (t1 - t0)
        s += (x0 * sin(w * t0) + x1 * sin(w * t1)) / 2 * (t1 - t0)
    }
    pc = c
    ps = s
}

function wrap(d) {
    while (d > 180) d -= 360
    while (d <= -180) d += 360
    return d
}

BEGIN {
    pi = atan2(0, -1)
    nn = split(names, name, " ")
    if (nn < 1) fail("need -v names=\"...\"")
    if (skip == "" || !isnum(skip)) fail("need -v skip=S")
    ncol = 2 * (nn + 1)
}

NF == 0 { next }

{
    if (NF != ncol) fail(FILENAME ": line " FNR " has " NF " fields, need " ncol)
    for (j = 1; j <= NF; j++)
        if (!isnum($j)) fail(FILENAME ": line " FNR " field " j " is not a number")
    if (n > 0 && $1 <= t[n - 1]) fail(FILENAME ": time does not increase at line " FNR)
    t[n] = $1 + 0
    for (j = 0; j <= nn; j++) v[j, n] = $(2 * j + 2) + 0
    n++
}

END {
    if (failed) exit 1
    if (n < 2) fail("no samples")

    # Rising zero crossings of the output after skip set a whole number of cycles.
    nc = 0
    for (i = 1; i < n; i++)
        if (t[i - 1] >= skip && v[0, i - 1] < 0 && v[0, i] >= 0)
            tc[nc++] = t[i - 1] - v[0, i - 1] * (t[i] - t[i - 1]) / (v[0, i] - v[0, i - 1])
    if (nc < 5) fail(nc " rising crossings of the output after " skip " s, need 5")
    ta = tc[0]
    tb = tc[nc - 1]
    f = (nc - 1) / (tb - ta)

    project(0, 1, ta, tb)
    a1 = 2 * sqrt(pc * pc + ps * ps) / (tb - ta)
    if (a1 <= 0) fail("output has no fundamental")
    p1 = atan2(-ps, pc)

    printf "f_hz = %.6g\n", f
    for (j = 1; j <= nn; j++) {
        project(j, 2, ta, tb)
        a2 = 2 * sqrt(pc * pc + ps * ps) / (tb - ta)
        p2 = atan2(-ps, pc)
        printf "%s_2f_mv = %.4g\n", name[j], 1e3 * a2
        printf "%s_2f_deg = %.4g\n", name[j], wrap((p2 - 2 * p1) * 180 / pi)
    }
}
